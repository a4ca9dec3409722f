# abeclamp

abeclamp is a power-rail ESD clamp macro for the 1.8 V analog domain of an
image-sensor chip on SKY130, with one sensor-input pad cell. It holds the rail
at or below 4.0 V while it sinks a 1 A, 100 ns transmission-line pulse,
ignores fast power-on edges and supply glitches once they end, clamps a
charge that raises the rail too slowly for its edge trigger at 4.5 V or
less, and leaks under 50 nA in standby at every corner. The datasheet, doc/datasheet.rst,
gives its characteristics, curves, behavioural model, comparison with the
kit's own rail clamp, and application notes.

The clamp device is a 5000 um pfet_01v8 BigFET from VDD to VSS. Its gate,
node A, is held at VDD by Rn. A fast edge on VDD couples A upward through the
BigFET's own gate capacitances by only part of the edge, because the trim
capacitor Ct holds A toward VSS, so the BigFET and the sense PMOS Mp turn on.
Mp drives a string of three isolated-NPN diode stages into node B, which Rp
holds at VSS. Once B passes the threshold of the pull-down Mn, Mn pulls A low
and the clamp latches. The latch holds only while VDD is above the holding
voltage (three diode drops plus Mn's gate voltage, 2.80 V at ff, 85 C), which
is above the 1.98 V supply, so a power-on edge or a glitch that ends releases
the clamp. A fast path beside Mn (Mi inverts B into node F, and Cf couples F
into A) damps the holding loop, so it stays settled with several nF of domain
decoupling.
The technique is that of "PMOS-based power-rail ESD clamp circuit with
adjustable holding voltage controlled by ESD detection circuit" (C.-T. Yeh and
M.-D. Ker, Microelectronics Reliability, 2012).

abeclamp33 is the same clamp for a 3.3 V domain (3.0 to 3.6 V, -40 to 85 C)
on g5v0d10v5 devices, with five diode stages, so that its holding voltage
(4.31 V at worst, ff, 85 C, extracted) stays above the 3.6 V supply, and a
level path of its own on six junctions. Its detector, BigFET and pad cell
are drawn, and it is signed off on their extractions by
signoff/abeclamp33.toml, with its own locked limits, and block by block by
signoff/abeclamp33_detector.toml, abeclamp33_bigfet.toml and
abeclamp33_pad.toml. It is described in section 11 of the datasheet.

## 1 Block diagram

```
 VDD ──┬─────────────┬────────────────────┬──────────────┬──────────┬─── VDD
       │             │                    │ S, NW        │          │
      Rn          Mp ┤◄── A          A ──►┤ BigFET    up diode   Msw ┤◄── A
       │             │ K                  │ D            │          │
   A ──┤             ▼ D1                 │       PAD ───┼── Rsec ──┼── GATE
       │             ▼ D2                 │              │          │
       ├─── D Mn     ▼ D3                 │         down diode  secondary
       │    G ◄──────┤ B                  │              │     diode pair
      Ct            Rp                    │              │          │
       │             │                    │              │          │
 VSS ──┴─────────────┴────────────────────┴──────────────┴──────────┴─── VSS
   coupling      feedback, diodes        bigfet              pad
```

Inside the detector, two more paths act on node A, as drawn below. The
fast path (Mi, Ri, Cf and Mc) moves A against the rail in proportion to B
and damps the holding loop. The level path starts the latch on amplitude
alone: four NPNs into RL turn on Ml once the rail passes about 3 to 4 V,
and Ms, gated by B, opens the path once the latch holds. The 3.3 V
variant's level path has six NPNs into a heavier RL, thick-oxide Ml and
Ms, and Mr, gated by B, which empties G while the latch holds.

```
 VDD ──┬───────────┬────────────── VDD ──┬─────────────────────────────
       │           │                     ▼ Q1
      Ri          Mc (gate and drain     ▼ Q2
       │           │  on F)              ▼ Q3
   F ──┴───────────┤                     ▼ Q4
                   │                     │                  A
               D Mi├── G ◄── B      G ───┤                  │ S
                   │                     │         B ──► Ms ┤ (pfet)
   A ─── Cf ─── F  │                    RL                  │ M
                   │                     │         G ──► Ml ┤ (lvt nfet)
                   │                     │                  │
 VSS ──────────────┴────────────── VSS ──┴──────────────────┴──────────
        fast path                          level path
```

The macro is eight SPICE subcircuits under circuits/, listed in the table
below. The detector, the BigFET and the pad cell are drawn by Magic scripts
under layout/ and signed off on their extracted netlists, and the top level
is included by the testbenches.

| Cell | Ports | Contents |
|---|---|---|
| abeclamp_coupling | VDD A VSS | Rn (res_high_po, 3.35 kOhm), Ct (MIM, 56 x 56 um, about 6.3 pF) |
| abeclamp_feedback | VDD A K B F VSS | Mp (pfet_01v8, 120/0.25 um), Mn (nfet_01v8, 10/0.18 um), Rp (res_high_po, 47 kOhm), and the fast path: Mi (nfet_01v8, 16/0.18 um), Ri (res_high_po, VDD to F), Cf (MIM, 70 x 70 um, F to A), Mc (pfet_01v8, 4/0.18 um, diode from VDD to F) |
| abeclamp_diodes | K B VSS | three stages of two diode-connected npn_05v5_W1p00L2p00 |
| abeclamp_level | VDD A B VSS | four diode-connected npn_05v5_W1p00L1p00 from VDD to G, RL (twenty res_high_po of 50 um in series, about 1 MOhm) from G to VSS, Ml (nfet_01v8_lvt, 32/0.18 um, gate on G) and Ms (pfet_01v8, 32/0.18 um, gate on B) in series from A to VSS |
| abeclamp_detector | VDD A VSS | coupling, feedback, diodes and level path; drawn, with B, K and F labelled |
| abeclamp_bigfet | VDD NW A VSS | ten rows of 100 fingers, 5/0.25 um each, two licon columns a strip; drawn |
| abeclamp_pad | PAD GATE VDD A VSS | primary diodes (pd2nw_05v5 300 um2 up, pw2nd_05v5_nvt 400 um2 down, double guard rings), 22 kOhm secondary resistor, secondary up diode (pd2nw_05v5), native-threshold down diode (pw2nd_05v5_nvt), and the active secondary Msw (pfet_01v8, 4/0.25 um, gate on A); drawn |
| abeclamp | VDD VSS PAD GATE | detector, BigFET, pad cell, the BigFET's contact, via and strap resistance on each side (0.0979 and 0.0912 Ohm) and the up diode's contacts on PAD (0.542 Ohm) |

The 3.3 V variant has the same eight cells and ports with the suffix 33
(abeclamp33_coupling and so on), listed below. Its testbenches under
benches/abeclamp33/ and the 1.8 V ones under benches/ are short decks that
place the macro, set the domain's levels (the greatest supply, the glitch,
the first-pass rail) and include one shared body under benches/common/.

| Cell | Contents |
|---|---|
| abeclamp33_coupling | Rn (res_high_po, 2.64 kOhm), Ct (MIM, 50 x 50 um, about 5 pF) |
| abeclamp33_feedback | Mp (pfet_g5v0d10v5, 200/0.5 um), Mn (nfet_g5v0d10v5, 20/0.5 um), Rp (res_high_po, 150 kOhm), Mi (nfet_g5v0d10v5, 20/0.5 um), Ri (res_high_po, VDD to F), Cf (MIM, 50 x 50 um, F to A) |
| abeclamp33_diodes | five stages of one diode-connected npn_05v5_W1p00L2p00 |
| abeclamp33_level | six diode-connected npn_05v5_W1p00L1p00 from VDD to G, RL (sixty res_high_po of 50 um in series, about 2.7 MOhm) from G to VSS, Ml (nfet_g5v0d10v5, 32/1 um, gate on G) and Ms (pfet_g5v0d10v5, 32/0.5 um, gate on B) in series from A to VSS, and Mr (nfet_g5v0d10v5, 2/1 um, gate on B) from G to VSS |
| abeclamp33_detector | coupling, feedback, diodes and level path; drawn |
| abeclamp33_bigfet | pfet_g5v0d10v5, ten rows of 100 fingers, 5/0.5 um each, three licon columns a strip; drawn |
| abeclamp33_pad | the 1.8 V pad cell's diodes and Rsec, with Msw as pfet_g5v0d10v5, 4/0.5 um; drawn |
| abeclamp33 | detector, BigFET, pad cell, the BigFET's straps (0.0817 and 0.0753 Ohm) and the up diode's contacts (0.542 Ohm) |

The strap and contact resistances are printed by layout/abeclamp_bigfet.tcl
and layout/abeclamp_pad.tcl from their own geometry at the kit's high
figures (0.0695 and 0.0639 Ohm, and 0.351 Ohm, at typical), and those of
the variant by layout/abeclamp33_bigfet.tcl (0.0596 and 0.0542 Ohm at
typical, 0.157 Ohm for both sides at the high figures against a budget of
0.20 Ohm) and layout/abeclamp33_pad.tcl. The top level
carries the high figures at every corner, because the rows that bind are
worst at the slow corners, which run with high resistance.

## 2 Results

The table below holds every row of the two configurations of kind models,
from spec/table.md of `signoff run signoff/abeclamp.toml` and `signoff run
signoff/abeclamp33.toml` at commit 4a59aa5, on 2026-12-24. The first ends
SIGNOFF OPEN, because its two failing items, heavy_domain_on and
level_loop_phase_margin, are on signoff/pending, and the second ends
SIGNOFF PASS. In both variants the detector, the BigFET and the pad cell
are simulated from their extracted netlists (capacitance only, with the
strap and contact resistances above), with junction areas. Every ESD figure is the mean
from 30 to 90 ns of the pulse unless the row says otherwise. The rows are
held at the four corners of each specification and at ff_hot_phi (ff, the
greatest supply, 85 C, resistors and capacitors high), a crossing added as
a fifth corner. The rows from fast_edge_release on are the project's own,
and "not held" marks a row that one configuration holds and the other does
not.

| Row | Unit | abeclamp limit | abeclamp worst | abeclamp33 limit | abeclamp33 worst |
|---|---|---|---|---|---|
| function_typical: Rail voltage, 1 A TLP from PAD to VSS, whole macro, typical | V | at most 4 | 3.3163 at tt, met | at most 7 | 5.2924 at tt, met |
| function_corners: Rail voltage, 1 A TLP from PAD to VSS, whole macro, every corner | V | at most 4 | 3.6447 at ss_cold, met | at most 7 | 5.7803 at ss_cold, met |
| rail_1a: Rail voltage, 1 A, 100 ns TLP, 2 ns rise, 50 ohm, mean of 30 to 90 ns | V | at most 4 | 3.6448 at ss_cold, met | at most 7 | 5.7805 at ss_cold, met |
| holding_voltage: Holding voltage, fast process, 85 C | V | at least 2.1 | 2.8382 at ff_hot, met | at least 3.85 | 4.4012 at ff_hot, met |
| holding_stays_on: Least clamp current from 10 to 95 ns of the holding pulse over its mean, slow process, -40 C |  | at least 0.5 | 0.94891 at ss_cold cdomain=1e-09, met | at least 0.5 | 0.62009 at ss_cold cdomain=1e-09, met |
| holding_loop_settled: Rail peak to peak from 30 to 90 ns of the holding pulse, in percent of its mean | % | at most 5 | 1.2481 at ff_hot_phi cdomain=1e-09, met | at most 5 | 3.916 at ff_hot_phi cdomain=1e-09, met |
| holding_voltage_mismatch: Holding voltage over 10 mismatch samples, fast process, 85 C | V | at least 2.1 | 2.8324 at ff_hot sample 4, met | at least 3.85 | 4.3788 at ff_hot sample 2, met |
| rail_2a: Rail voltage, 2 A, 100 ns TLP, mean of 30 to 90 ns | V | at most 4.5 | 4.2841 at ss_hot, met (stretch) | at most 7.8 | 6.3129 at ss_hot, met (stretch) |
| pad_gate_overshoot: Pad-cell gate node above the rail, 1 A TLP from PAD to VSS | V | at most 0.7 | 0.19609 at tt, met (stretch) | at most 0.7 | 0.315 at ss_hot, met (stretch) |
| poweron_current: Supply current from 100 ns after a 2 ns power-on ramp to the greatest supply (1.98 V, 3.6 V) | uA | at most 100 | 20.025 at ff_hot_phi, met | at most 100 | 38.594 at ff_hot_phi, met |
| glitch_release: Supply current from 300 ns after a 50 ns glitch through 4.7 ohm (3.0 V above 1.98 V, 5.5 V above 3.6 V) | uA | at most 10 | 7.2332 at ff_hot_phi cdomain=1e-09, met | at most 10 | 2.5125 at ff_hot_phi cdomain=1e-09, met |
| leakage_typical: Standby supply current at the typical supply (1.8 V, 3.3 V), typical, 27 C | nA | at most 200 | 2.7074 at tt, met | at most 200 | 5.8316 at tt, met |
| leakage_hot: Standby supply current at the greatest supply (1.98 V, 3.6 V), fast process, 85 C | nA | at most 5000 | 42.319 at ff_hot, met | at most 5000 | 195.89 at ff_hot, met |
| model_rail_1a: Model against transistors, rail voltage at 1 A | % | at most 10 | 0.82408 at ff_hot_phi, met | at most 10 | 1.7346 at ss_hot, met |
| fast_edge_release: Rail below the supply 30 ns after a 2 A, 50 ohm pulse with 0.2 ns edges on VDD, supply through 1 ohm, PAD at VSS through 1 kohm | mV | at most 180 | 8.7251 at ff_hot, met | at most 330 | 104.92 at ff_hot_phi, met |
| model_holding_voltage: Holding voltage of the model as fitted, fast, 85 C | V | at least 2.1 | 2.8059 at ff_hot, met | at least 3.85 | 4.2027 at ff_hot, met |
| loop_phase_margin: Phase margin of the holding loop at 1 pF, 1 nF and 10 nF, latched by a DC current, opened at the detector's supply | deg | at least 45 | 48.878 at ss_cold cdomain=1e-09, met | at least 45 | 50.126 at ff_hot_phi cdomain=1e-08, met |
| heavy_domain_settled: Rail peak to peak, 30 to 90 ns after the rail reaches the holding voltage, 40 V TLP from 50 Ohm into a 10 nF domain | % | at most 5 | 2.0202 at ss_hot cdomain=1e-08, met | at most 5 | 9.7991 at ff_hot_phi cdomain=1e-08, missed (stretch) |
| heavy_domain_on: Least over mean clamp current, 10 to 95 ns after the rail reaches the holding voltage, 40 V TLP from 50 Ohm into a 10 nF domain |  | at least 0.8 | 0.47469 at ss_hot cdomain=1e-08, missed | at least 0.8 | 0.12738 at ss_cold cdomain=1e-08, missed (stretch) |
| fast_edge_peak: Rail peak over the first 10 ns of a 1 A TLP with 0.2 ns edges, unpowered rail, PAD at VSS through 1 kOhm | V | at most 5 | 4.5387 at ff_hot ipulse=1, met | at most 8 | 6.333 at ss_hot ipulse=1, met |
| fast_edge_peak_2a: Rail peak over the first 10 ns of a 2 A TLP with 0.2 ns edges, printed for the datasheet | V | no limit | 6.6538 at tt ipulse=2, measured (stretch) | no limit | 7.2753 at tt ipulse=2, measured (stretch) |
| pad_voltage: Pad voltage, 1 A TLP from PAD to VSS, with the up diode's contacts as a wire load | V | at most 5.5 | 5.3202 at ss_cold, met | no limit | 6.8491 at tt, measured (stretch) |
| slow_charge_peak: Rail peak over the run, 50 V source behind the resistor that charges the domain at 1 or 100 mV/ns, unpowered rail | V | at most 4.5 | 3.9998 at ss_cold cdomain=1e-08 rate=1000000.0, met | at most 7 | 6.2388 at ss_cold cdomain=1e-08 rate=1000000.0, met |
| slow_charge_peak_10: Rail peak over the run, 50 V source behind the resistor that charges the domain at 10 mV/ns, unpowered rail | V | at most 4.5 | 4.1572 at ss_cold cdomain=1e-08 rate=10000000.0, met | at most 7 | 6.5854 at ss_cold cdomain=1e-08 rate=10000000.0, met |
| trigger_level: Rail at which the clamp current first exceeds 10 mA on a 1 V/us ramp through 1 Ohm, slow, -40 C | V | at most 4.1 | 4.0013 at ss_cold, met | at most 6.6 | 6.2579 at ss_cold, met |
| holding_climb: Time from the start of the holding pulse into 1 pF until the rail first comes within 1 % of the holding voltage | ns |  | not held | at most 30 | 28.89 at ss_cold cdomain=1e-12, met |
| trigger_level_floor: Rail at which the clamp current first exceeds 10 mA on a 1 V/us ramp through 1 Ohm, fast, 85 C | V |  | not held | at least 4 | 4.6886 at ff_hot, met |
| level_loop_phase_margin: Phase margin of the loop that the level path closes when it holds a weak source (1 mA, 0.4 mA) at its level without a latch, opened at the detector's supply | deg | at least 45 | -22.584 at ff_hot_phi cdomain=1e-09, missed | at least 45 | 62.461 at ss_cold cdomain=1e-09, met |
| overvoltage_release: Supply current from 3 us after a 5.4 V, 10 us over-voltage on 3.6 V through 0.5 Ohm, 1 nF domain | uA |  | not held | at most 10 | 0.20188 at ff_hot, met |
| overvoltage_current: Mean clamp current during that over-voltage | mA |  | not held | no limit | 1181.1 at ff_hot_phi, measured (stretch) |
| overvoltage_energy: Energy into the BigFET during that over-voltage | uJ |  | not held | no limit | 56.995 at ff_hot_phi, measured (stretch) |

`signoff run signoff/abeclamp_detector.toml` (drc, lvs, pex, holding voltage
2.80 V at ff_hot) and `signoff run signoff/abeclamp_bigfet.toml` (drc, lvs,
pex, rail at 1 A) end SIGNOFF PASS at commit a35c2ec.
`signoff run signoff/abeclamp_pad.toml` ends SIGNOFF OPEN: drc, pex, its
rows on the drawn cell (gate 0.171 V above the rail, pad 5.30 V) and its
planted fault pass, and lvs is open. Read back from the GDS, Magic leaves
the cathodes of the native-threshold diodes on nets of their own, while the
cell's own extraction from Magic's database connects them and matches the
schematic in signoff's pex check. That item is on signoff/pending with the
reason.

The 3.3 V blocks have configurations of their own, with their locked
limits. At commit 4a59aa5 `signoff run signoff/abeclamp33_detector.toml`
(drc, lvs, pex, holding voltage 4.40 V at ff_hot, the planted fault
mn33_gate_open) and `signoff run signoff/abeclamp33_bigfet.toml` (drc,
lvs, pex, rail at 1 A 5.78 V at ss_cold) end SIGNOFF PASS, and `signoff
run signoff/abeclamp33_pad.toml` ends SIGNOFF OPEN on the same lvs item as
the 1.8 V pad cell, whose diodes these are (14 nets, 9 cathodes open),
with drc, pex, its rows (rail 5.77 V, gate 0.327 V above the rail, pad
7.44 V at worst) and its planted fault passing. That item is on
signoff/pending too.

`make pad-lvs`, which `make test` runs once the layout is drawn, stands in
for both items. It reads build/layout/abeclamp_pad.gds and
build/layout/abeclamp33_pad.gds back into Magic with their hierarchy,
where the cathodes are connected, and compares each netlist with its
schematic, circuits/abeclamp_pad.sp and circuits/abeclamp33_pad.sp, in
netgen under build/pad_lvs/<cell>. Magic names
Rsec sky130_fd_pr__res_high_po_0p35, which layout/pad_lvs_setup.tcl equates
with the schematic's sky130_fd_pr__res_high_po. The target fails unless
netgen's final result for each cell is a unique match
(measure/lvs_verdict.py). Property
errors are accepted within that verdict, because the read-back netlist has
no rs_int and no w for Rsec, and gives the diodes' area and perimeter in
other units. Device sizes are held by pex.

The standby figures include ngspice's minimum conductance across
each junction of the merged BigFET's 1000 fingers, about 1.8 nA at 1.8 V
(failure note 1.10) and 3.3 nA at 3.3 V in the variant.

The holding loop was redesigned for domains of several nF (failure notes
1.18 to 1.21 and 1.28 to 1.29). On the same testbenches the first detector
gave a phase margin of 18 to 21 deg and a 10 nF ripple of 11 to 14 %
(schematic, runs/heavy_domain_on_attempt1.txt). The 10 nF on ratio misses
the project's own 0.8 (0.47 to 0.55) after three recorded attempts
(runs/heavy_domain_on_attempt1.txt to attempt3.txt), so the macro is rated
for 10 nF with a slower take-over and for 5 nF where a pulse must be taken
over at once (datasheet section 10.2).

The crossings of the specification's ranges (slow and cold with passives
low, fast and hot at 1.62 V and with passives high, sf and fs at both
temperatures) are run by `make crossings` on the schematic and on the
extracted core, outside CI. runs/crossings.txt holds the record, made at
commit a35c2ec. Every row of the specification and every row of the
project's own is met there on both views, the slow-charge rows (4.22 V at
worst, extracted) and the 10 nF ripple (4.5 % at worst) included, except
heavy_domain_on. At ss_cold_plo and fs_cold a 10 nF rail rises at about
0.07 V/ns, too slowly for the edge trigger, and the latch fires from the
level about 15 ns after the rail's reach, so the on ratio there is near 0
(signoff/pending). The variant's crossings are run by `make crossings
VARIANT=abeclamp33` on its schematic and on its extracted blocks
(runs/crossings33.txt, commit 4a59aa5). Every row of its specification
and of its own is met there on the schematic, and on the extracted blocks
but for the 1 pF holding climb at sf_cold, 31.6 ns against 30 ns, which
is on signoff/pending with its attempts (runs/holding_climb33_attempts.txt,
failure note 2.12). Its 10 nF stretch rows miss there too.

The level trigger was added because a charge that raises the rail more
slowly than about 0.1 V/ns was never clamped below 85 C: the landed macro
left a 1 nF domain at 7.3 V at 1 mV/ns and near 20 V at 10 mV/ns (failure
note 1.26). The level is 2.94 V at ff, 85 C to 4.00 V at ss, -40 C, and
`make slow-charge` draws the rail under a slow charge at tt and ss_cold
(runs/slow_charge.txt, doc/slow_charge.png). The variant's level path, six
junctions into 2.7 MOhm, fires at 4.69 V at ff, 85 C to 6.26 V at ss,
-40 C, holds a slow charge at 6.59 V at worst against its 7.0 V row, and
releases after a 5.4 V, 10 us over-voltage at every corner (datasheet
section 11.5). Its standby at 3.6 V, 85 C, 196 nA, is inside the locked
5 uA and above the 100 nA aim (signoff/pending).

The loop that each level path closes when a source too weak to latch is
held at the level has a row of each configuration. The variant's has
62.5 deg of phase margin at worst, and at ff, 85 C its gain stays under
0 dB. The 1.8 V macro's misses, 35 to 38 deg at 1 nF and past -180 deg at
ss_hot and ff_hot_phi, after three recorded attempts
(runs/level_loop_attempts.txt, failure note 1.31, signoff/pending).

### 2.1 Layout

The drawn blocks of both variants are shown below, rendered from the GDS
by layout/render.py (`make pictures`). Areas are the bounding boxes of the
drawn cells, those of the variant from signoff's area figure at commit
4a59aa5.

| Block | Size | Area |
|---|---|---|
| abeclamp_detector | 112.3 x 71.0 um | 7977 um2 |
| abeclamp_bigfet | 128.0 x 73.0 um | 9344 um2 |
| abeclamp_pad | 84.4 x 58.6 um | 4946 um2 |
| abeclamp33_detector | 143.4 x 57.4 um | 8231 um2 |
| abeclamp33_bigfet | 187.0 x 76.2 um | 14249 um2 |
| abeclamp33_pad | 84.4 x 58.6 um | 4946 um2 |

![abeclamp_detector](doc/abeclamp_detector.png)

![abeclamp_bigfet](doc/abeclamp_bigfet.png)

![abeclamp_pad](doc/abeclamp_pad.png)

The detector stacks Cf over Ct with node A on the metal 4 between them, and
holds Rp, Ri and Rn under the part of Cf that overhangs Ct, Mn and Mp with a
dummy finger at each end, Mi, Mc, and the six NPNs in three rows of two.
The level path sits under Ct, whose bottom plate on VSS shields node G:
RL as twenty 50 um segments jumpered in series, the four NPNs in a square,
and Ms and Ml side by side. It fits inside the same outline. Before the
fast path the detector was 106.5 x 53.3 um. The BigFET has ten rows of 100 fingers
with drains inside and two licon columns on every inner strip, metal 2 and 3
straps over the rows, an n-tap stripe between rows, a p+ ring on VSS, and
metal 4 and 5 buses at both ends. With one licon column it was 95.0 x
73.0 um. The pad cell holds the up diode's six stripes in n-tap rings inside
a p+ ring on VSS, the down diode's eight stripes in p+ rings inside an
n-well ring on VDD, and Rsec, the secondary diodes and Msw beside GATE.

The variant's blocks follow the same plans on thick-oxide devices
(datasheet section 11.6). Its detector lays Cf exactly over Ct, because
the two are the same size and Cf's plate edge may not cross Ct's contacts;
its level path's RL, sixty 50 um segments, reaches out left of the
capacitors. Its BigFET has three licon columns on every inner strip, and
its pad cell carries Msw's n-well under the thick-oxide marker.

![abeclamp33_detector](doc/abeclamp33_detector.png)

![abeclamp33_bigfet](doc/abeclamp33_bigfet.png)

![abeclamp33_pad](doc/abeclamp33_pad.png)

### 2.2 Behavioural model

models/abeclamp.va is a Verilog-A model of the clamp between VDD and VSS,
compiled by OpenVAF (`make model`) and loaded by every sign-off run. A
coupling branch (gain G, node-A recovery time tau) decides whether an edge
fires a continuous-time latch, which holds only above the holding voltage
Vh, and a latched clamp follows a line of slope Ron above Vh up to the
fully driven BigFET. The command testbench model_check fits it at each
corner to the extracted detector and BigFET: G and tau from a small rail
step, Vh and Ron from pulses of 0.1 to 0.75 A, the fully driven BigFET from
1.5 and 2 A, and the standby current from a slow ramp. It then runs model
and transistors on the same 1 A pulse. In the run of the table above their
rails agree within 1.2 % at every corner (model_rail_1a), and the
variant's within 1.8 % on its drawn blocks. The equations, the parameters at each corner
and the model's limits are in section 7 of the datasheet. `make rail` runs
twenty fitted models on a resistive bus under a 1 A TLP and a 2 kV HBM
pulse, and checks the model once against three extracted clamps
(runs/rail_of_twenty.txt).

## 3 Use

`make` installs the Python packages of requirements.txt with pip when that
file has changed, draws the detector, the BigFET and the pad cell into build/layout,
compiles the model into build/model, runs `signoff run` on every
configuration under signoff/, and then prints signoff/pending, the list of
what is not met yet. `make test` runs the Python tests with pytest first
and the pad cell's LVS (`make pad-lvs`) last.
`.ci/run` installs make and the Python packages, checks that the tools below
are present, and calls `make test`.

```
make              # draw, sign off, then signoff/pending
make test         # pytest, then the same, then make pad-lvs
make pad-lvs      # LVS of the pad cell read back from its GDS
make layout       # draw the three blocks into build/layout
make pictures     # the layout PNGs under doc/
make model        # compile the Verilog-A model into build/model
make crossings    # every bench at the crossings, into runs/crossings.txt
make crossings VARIANT=abeclamp33   # the same for the 3.3 V variant
```

The datasheet's curves are make targets outside CI. Each runs fresh
simulations, writes its record under runs/ with its command, date and
commit, and draws its picture under doc/ from that record.

| Target | Record | Time on 2 cores |
|---|---|---|
| `make tlp-iv` | runs/tlp_iv.txt, TLP I-V from 0.1 to 2 A at tt, ss_hot, ff_hot | about 2 min |
| `make cdomain-sweep` | runs/cdomain_sweep.txt, 1 pF to 10 nF on the domain | about 3 min |
| `make standby-temp` | runs/standby_temp.txt, standby current from -40 to 85 C | under 1 min |
| `make waveforms` | runs/waveforms.txt, the 1 A pulse, power-on and glitch at tt | under 1 min |
| `make slow-charge` | runs/slow_charge.txt, the rail under a slow charge of 10 nF at 10 mV/ns and 1 nF at 1 mV/ns, at tt and ss_cold | under 1 min |
| `make kit-comparison` | runs/kit_clamp_comparison.txt, the kit's sky130_fd_io__top_lvclamp on the same benches | about 2 min |
| `make pad-substrate` | runs/pad_substrate.txt, substrate current of the up diode's PNP under the pad zap | under 1 min |
| `make rail` | runs/rail_of_twenty.txt, twenty models on a bus, and three extracted clamps | about 1 min |

`make crossings`, `make tlp-iv`, `make standby-temp` and `make
kit-comparison` take `VARIANT=abeclamp33` for the 3.3 V variant, which is
simulated on its extracted blocks as its configuration lists them (the
standby curve on its schematic too) and compared with the kit's
sky130_fd_io__top_hvclamp. Its records and pictures carry the suffix 33
(runs/crossings33.txt, runs/tlp_iv33.txt, doc/tlp_iv33.png).

While designing, one bench runs at one corner with
`signoff sim signoff/abeclamp.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off command of this workplace, which
runs the benches at every corner and mismatch sample, holds each figure to the
specification, checks the drawn blocks (drc, lvs, pex) and plants the faults
under tests/faults/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on signoff/pending. The project also
needs ngspice, OpenVAF, Magic, Netgen and KLayout, the SKY130 kit under
$PDK_ROOT, and Python 3 with numpy, matplotlib, pytest and the klayout
module (requirements.txt). The pictures are
drawn by the Python in $PYTHON_EXE (/opt/eda/bin/python3 by default).

The planted faults of both variants are patches to the layout scripts,
each applied by signoff to a copy of the project and redrawn there,
because the drawn blocks are simulated from their extractions. The string tap is
planted twice, once for the transistors' row and once for the model, whose
fitted holding voltage falls from 2.765 V to 1.41 V. One NPN left out of a
stage is no longer a fault that the holding row can see, because the other
NPN of the stage carries the string (failure note 1.20).

| Fault | Slip | Caught by |
|---|---|---|
| rn_tenfold | Rn drawn 33.5 um long instead of 2.46 um, about ten times its resistance | poweron_current, 1466 uA at ff_hot_phi |
| string_tap | node B's trunk tapped at the first stage's output | holding_voltage, 1.59 V at ff_hot |
| string_tap_model | the same slip | model_holding_voltage, the model's Vh 1.41 V at ff_hot |
| mn_gate_open | the via from Mn's gate bars to B left out | lvs of abeclamp_detector |
| pad_tap_via_spacing | Msw's VDD tap via drawn 0.06 um from the gate lead on A | drc of abeclamp_pad |
| level_gate_grounded | the lead of node G drawn from the level path's load across every segment's end, so Ml's gate sits on VSS | slow_charge_peak_10, 6.9 to 18.1 V at 10 mV/ns |
| rn33_tenfold | the 3.3 V Rn drawn 29 um long instead of 2.0 um, about ten times its resistance | poweron_current of abeclamp33, 19 to 81 mA |
| diode33_dropped | the 3.3 V string's lead to B drawn from the fourth stage's emitter, which shorts the fifth | holding_voltage of abeclamp33, 3.81 V at ff_hot |
| diode33_dropped_model | the same slip | model_holding_voltage of abeclamp33, the model's Vh 3.60 V at ff_hot |
| level33_gate_grounded | the 3.3 V level path's G lead drawn across every load segment's end | slow_charge_peak_10 of abeclamp33, 12.2 to 17.6 V at 10 mV/ns |
| mn33_gate_open | the stubs from the 3.3 V Mn's gate bars to B left out | lvs of abeclamp33_detector |
| pad33_column_well_spacing | the 3.3 V pad cell's Msw column drawn 1 um closer to the secondary up diode | drc of abeclamp33_pad |

The pad cells' faults are spacing slips judged by drc, because their lvs
is open for the read-back fault above, and an open diode contact makes the
cell's own extraction report an error rather than a failed check.

## 4 Files

| Path | Contents |
|---|---|
| circuits/ | the eight subcircuits of each variant |
| layout/ | Magic scripts of each variant's detector, BigFET and pad cell, the drawing bodies that both variants' BigFETs (bigfet_array.tcl) and pad cells (pad_cell.tcl) share, the detectors' shared helpers (detector_procs.tcl), the kit's resistances, the netgen setup of the pad cells' LVS, and the PNG renderer |
| models/ | the Verilog-A model and model_check, the command testbench that fits it |
| benches/ | the 1.8 V testbenches, the poweron post script, the decks of the datasheet curves and the kit clamp's twins; their shared bodies under benches/common/ and the 3.3 V variant's decks under benches/abeclamp33/ |
| measure/ | coupling gain, model fit, bus arithmetic of the rail, kit comparison, the variants' file names, the verdict of a netgen report, and readers of the records (numpy) |
| tests/ | pytest tests, their inputs under tests/cases/, planted faults under tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | records of the crossings, the datasheet curves, the kit comparison and the rail of twenty, with their scripts, and records of sizing attempts |
| doc/ | datasheet, review record, design-failure notes and the pictures |
| requirements.txt | the Python packages that the project imports |
| LICENSE | the Apache License, Version 2.0, under which the project is released, as the SKY130 kit is |

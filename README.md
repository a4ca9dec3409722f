# abeclamp

abeclamp is a power-rail ESD clamp macro for the 1.8 V analog domain of an
image-sensor chip on SKY130, with one sensor-input pad cell. It holds the rail
at or below 4.0 V while it sinks a 1 A, 100 ns transmission-line pulse,
ignores fast power-on edges and supply glitches once they end, and leaks
under 10 nA in standby at every corner. The datasheet, doc/datasheet.rst,
gives its characteristics, curves, behavioural model, comparison with the
kit's own rail clamp, and application notes.

The clamp device is a 5000 um pfet_01v8 BigFET from VDD to VSS. Its gate,
node A, is held at VDD by Rn. A fast edge on VDD couples A upward through the
BigFET's own gate capacitances by only part of the edge, because the trim
capacitor Ct holds A toward VSS, so the BigFET and the sense PMOS Mp turn on.
Mp drives a string of three isolated-NPN diodes into node B, which Rp holds at
VSS. Once B passes the threshold of the pull-down Mn, Mn pulls A low and the
clamp latches. The latch holds only while VDD is above the holding voltage
(three diode drops plus Mn's gate voltage, 2.72 V at ff, 85 C), which is above
the 1.98 V supply, so a power-on edge or a glitch that ends releases the clamp.
The technique is that of "PMOS-based power-rail ESD clamp circuit with
adjustable holding voltage controlled by ESD detection circuit" (C.-T. Yeh and
M.-D. Ker, Microelectronics Reliability, 2012).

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

The macro is seven SPICE subcircuits under circuits/, listed in the table
below. The detector and the BigFET are drawn by Magic scripts under layout/
and signed off on their extracted netlists. The pad cell is signed off on
its schematic, and the top level is included by the testbenches.

| Cell | Ports | Contents |
|---|---|---|
| abeclamp_coupling | VDD A VSS | Rn (res_high_po, 3.7 kOhm), Ct (MIM, 52 x 52 um, about 5.4 pF) |
| abeclamp_feedback | VDD A K B VSS | Mp (pfet_01v8, 120/0.25 um), Mn (nfet_01v8, 30/0.18 um), Rp (res_high_po, 95 kOhm) |
| abeclamp_diodes | K B VSS | three diode-connected npn_05v5_W1p00L2p00 |
| abeclamp_detector | VDD A VSS | coupling, feedback and diodes; drawn, with B and K labelled |
| abeclamp_bigfet | VDD NW A VSS | ten rows of 100 fingers, 5/0.25 um each; drawn |
| abeclamp_pad | PAD GATE VDD A VSS | primary diodes (pd2nw_05v5 up, pw2nd_05v5_nvt down), 22 kOhm secondary resistor, secondary up diode (pd2nw_05v5), native-threshold down diode (pw2nd_05v5_nvt), and the active secondary Msw (pfet_01v8, 4/0.25 um, gate on A) |
| abeclamp | VDD VSS PAD GATE | detector, BigFET, pad cell, and the BigFET's contact, via and strap resistance on each side (0.0979 and 0.0912 Ohm) |

The two strap resistances are printed by layout/abeclamp_bigfet.tcl from its
own geometry at the kit's high figures (0.0695 and 0.0639 Ohm at typical). The
top level carries the high figures at every corner, because the rows that
bind are worst at the slow corners, which run with high resistance.

## 2 Results

The table below is spec/table.md of `signoff run signoff/abeclamp.toml` on
2026-12-24 at commit bb52aff, which ends SIGNOFF PASS. The detector and the BigFET are simulated from
their extracted netlists (capacitance only, with the strap resistance above)
and the pad cell from its schematic, with junction areas. signoff labels each
row "met on the schematic" because the pad cell is not drawn. Every ESD figure
is the mean from 30 to 90 ns of the pulse. The rows are held at the four
corners of the specification and at ff_hot_phi (ff, 1.98 V, 85 C, resistors
and capacitors high), a crossing added as a fifth corner.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function_typical: rail, 1 A TLP from PAD to VSS, typical | at most 4 | 3.141 | V | tt | met |
| function_corners: rail, 1 A TLP from PAD to VSS | at most 4 | 3.494 | V | ss_cold | met |
| rail_1a: rail, 1 A TLP from VDD to VSS | at most 4 | 3.494 | V | ss_cold | met |
| holding_voltage: fast, 85 C | at least 2.1 | 2.722 | V | ff_hot | met |
| holding_stays_on: least over mean clamp current, slow, -40 C | at least 0.5 | 0.915 | | ss_cold, 1 nF | met |
| holding_loop_settled: rail peak to peak, 30 to 90 ns | at most 5 | 4.14 | % | tt, 1 nF | met |
| holding_voltage_mismatch: 10 samples, fast, 85 C | at least 2.1 | 2.717 | V | ff_hot | met |
| rail_2a (stretch): rail, 2 A TLP | at most 4.5 | 4.459 | V | ss_hot | met |
| pad_gate_overshoot (stretch): gate above rail | at most 0.7 | 0.186 | V | ss_cold | met |
| poweron_current: from 100 ns after a 2 ns ramp to 1.98 V | at most 100 | 26.0 | uA | ff_hot_phi | met |
| glitch_release: from 300 ns after the glitch | at most 10 | 0.80 | uA | ff_hot_phi, 1 nF | met |
| leakage_typical: 1.8 V, typical, 27 C | at most 200 | 1.92 | nA | tt | met |
| leakage_hot: 1.98 V, fast, 85 C | at most 5000 | 5.72 | nA | ff_hot | met |
| fast_edge_release (own row): rail below the supply 30 ns after a 0.2 ns edge | at most 180 | 138.9 | mV | ff_hot_phi | met |
| model_rail_1a: model against extracted transistors, rail at 1 A | at most 10 | 0.32 | % | ff_hot_phi | met |
| model_holding_voltage (own row): model's fitted holding voltage, fast, 85 C | at least 2.1 | 2.704 | V | ff_hot | met |

Each drawn block also passes its own configuration of kind analog: `signoff run signoff/abeclamp_detector.toml` (drc, lvs, pex, holding
voltage 2.722 V at ff_hot) and `signoff run signoff/abeclamp_bigfet.toml`
(drc, lvs, pex, rail at 1 A 3.493 V at ss_cold), both SIGNOFF PASS.
The standby figures include ngspice's minimum conductance across each
junction of the merged BigFET's 1000 fingers, about 1.8 nA at 1.8 V (failure
note 1.10).

The clamp's behaviour at the typical corner is shown by the figures below,
printed by the same run's testbenches (extracted detector and BigFET, tt,
1 pF domain unless noted). During the 1 A pulse node A is held at 0.61 V, so
the BigFET is driven with about 2.5 V of source-gate voltage. The glitch fires
the latch and the clamp then releases, while the power-on edge draws a short
current through the coupled BigFET but never lifts B to Mn's threshold.

| Bench | Figure | tt | Unit |
|---|---|---|---|
| tlp_1a | rail_peak_v, 0 to 10 ns | 3.96 | V |
| tlp_1a | gate_peak_v (node A), 0 to 10 ns | 1.82 | V |
| tlp_1a | b_peak_v, 0 to 10 ns | 1.56 | V |
| tlp_1a | gate_mean_v (node A), 30 to 90 ns | 0.61 | V |
| glitch | clamp_peak_ma, 1 pF / 1 nF | 515 / 876 | mA |
| glitch | b_peak_v, 1 pF | 1.63 | V |
| glitch | current_ua from 300 ns after the glitch, 1 pF | 0.15 | uA |
| poweron | clamp_peak_ma during the edge | 26.0 | mA |
| poweron | b_peak_v | 0.36 | V |
| poweron | current_ua from 100 ns after the edge | 15.6 | uA |
| poweron | coupling_gain at 50 MHz | 0.433 | |
| fast_edge | rail_min_v after the falling edge | 1.64 | V |

The rail peak over the first 10 ns of the 1 A pulse is 4.19 V at worst
(ss_cold), under the 5.0 V budget for thin oxide. The coupling gain is 0.395
to 0.447 over the five corners, below the 0.60 to 0.70 first planned,
because at 0.64 the latch missed the glitch at -40 C and a 1 nF domain rang in
the holding loop. doc/failures.rst gives the cases and doc/design_review.rst
the review record. The fast_edge bench shows one thing an
integrator must know: when a pulse with a 0.2 ns falling edge ends on a
powered rail, node A is coupled below VSS and the BigFET keeps drawing from
the supply until A recovers through Rn, so behind 1 Ohm the rail dips to
1.41 V at ff_hot and 1.38 V at ss_hot for a few nanoseconds (failure note 1.8). While a supply
glitch holds node A low, the active secondary Msw ties the sensor gate to the
rail, so the input reads near the rail for the length of the event (2.88 V at
tt in a scratch copy of the glitch bench with the extracted core, against
0.80 V with Msw removed).

The crossings of the specification's ranges (slow and cold with passives low,
fast and hot at 1.62 V and with passives high, sf and fs at both
temperatures) are run by `make crossings` on the schematic and on the
extracted core, outside CI. runs/crossings.txt holds the record, made at
commit ed04c81. Every binding row and the project's own rows are met there on
both, and the model, fitted afresh at each crossing, stays within 0.35 % of
the extracted transistors at 1 A (fs, 85 C). The stretch row rail_2a misses
at the sf, 85 C crossing (4.521 V extracted) and is listed on
signoff/pending.

### 2.1 Layout

The two drawn blocks are shown below, rendered from the GDS by
layout/render.py (`make pictures`). Areas are the bounding boxes of the
drawn cells.

| Block | Size | Area |
|---|---|---|
| abeclamp_detector | 106.5 x 53.3 um | 5672 um2 |
| abeclamp_bigfet | 128.0 x 73.0 um | 9344 um2 |

![abeclamp_detector](doc/abeclamp_detector.png)

![abeclamp_bigfet](doc/abeclamp_bigfet.png)

The detector holds Rp and Rn at the left, the 52 um MIM of Ct, five metal 3
trunks (VSS, A, VDD, K, B), Mn and Mp with a dummy finger at each end, and the
three NPNs in one row. The BigFET has ten rows of 100 fingers with drains
inside, metal 2 and 3 straps over the rows, an n-tap stripe between rows, a
p+ ring on VSS, and metal 4 and 5 buses at both ends.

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
rails agree within 0.33 % at every corner (model_rail_1a). The equations, the parameters at each corner
and the model's limits are in section 7 of the datasheet. `make rail` runs
twenty fitted models on a resistive bus under a 1 A TLP and a 2 kV HBM
pulse, and checks the model once against three extracted clamps
(runs/rail_of_twenty.txt).

## 3 Use

`make` installs the Python packages of requirements.txt with pip when that
file has changed, draws the detector and the BigFET into build/layout,
compiles the model into build/model, runs `signoff run` on every
configuration under signoff/, and then prints signoff/pending, the list of
what is not met yet. `make test` runs the Python tests with pytest first.
`.ci/run` installs make and the Python packages, checks that the tools below
are present, and calls `make test`.

```
make              # draw, sign off, then signoff/pending
make test         # pytest, then the same
make layout       # draw both blocks into build/layout
make pictures     # the layout PNGs under doc/
make model        # compile the Verilog-A model into build/model
make crossings    # every bench at the crossings, into runs/crossings.txt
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
| `make kit-comparison` | runs/kit_clamp_comparison.txt, the kit's sky130_fd_io__top_lvclamp on the same benches | about 2 min |
| `make rail` | runs/rail_of_twenty.txt, twenty models on a bus, and three extracted clamps | about 1 min |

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

The planted faults are patches to the detector's layout script, each
applied by signoff to a copy of the project and redrawn there. The
dropped diode is planted twice, once for the transistors' row and once for
the model, whose fitted holding voltage falls from 2.704 V to 2.029 V.

| Fault | Slip | Caught by |
|---|---|---|
| rn_tenfold | Rn drawn 36.2 um long instead of 2.75 um | poweron_current, 27.0 mA at ff_hot_phi |
| diode_dropped | one NPN left out of the string | holding_voltage, 2.083 V at ff_hot |
| diode_dropped_model | the same slip | model_holding_voltage, the model's Vh 2.029 V at ff_hot |
| mn_gate_open | the via from Mn's gate bars to B left out | lvs of abeclamp_detector |

## 4 Files

| Path | Contents |
|---|---|
| circuits/ | the seven subcircuits |
| layout/ | Magic scripts of the detector and the BigFET, and the PNG renderer |
| models/ | the Verilog-A model and model_check, the command testbench that fits it |
| benches/ | ngspice testbenches, the poweron post script, the decks of the datasheet curves and the kit clamp's twins |
| measure/ | coupling gain, model fit, bus arithmetic of the rail, kit comparison, and readers of the records (numpy) |
| tests/ | pytest tests, their inputs under tests/cases/, planted faults under tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | records of the crossings, the datasheet curves, the kit comparison and the rail of twenty, with their scripts, and records of sizing attempts |
| doc/ | datasheet, review record, design-failure notes and the pictures |
| requirements.txt | the Python packages that the project imports |

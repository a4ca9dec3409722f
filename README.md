# abeclamp

abeclamp is a power-rail ESD clamp macro for the 1.8 V analog domain of an
image-sensor chip on SKY130, with one sensor-input pad cell. It holds the rail
at or below 4.0 V while it sinks a 1 A, 100 ns transmission-line pulse,
ignores fast power-on edges and supply glitches once they end, and leaks well
under a nanoampere in standby at typical.

The clamp device is a 5000 um pfet_01v8 BigFET from VDD to VSS. Its gate,
node A, is held at VDD by Rn. A fast edge on VDD couples A upward through the
BigFET's own gate capacitances by only part of the edge, because the trim
capacitor Ct holds A toward VSS, so the BigFET and the sense PMOS Mp turn on.
Mp drives a string of three isolated-NPN diodes into node B, which Rp holds at
VSS. Once B passes the threshold of the pull-down Mn, Mn pulls A low and the
clamp latches. The latch holds only while VDD is above the holding voltage
(three diode drops plus Mn's gate voltage, 2.7 V at ff, 85 C), which is above
the 1.98 V supply, so a power-on edge or a glitch that ends releases the clamp.
The technique is that of "PMOS-based power-rail ESD clamp circuit with
adjustable holding voltage controlled by ESD detection circuit" (C.-T. Yeh and
M.-D. Ker, Microelectronics Reliability, 2012).

## 1 Block diagram

```
 VDD ──┬─────────────┬────────────────────┬──────────────┬───────────── VDD
       │             │                    │ S, NW        │
      Rn          Mp ┤◄── A          A ──►┤ BigFET    up diode
       │             │ K                  │ D            │
   A ──┤             ▼ D1                 │       PAD ───┼──── Rsec ──┬── GATE
       │             ▼ D2                 │              │            │
       ├─── D Mn     ▼ D3                 │         down diode   secondary
       │    G ◄──────┤ B                  │              │       diode pair
      Ct            Rp                    │              │            │
       │             │                    │              │            │
 VSS ──┴─────────────┴────────────────────┴──────────────┴────────────┴─ VSS
   coupling      feedback, diodes        bigfet              pad
```

The macro is seven SPICE subcircuits under circuits/, listed in the table
below. The five leaf blocks are given to the sign-off tool, and the two levels
above are included by the testbenches.

| Cell | Ports | Contents |
|---|---|---|
| abeclamp_coupling | VDD A VSS | Rn (res_high_po, 4.9 kOhm), Ct (MIM, 5.4 pF) |
| abeclamp_feedback | VDD A K B VSS | Mp (pfet_01v8, 120/0.25 um), Mn (nfet_01v8, 30/0.18 um), Rp (res_high_po, 95 kOhm) |
| abeclamp_diodes | K B VSS | three diode-connected npn_05v5_W1p00L2p00 |
| abeclamp_bigfet | VDD NW A VSS | ten rows of 100 fingers, 5/0.25 um each |
| abeclamp_pad | PAD GATE VDD VSS | primary diodes (pd2nw, pw2nd), 22 kOhm secondary resistor, secondary up diode (pd2nw) and native-threshold down diode (pw2nd_05v5_nvt) |
| abeclamp_detector | VDD A VSS | coupling, feedback and diodes |
| abeclamp | VDD VSS PAD GATE | detector, BigFET, pad cell, and 0.075 Ohm estimated contact and strap loads on each side of the BigFET |

## 2 Results

The table below is spec/table.md of `signoff run signoff/abeclamp.toml` on
2026-12-24 at commit 7274254. Every figure is from the schematic, simulated
with junction areas and the estimated wire loads. No block is drawn yet, so
the rows marked extracted are met on the schematic only. Each ESD figure is
the mean from 30 to 90 ns of the pulse.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function_typical: rail, 1 A TLP from PAD to VSS, typical | at most 4 | 3.106 | V | tt | met, schematic |
| function_corners: rail, 1 A TLP from PAD to VSS | at most 4 | 3.462 | V | ss_cold | met, schematic |
| rail_1a: rail, 1 A TLP from VDD to VSS | at most 4 | 3.462 | V | ss_cold | met, schematic |
| holding_voltage: fast, 85 C | at least 2.1 | 2.698 | V | ff_hot | met, schematic |
| holding_stays_on: least over mean clamp current, slow, -40 C | at least 0.5 | 0.935 | | ss_cold, 1 nF | met, schematic |
| holding_loop_settled: rail peak to peak, 30 to 90 ns | at most 5 | 3.44 | % | ff_hot, 1 nF | met, schematic |
| holding_voltage_mismatch: 10 samples, fast, 85 C | at least 2.1 | 2.695 | V | ff_hot | met, schematic |
| rail_2a (stretch): rail, 2 A TLP | at most 4.5 | 4.125 | V | ss_hot | met, schematic |
| pad_gate_overshoot (stretch): gate above rail | at most 0.7 | 0.874 | V | ss_cold | missed, schematic |
| poweron_current: from 100 ns after a 2 ns ramp to 1.98 V | at most 100 | 26.8 | uA | ss_hot | met, schematic |
| glitch_release: from 300 ns after the glitch | at most 10 | 1.33 | uA | ss_hot, 1 nF | met, schematic |
| leakage_typical: 1.8 V, typical, 27 C | at most 200 | 0.094 | nA | tt | met, schematic |
| leakage_hot: 1.98 V, fast, 85 C | at most 5000 | 3.54 | nA | ff_hot | met, schematic |
| model_rail_1a: model against extracted transistors | at most 10 | | % | | not built, pending |

The clamp's behaviour at the typical corner is shown by the figures below,
printed by the same run's testbenches (schematic, tt, 1 pF domain unless
noted).
During the 1 A pulse node A is held at 0.69 V, so the BigFET is driven with
2.4 V of source-gate voltage through the pulse. The glitch fires the latch
and the clamp then releases, while the power-on edge draws a short current
through the coupled BigFET but never lifts B to Mn's threshold.

| Bench | Figure | tt | Unit |
|---|---|---|---|
| tlp_1a | rail_peak_v, 0 to 10 ns | 3.84 | V |
| tlp_1a | gate_peak_v (node A), 0 to 10 ns | 1.83 | V |
| tlp_1a | b_peak_v, 0 to 10 ns | 1.47 | V |
| tlp_1a | gate_mean_v (node A), 30 to 90 ns | 0.69 | V |
| glitch | clamp_peak_ma, 1 pF / 1 nF | 456 / 872 | mA |
| glitch | b_peak_v, 1 pF | 1.57 | V |
| glitch | current_ua from 300 ns after the glitch, 1 pF | 0.37 | uA |
| poweron | clamp_peak_ma during the edge | 25.5 | mA |
| poweron | b_peak_v | 0.23 | V |
| poweron | current_ua from 100 ns after the edge | 18.5 | uA |
| poweron | coupling_gain at 50 MHz | 0.431 | |

The coupling gain is 0.39 to 0.45 over the four corners, below the 0.60 to
0.70 first planned, because at 0.64 the latch missed the glitch at -40 C and
a 1 nF domain rang in the holding loop. doc/failures.rst gives the cases and
doc/design_review.rst the review record.

## 3 Use

`make` runs `signoff run` on every configuration under signoff/ and then
prints signoff/pending, the list of what is not met or not built yet. `make
test` runs the Python tests with pytest first. `.ci/run` installs the Python
packages and calls `make test`.

```
make          # sign-off, then signoff/pending
make test     # pytest, then the same sign-off
```

While designing, one bench runs at one corner with
`signoff sim signoff/abeclamp.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off command of this workplace, which
runs the benches at every corner and mismatch sample, holds each figure to the
specification and plants the faults under tests/faults/. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending. The project also needs ngspice and the SKY130 kit under
$PDK_ROOT, and Python 3 with numpy and pytest.

## 4 Files

| Path | Contents |
|---|---|
| circuits/ | the seven subcircuits |
| benches/ | ngspice testbenches and the poweron post script |
| measure/ | coupling-gain measurement (numpy) |
| tests/ | pytest tests, their inputs under tests/cases/, planted faults under tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | records of sizing attempts on unmet rows |
| doc/ | review record and design-failure notes |

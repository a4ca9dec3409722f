* ==============================================================================
* abeclamp_feedback.sp  Sense PMOS Mp, pull-down Mn, Rp and fast path
* ==============================================================================

.subckt abeclamp_feedback VDD A K B F VSS

* Mp, sense device
* Gate on A like the BigFET. 120 um carries the string current at barely
* 1 V of source-gate drive, which is all that a glitch couples in at -40 C.
* 24 fingers of 5 um, drains inside.
xmp  K  A  VDD VDD  sky130_fd_pr__pfet_01v8  w=120 l=0.25 nf=24
+    ad=17.4 as=18.85 pd=126.96 ps=137.54

* Mn, pull-down of A
* Integrating path of the holding loop, into Rn and node A. 10 um keeps
* the loop's low-frequency gain near 3, which a 10 nF domain needs. Wider
* makes the loop ring with the domain, narrower raises the holding voltage
* and the rail at 1 A. L of 0.18 um keeps its off current at 1.98 V, 85 C
* under 1 nA. Two fingers of 5 um, drain inside.
xmn  A  B  VSS VSS  sky130_fd_pr__nfet_01v8  w=10 l=0.18 nf=2
+    ad=1.45 as=2.9 pd=10.58 ps=21.16

* Rp, holds B at VSS
* About 47 kOhm, so the string carries about 20 uA at the holding point.
* The string's small-signal resistance then sets B's pole above the loop's
* crossover.
xrp  B  VSS VSS  sky130_fd_pr__res_high_po  w=0.35 l=47

* Fast path, Mi, Ri and Cf
* Mi inverts B into F and Cf couples F into node A, so the BigFET's gate
* follows the rail in proportion as well as through Mn's integration. The
* proportional share is what damps the holding loop against a domain of
* several nF. Mi is off in standby and at power-on, because B stays below
* its threshold, so F rests at VDD through Ri and draws nothing.
* Mc holds F about a threshold below VDD once the latch holds. Without it
* F fell to 0.1 V, Mi went into triode and the path lost its gain, so a
* latch fired well above the holding voltage dumped a 10 nF domain 0.3 V
* below it (11.7 % ripple at ss, -40 C with low passives, 7.4 % with Mc).
* Mc also raises the 10 nF phase margin from 52 to 55 deg at worst. It
* slows the release after a 0.2 ns edge at 85 C from 8 to 53 mV of rail
* error at 30 ns, and 8 um or more let the hot corners ring.
xmi  F  B  VSS VSS  sky130_fd_pr__nfet_01v8  w=16 l=0.18 nf=4
+    ad=2.32 as=3.48 pd=17.16 ps=25.74
xmc  F  F  VDD VDD  sky130_fd_pr__pfet_01v8  w=4 l=0.18 nf=1
+    ad=1.16 as=1.16 pd=8.58 ps=8.58
xri  VDD F  VSS  sky130_fd_pr__res_high_po  w=0.35 l=8
xcf  F   A       sky130_fd_pr__cap_mim_m3_2  w=70 l=70

.ends abeclamp_feedback

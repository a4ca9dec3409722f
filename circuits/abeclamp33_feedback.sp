* ==============================================================================
* abeclamp33_feedback.sp  3.3 V sense PMOS Mp, pull-down Mn, Rp and fast path
* ==============================================================================

.subckt abeclamp33_feedback VDD A K B VSS

* Mp, sense device
* Gate on A like the BigFET. 200 um carries the string current at about
* 1 V of source-gate drive. Twenty fingers of 10 um, drains inside.
xmp  K  A  VDD VDD  sky130_fd_pr__pfet_g5v0d10v5  w=200 l=0.5 nf=20
+    ad=62 as=64.9 pd=212.4 ps=232.98

* Mn, pull-down of A
* Integrating path of the holding loop, into Rn and node A. 20 um at the
* 0.5 um minimum length holds the loop's low-frequency gain at 11 to 14 dB.
* Twice as wide lowers the holding voltage by about 0.15 V but costs 15 to
* 20 deg of phase margin at 1 nF and 10 nF. Two fingers of 10 um, drain
* inside.
xmn  A  B  VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=20 l=0.5 nf=2
+    ad=6.2 as=9.1 pd=21.24 ps=41.82

* Rp, holds B at VSS
* About 150 kOhm, so the string carries about 7 uA at the holding point.
* The low current density takes about 0.17 V off the holding voltage at
* ff, 85 C against 47 kOhm, while the loop gain barely moves, because the
* string's own small-signal resistance rises with Rp.
xrp  B  VSS VSS  sky130_fd_pr__res_high_po  w=0.35 l=150

* Fast path, Mi, Ri and Cf
* Mi inverts B into F and Cf couples F into node A, the proportional share
* that damps the holding loop against a domain of 10 nF. Mi is off in
* standby and at power-on, so F rests at VDD through Ri and draws nothing.
* A wider Mi or a larger Cf leaves F settling for tens of ns after the latch
* fires, and the 1 pF rail drifts up through the holding window with it.
xmi  F  B  VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=20 l=0.5 nf=4
+    ad=6.2 as=7.65 pd=22.48 ps=33.06
xri  VDD F  VSS  sky130_fd_pr__res_high_po  w=0.35 l=8
xcf  F   A       sky130_fd_pr__cap_mim_m3_2  w=50 l=50

.ends abeclamp33_feedback

* ==============================================================================
* abeclamp_feedback.sp  Sense PMOS Mp, pull-down Mn and Rp
* ==============================================================================

.subckt abeclamp_feedback VDD A K B VSS

* Mp, sense device
* Gate on A like the BigFET. 120 um carries the string current at barely
* 1 V of source-gate drive, which is all that a glitch couples in at -40 C.
* 24 fingers of 5 um, drains inside.
xmp  K  A  VDD VDD  sky130_fd_pr__pfet_01v8  w=120 l=0.25 nf=24
+    ad=17.4 as=18.85 pd=126.96 ps=137.54

* Mn, pull-down of A
* 30 um pulls node A down in a few ns against Rn at about 0.6 V of gate
* drive, which is part of the holding voltage. Wider makes the holding loop
* ring with a 1 nF domain. L of 0.18 um keeps its off current at 1.98 V,
* 85 C under 1 nA. Six fingers of 5 um, drains inside.
xmn  A  B  VSS VSS  sky130_fd_pr__nfet_01v8  w=30 l=0.18 nf=6
+    ad=4.35 as=5.8 pd=31.74 ps=42.32

* Rp, holds B at VSS
* About 95 kOhm, so the string carries Vthn/Rp, under 10 uA, at the holding
* point. The low current keeps each diode near 0.7 V at 85 C and the holding
* voltage near 2.7 V at ff, 85 C.
xrp  B  VSS VSS  sky130_fd_pr__res_high_po  w=0.35 l=95

.ends abeclamp_feedback

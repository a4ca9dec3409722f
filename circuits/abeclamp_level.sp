* ==============================================================================
* abeclamp_level.sp  Level trigger, junction stack and pull-down of A
* ==============================================================================

.subckt abeclamp_level VDD A B VSS

* Junction stack
* Four 1 x 1 um NPNs as diodes, each in its own deep n-well. With the load
* below they start the latch at 3.99 V at ss, -40 C and 2.92 V at ff, 85 C,
* above the holding voltage at every corner, and draw about 30 nA at
* 1.98 V, ff, 85 C. A fifth junction would lift the cold level past 4.1 V,
* and larger devices would draw more in standby for each junction.
xq1  VDD VDD l1  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq2  l1  l1  l2  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq3  l2  l2  l3  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq4  l3  l3  G   VSS  sky130_fd_pr__npn_05v5_W1p00L1p00

* Load of the stack
* About 1 MOhm, twenty 50 um segments in series, so the stack runs at under
* a microampere when G reaches the pull-down's threshold. A shorter load
* needs more current for the same gate voltage and so lifts the level.
xrl1  G   r1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl2  r1  r2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl3  r2  r3  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl4  r3  r4  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl5  r4  r5  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl6  r5  r6  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl7  r6  r7  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl8  r7  r8  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl9  r8  r9  VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl10 r9  r10 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl11 r10 r11 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl12 r11 r12 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl13 r12 r13 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl14 r13 r14 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl15 r14 r15 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl16 r15 r16 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl17 r16 r17 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl18 r17 r18 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl19 r18 r19 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl20 r19 VSS VSS  sky130_fd_pr__res_high_po  w=0.35 l=50

* Pull-down of A
* Ml is a low-threshold device, because its gate voltage adds to the level
* at -40 C, where the level has the least room. Off in standby with G at
* VSS, and 32 um pulls A far enough to start the latch once G passes its
* threshold. Ms passes Ml's current from A while B sits at VSS and opens
* once the latch holds, when A has fallen to within a threshold of B. Near
* the holding rail at 85 C Ml already conducts, and without Ms it cost the
* holding loop 9 deg of phase margin at 10 nF and kept pulling A down while
* a latch fired at -40 C dumped a 10 nF domain (8 to 12 % ripple at the
* crossings with low passives). An nfet gated by F did not open once Mc
* holds F near VDD. 32 um each rather than 16 um take 0.05 V off the level
* at -40 C. Eight fingers of 4 um each, drains inside.
xms  M  B  A   VDD  sky130_fd_pr__pfet_01v8      w=32 l=0.18 nf=8
+    ad=4.64 as=5.8 pd=34.32 ps=42.9
xml  M  G  VSS VSS  sky130_fd_pr__nfet_01v8_lvt  w=32 l=0.18 nf=8
+    ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends abeclamp_level

* ==============================================================================
* abeclamp33_level.sp  3.3 V level trigger, junction stack and pull-down of A
* ==============================================================================

.subckt abeclamp33_level VDD A B VSS

* Junction stack
* Six 1 x 1 um NPNs as diodes, each in its own deep n-well and rated 5.5 V
* like the holding string. With the load below they start the latch at
* 4.60 V at ff, 85 C and 6.20 V at ss, -40 C on the schematic, inside the
* 4.0 V floor and the 6.6 V ceiling. A seventh junction would lift the cold
* level past 6.6 V, and a fifth would bring the hot level under 4.0 V.
xq1  VDD VDD l1  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq2  l1  l1  l2  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq3  l2  l2  l3  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq4  l3  l3  l4  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq5  l4  l4  l5  VSS  sky130_fd_pr__npn_05v5_W1p00L1p00
xq6  l5  l5  G   VSS  sky130_fd_pr__npn_05v5_W1p00L1p00

* Load of the stack
* About 2.7 MOhm, sixty 50 um segments in series. Against the first form's
* 0.9 MOhm it keeps G lower in standby at 3.6 V, ff, 85 C, where the stack
* already conducts; G's rise there opened Ml by its subthreshold slope.
* The sixty segment lines below were typed out by a loop, as
*   for k in 1..60: xrlk r(k-1) rk VSS, with r0 = G and r60 = VSS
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
xrl20 r19 r20 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl21 r20 r21 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl22 r21 r22 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl23 r22 r23 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl24 r23 r24 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl25 r24 r25 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl26 r25 r26 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl27 r26 r27 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl28 r27 r28 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl29 r28 r29 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl30 r29 r30 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl31 r30 r31 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl32 r31 r32 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl33 r32 r33 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl34 r33 r34 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl35 r34 r35 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl36 r35 r36 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl37 r36 r37 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl38 r37 r38 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl39 r38 r39 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl40 r39 r40 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl41 r40 r41 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl42 r41 r42 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl43 r42 r43 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl44 r43 r44 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl45 r44 r45 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl46 r45 r46 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl47 r46 r47 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl48 r47 r48 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl49 r48 r49 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl50 r49 r50 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl51 r50 r51 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl52 r51 r52 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl53 r52 r53 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl54 r53 r54 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl55 r54 r55 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl56 r55 r56 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl57 r56 r57 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl58 r57 r58 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl59 r58 r59 VSS  sky130_fd_pr__res_high_po  w=0.35 l=50
xrl60 r59 VSS VSS  sky130_fd_pr__res_high_po  w=0.35 l=50

* Pull-down of A
* Ms passes Ml's current from A while B sits at VSS and opens once the latch
* holds, as in the 1.8 V level path; thick oxide because its source is A.
* Ml is 1 um long: at 0.5 um its drain-induced leakage at 3.6 V, ff, 85 C,
* with G lifted by the stack, drew 781 nA in standby, and at 1 um 191 nA.
* 32 um each pull A far enough to start the latch once G passes Ml's
* threshold. Eight fingers of 4 um each, drains inside.
xms  M  B  A   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=32 l=0.5 nf=8
+    ad=4.64 as=5.8 pd=34.32 ps=42.9
xml  M  G  VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=32 l=1 nf=8
+    ad=4.64 as=5.8 pd=34.32 ps=42.9

* Reset of G
* Mr empties G while the latch holds (B high). The 2.7 MOhm load alone holds
* G up for tens of microseconds after a glitch, long enough for Ml to pull A
* down again once the latch lets go, so the latch fired again and held at
* 3.6 V, ff, 85 C (19.8 mA after the glitch). With Mr it releases to under
* 3.4 uA. 2 um by 1 um, two fingers of 1 um, is off in standby with B at
* VSS and adds little capacitance on G.
xmr  G  B  VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2 l=1 nf=2
+    ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends abeclamp33_level

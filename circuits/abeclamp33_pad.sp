* ==============================================================================
* abeclamp33_pad.sp  3.3 V sensor-input pad cell, dual diodes and secondary
* ==============================================================================

.subckt abeclamp33_pad PAD GATE VDD A VSS

* The diodes are the 1.8 V pad cell's, all rated 5.5 V, so they stand the
* 3.6 V supply in standby. Every kit diode is given rs_int=0, because the
* model's default series resistance of a few picoohm adds an internal node
* that stops ngspice with a timestep too small whenever a pad node swings
* through zero. Both down diodes are the native-threshold variant, whose
* sidewall charge step sits at 0.5 V, so a falling rail that pulls the pad
* and the gate below VSS does not stall the transient.

* Primary diodes
* Up diode, six 1 x 50 um stripes, 300 um2. At 1 A from PAD the pad sits
* about 1.5 V above the rail with the contacts, 6.1 to 7.5 V over the
* corners and crossings. The down diode then stands reverse-biased above
* its 5.5 V operating rating for the pulse, and below the model's 12.7 V
* breakdown.
* Down diode, eight 1 x 50 um stripes, 400 um2, about 1.15 V at typical at
* 1 A from VSS into the pad.
xdup   PAD  VDD  sky130_fd_pr__diode_pd2nw_05v5      area=300   perim=612     rs_int=0
xddn   VSS  PAD  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=400   perim=816     rs_int=0

* Secondary resistor
* About 22 kOhm at typical (61 squares), which holds the secondary up diode
* near 20 uA during a 1 A zap, a small load on a sensor input's bandwidth.
xrsec  PAD  GATE VSS  sky130_fd_pr__res_high_po  w=0.35 l=21.2

* Secondary up diode
* Eight 0.29 x 40 um stripes in one well, 645 um of perimeter, because the
* saturation current is almost all sidewall.
xsup   GATE VDD  sky130_fd_pr__diode_pd2nw_05v5      area=92.8  perim=644.64  rs_int=0

* Secondary down diode
* Native-Vt variant in one 4.5 x 4.5 um square, which clamps the gate only
* on a negative zap.
xsdn   VSS  GATE sky130_fd_pr__diode_pw2nd_05v5_nvt  area=20.25 perim=18      rs_int=0

* Active secondary
* Ties the gate to VDD while the clamp holds node A low, so the gate follows
* the falling rail at the end of a zap with no forward drop. It is off in
* standby, because A sits at VDD, and as a thick-oxide device at the 0.5 um
* minimum length it leaks about 2 pA at 3.6 V, ff, 85 C. Two fingers of
* 2 um with the drain inside keep its gate load on node A small. The gate
* peaks 0.24 to 0.33 V above the rail over the corners and crossings.
xsw    GATE A    VDD VDD  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=0.5 nf=2
+      ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends abeclamp33_pad

* ==============================================================================
* abeclamp33_pad.sp  3.3 V sensor-input pad cell, dual diodes and secondary
* ==============================================================================

.subckt abeclamp33_pad PAD GATE VDD A VSS

* Every kit diode is given rs_int=0. The model's default series resistance of
* a few picoohm adds an internal node that stops ngspice with a timestep too
* small whenever a pad node swings through zero.

* ngspice 45 puts a step in a diode's sidewall charge at half its sidewall
* built-in potential. That is 0.1 V forward for pw2nd_05v5, 0.37 V for
* pd2nw_05v5 and 0.5 V for pw2nd_05v5_nvt. A weakly driven node that comes
* back through the step stalls the transient with a timestep too small. A
* falling rail pulls the pad and the gate below VSS through the up diodes
* (on a 0.2 ns edge the pad to -0.22 V, and the gate to -0.9 V without the
* active secondary), so both down diodes are the native-threshold variant.

* Primary diodes
* Up diode, six 1 x 50 um stripes, 300 um2. At 1 A from PAD it drops about
* 1.0 V at typical and the rail clamp sets the rest. Six stripes rather
* than four bring the anode and cathode contacts to 0.54 Ohm at high
* resistance, which keeps the pad within 5.5 V at ss, -40 C.
* Down diode, eight 1 x 50 um stripes, 400 um2. At 1 A from VSS into the pad
* it drops 1.15 V at typical and 1.17 V at ss_cold, against 0.94 and 0.99 V
* for the 200 um2 pw2nd_05v5 it replaces, and the gate stays above -0.6 V.
* Half the area drops 28 mV more, because at 1 A the model is in high
* injection.
xdup   PAD  VDD  sky130_fd_pr__diode_pd2nw_05v5      area=300   perim=612     rs_int=0
xddn   VSS  PAD  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=400   perim=816     rs_int=0

* Secondary resistor
* About 22 kOhm at typical (61 squares), which holds the secondary up diode
* near 18 uA during a 1 A zap. A larger value raises the input's thermal
* noise and lowers its bandwidth into the gate load. It also gains little,
* because the gate peaks on the falling edge of the pulse (50 kOhm took 4 mV
* off at typical).
xrsec  PAD  GATE VSS  sky130_fd_pr__res_high_po  w=0.35 l=21.2

* Secondary up diode
* Eight 0.29 x 40 um stripes in one well, 645 um of perimeter. Its saturation
* current is almost all sidewall, so narrow stripes give the most current for
* their capacitance. That capacitance also pulls the gate about 0.5 V below
* VSS when the rail falls. Half as much again took only 15 mV off at typical
* and pulled the gate to -0.6 V.
xsup   GATE VDD  sky130_fd_pr__diode_pd2nw_05v5      area=92.8  perim=644.64  rs_int=0

* Secondary down diode
* Native-Vt variant in one 4.5 x 4.5 um square. Its sidewall step is at
* 0.5 V and the square keeps it small, so the gate comes back through it
* cleanly. It only clamps the gate on a negative zap, where it drops about
* 0.85 V at 20 uA.
xsdn   VSS  GATE sky130_fd_pr__diode_pw2nd_05v5_nvt  area=20.25 perim=18      rs_int=0

* Active secondary
* Ties the gate to VDD while the clamp holds node A low, so the gate follows
* the falling rail at the end of a zap with no forward drop. It is off in
* standby, because A sits at VDD, and at L of 0.25 um leaks under 10 pA at
* 1.98 V, 85 C. Two fingers of 2 um with the drain inside give it 1 um2 of
* gate, a small load on node A, whose recovery sets the glitch and power-on
* currents. At ss_cold the gate peaks 0.19 V above the rail, against 0.27 V at
* half the width and 0.13 V at 2.5 times.
xsw    GATE A    VDD VDD  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=0.5 nf=2
+      ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends abeclamp33_pad

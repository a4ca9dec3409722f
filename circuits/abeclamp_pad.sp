* ==============================================================================
* abeclamp_pad.sp  Sensor-input pad cell, dual diodes and secondary
* ==============================================================================

.subckt abeclamp_pad PAD GATE VDD VSS

* Primary diodes
* Four 1 x 50 um stripes each, 200 um2, so 1 A from PAD to VDD drops about
* 1.1 V and the rail clamp takes the rest.
xdup   PAD  VDD  sky130_fd_pr__diode_pd2nw_05v5  area=200 perim=408 rs_int=0
xddn   VSS  PAD  sky130_fd_pr__diode_pw2nd_05v5  area=200 perim=408 rs_int=0

* Secondary resistor
* 20 kOhm limits the secondary diode to tens of uA during a zap, where it
* holds the gate within about 0.7 V of the rail.
xrsec  PAD  GATE VSS  sky130_fd_pr__res_high_po  w=0.35 l=21.2

* Secondary diodes
* Long and thin, 0.5 x 40 um, for more perimeter current at a low drop.
xsup   GATE VDD  sky130_fd_pr__diode_pd2nw_05v5  area=20 perim=81 rs_int=0
xsdn   VSS  GATE sky130_fd_pr__diode_pw2nd_05v5  area=20 perim=81 rs_int=0

.ends abeclamp_pad

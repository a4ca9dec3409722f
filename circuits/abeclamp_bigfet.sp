* ==============================================================================
* abeclamp_bigfet.sp  PMOS BigFET, ten rows of 500 um
* ==============================================================================

.subckt abeclamp_bigfet VDD NW A VSS

* Finger rows
* 5000 um at L = 0.25 um sinks 1 A at VSG = VSD = 3.0 V at ss, 85 C and
* leaks about 0.5 pA/um at ff, 85 C. Each row is 100 fingers of 5 um with
* drains inside, so 50 drain strips and 49 source strips of 0.62 um, each with
* two licon columns, and two outer source strips of 0.455 um with one.
* Perimeters include the gate edges, because the kit's models subtract
* them (permod = 1).
xrow0  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow1  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow2  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow3  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow4  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow5  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow6  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow7  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow8  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58
xrow9  VSS A VDD NW  sky130_fd_pr__pfet_01v8  w=500 l=0.25 nf=100
+      ad=155 as=156.45 pd=562 ps=572.58

.ends abeclamp_bigfet

* ==============================================================================
* abeclamp33_bigfet.sp  3.3 V PMOS BigFET, ten rows of 500 um
* ==============================================================================

.subckt abeclamp33_bigfet VDD NW A VSS

* Finger rows
* 5000 um at L = 0.5 um sinks 1 A at about 4.2 V of source-gate and
* source-drain voltage at ss, 85 C (0.20 mA/um at 4 V) and leaks about
* 0.6 pA/um at 3.6 V, ff, 85 C. Each row is 100 fingers of 5 um with drains
* inside, so 50 drain strips and 49 source strips of 0.96 um, each with three
* licon columns, and two outer source strips of 0.625 um with one, as drawn.
* Perimeters include the gate edges, because the kit's models subtract them
* (permod = 1).
xrow0  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow1  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow2  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow3  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow4  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow5  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow6  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow7  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow8  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58
xrow9  VSS A VDD NW  sky130_fd_pr__pfet_g5v0d10v5  w=500 l=0.5 nf=100
+      ad=240 as=241.45 pd=596 ps=606.58

.ends abeclamp33_bigfet

* ==============================================================================
* abeclamp33_diodes.sp  Five-stage diode string setting the holding voltage
* ==============================================================================

.subckt abeclamp33_diodes K B VSS

* Isolated NPNs as diodes
* Base and collector form the anode, the emitter the cathode, each device in
* its own deep n-well. Five stages hold the rail about 0.5 V above the
* 3.85 V floor at ff, 85 C, where four give about 3.74 V. One 1 x 2 um
* device a stage, so that a stage left out moves the holding voltage by a
* whole junction.
xq1  K   K   n1  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq2  n1  n1  n2  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq3  n2  n2  n3  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq4  n3  n3  n4  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq5  n4  n4  B   VSS  sky130_fd_pr__npn_05v5_W1p00L2p00

.ends abeclamp33_diodes

* ==============================================================================
* abeclamp_diodes.sp  Three-diode string setting the holding voltage
* ==============================================================================

.subckt abeclamp_diodes K B VSS

* Isolated NPNs as diodes
* Base and collector form the anode, the emitter the cathode. Each sits in
* its own deep n-well, so no stage leaks into the substrate the way a
* p+/n-well diode's vertical PNP would. The 1 x 2 um emitter has twice the
* saturation current of the 1 x 1 um one, so about 20 mV less drop at 85 C.
xq1  K   K   n1  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq2  n1  n1  n2  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq3  n2  n2  B   VSS  sky130_fd_pr__npn_05v5_W1p00L2p00

.ends abeclamp_diodes

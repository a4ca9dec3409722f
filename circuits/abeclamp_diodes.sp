* ==============================================================================
* abeclamp_diodes.sp  Three-stage diode string setting the holding voltage
* ==============================================================================

.subckt abeclamp_diodes K B VSS

* Isolated NPNs as diodes
* Base and collector form the anode, the emitter the cathode. Each sits in
* its own deep n-well, so no stage leaks into the substrate the way a
* p+/n-well diode's vertical PNP would. Two 1 x 2 um devices a stage halve
* the current density, so about 20 mV less drop a stage at 85 C, which pays
* for the higher gate voltage of the narrower Mn.
xq1a  K   K   n1  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq1b  K   K   n1  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq2a  n1  n1  n2  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq2b  n1  n1  n2  VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq3a  n2  n2  B   VSS  sky130_fd_pr__npn_05v5_W1p00L2p00
xq3b  n2  n2  B   VSS  sky130_fd_pr__npn_05v5_W1p00L2p00

.ends abeclamp_diodes

* ==============================================================================
* abeclamp33_detector.sp  3.3 V coupling, feedback, diode string and level path
* ==============================================================================

* Children
.include abeclamp33_coupling.sp
.include abeclamp33_feedback.sp
.include abeclamp33_diodes.sp
.include abeclamp33_level.sp

.subckt abeclamp33_detector VDD A VSS

xcoupling  VDD A VSS        abeclamp33_coupling
xfeedback  VDD A K B VSS    abeclamp33_feedback
xdiodes    K   B VSS        abeclamp33_diodes
xlevel     VDD A B VSS      abeclamp33_level

.ends abeclamp33_detector

* ==============================================================================
* abeclamp33_detector.sp  3.3 V coupling, feedback and diode string
* ==============================================================================

* Children
.include abeclamp33_coupling.sp
.include abeclamp33_feedback.sp
.include abeclamp33_diodes.sp

.subckt abeclamp33_detector VDD A VSS

xcoupling  VDD A VSS        abeclamp33_coupling
xfeedback  VDD A K B VSS    abeclamp33_feedback
xdiodes    K   B VSS        abeclamp33_diodes

.ends abeclamp33_detector

* ==============================================================================
* abeclamp_detector.sp  Coupling, feedback and diode string
* ==============================================================================

* Children
.include abeclamp_coupling.sp
.include abeclamp_feedback.sp
.include abeclamp_diodes.sp
.include abeclamp_level.sp

.subckt abeclamp_detector VDD A VSS

xcoupling  VDD A VSS        abeclamp_coupling
xfeedback  VDD A K B F VSS  abeclamp_feedback
xdiodes    K   B VSS        abeclamp_diodes
xlevel     VDD A B VSS      abeclamp_level

.ends abeclamp_detector

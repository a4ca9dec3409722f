* ==============================================================================
* abeclamp.sp  Rail clamp macro, detector, BigFET and pad cell
* ==============================================================================

.subckt abeclamp VDD VSS PAD GATE

xdetector  VDD A VSS               abeclamp_detector
xbigfet    SRC VDD A DRN           abeclamp_bigfet
xpad       PAD GATE VDD A VSS      abeclamp_pad

* BigFET contacts and straps
* Contact, via and strap resistance of each side at the kit's high figures,
* as printed by layout/abeclamp_bigfet.tcl (0.0695 and 0.0639 Ohm at typical).
rstrap_vdd  VDD SRC  0.0979
rstrap_vss  DRN VSS  0.0912

.ends abeclamp

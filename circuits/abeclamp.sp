* ==============================================================================
* abeclamp.sp  Rail clamp macro, detector, BigFET and pad cell
* ==============================================================================

* BigFET contacts and straps
* Contact, via and strap resistance of each side at the kit's high figures,
* as printed by layout/abeclamp_bigfet.tcl (0.0695 and 0.0639 Ohm at typical).
* Global, because the loop-gain testbench rebuilds this level around its probe.
.param strap_vdd_ohm = 0.0979
.param strap_vss_ohm = 0.0912

.subckt abeclamp VDD VSS PAD GATE

xdetector  VDD A VSS               abeclamp_detector
xbigfet    SRC VDD A DRN           abeclamp_bigfet
xpad       PAD GATE VDD A VSS      abeclamp_pad

* BigFET contacts and straps
rstrap_vdd  VDD SRC  {strap_vdd_ohm}
rstrap_vss  DRN VSS  {strap_vss_ohm}

.ends abeclamp

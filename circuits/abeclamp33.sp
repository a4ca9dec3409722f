* ==============================================================================
* abeclamp33.sp  3.3 V rail clamp macro, detector, BigFET and pad cell
* ==============================================================================

* BigFET contacts and straps
* The drawn array's contact, via and strap resistance at the kit's high
* figures, as layout/abeclamp33_bigfet.tcl prints them. Global, because the
* loop-gain testbench rebuilds this level around its probe.
.param strap33_vdd_ohm = 0.0817
.param strap33_vss_ohm = 0.0753

.subckt abeclamp33 VDD VSS PAD GATE

xdetector  VDD A VSS               abeclamp33_detector
xbigfet    SRC VDD A DRN           abeclamp33_bigfet
xpad       PADC GATE VDD A VSS     abeclamp33_pad

* BigFET contacts and straps
rstrap_vdd  VDD SRC  {strap33_vdd_ohm}
rstrap_vss  DRN VSS  {strap33_vss_ohm}

* Pad diode contacts
* The up diode's anode and cathode contacts at the kit's high figures, as
* layout/abeclamp33_pad.tcl prints them.
rpad        PAD PADC 0.542

.ends abeclamp33

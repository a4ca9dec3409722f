* ==============================================================================
* abeclamp33.sp  3.3 V rail clamp macro, detector, BigFET and pad cell
* ==============================================================================

* BigFET contacts and straps
* Estimated wire loads until the array is drawn: the drawn 1.8 V array's
* figures at the kit's high values (0.0979 and 0.0912 Ohm), raised by a
* tenth for the longer fingers of the L = 0.5 um device. Global, because the
* loop-gain testbench rebuilds this level around its probe.
.param strap33_vdd_ohm = 0.108
.param strap33_vss_ohm = 0.100

.subckt abeclamp33 VDD VSS PAD GATE

xdetector  VDD A VSS               abeclamp33_detector
xbigfet    SRC VDD A DRN           abeclamp33_bigfet
xpad       PADC GATE VDD A VSS     abeclamp33_pad

* BigFET contacts and straps
rstrap_vdd  VDD SRC  {strap33_vdd_ohm}
rstrap_vss  DRN VSS  {strap33_vss_ohm}

* Pad diode contacts
* Estimated from the drawn 1.8 V pad cell, whose diodes are the same: its
* up diode's anode and cathode contacts at the kit's high figures.
rpad        PAD PADC 0.542

.ends abeclamp33

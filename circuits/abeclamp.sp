* ==============================================================================
* abeclamp.sp  Rail clamp macro, detector, BigFET and pad cell
* ==============================================================================

.subckt abeclamp VDD VSS PAD GATE

xdetector  VDD A VSS               abeclamp_detector
xbigfet    SRC VDD A DRN           abeclamp_bigfet
xpad       PADC GATE VDD A VSS     abeclamp_pad

* BigFET contacts and straps
* Contact, via and strap resistance of each side at the kit's high figures,
* as printed by layout/abeclamp_bigfet.tcl (0.108 and 0.105 Ohm at typical).
rstrap_vdd  VDD SRC  0.156
rstrap_vss  DRN VSS  0.152

* Pad diode contacts
* Contact and via resistance of the up diode's anode and cathode in series at
* the kit's high figures, as printed by layout/abeclamp_pad.tcl (0.527 Ohm at
* typical). It is carried on PAD so that a zap from PAD to VDD sees it while
* Msw and the secondary diodes keep the true rail. The down diode's own 0.473
* Ohm (0.312 Ohm at typical) is less, so a zap from VSS into PAD is
* overstated.
rpad        PAD PADC 0.814

.ends abeclamp

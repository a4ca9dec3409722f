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
xpad       PADC GATE VDD A VSS     abeclamp_pad

* BigFET contacts and straps
rstrap_vdd  VDD SRC  {strap_vdd_ohm}
rstrap_vss  DRN VSS  {strap_vss_ohm}

* Pad diode contacts
* Contact and via resistance of the up diode's anode and cathode in series at
* the kit's high figures, as printed by layout/abeclamp_pad.tcl (0.351 Ohm at
* typical). It is carried on PAD so that a zap from PAD to VDD sees it while
* Msw and the secondary diodes keep the true rail. The down diode's own 0.473
* Ohm (0.312 Ohm at typical) is less, so a zap from VSS into PAD is
* overstated.
rpad        PAD PADC 0.542

.ends abeclamp

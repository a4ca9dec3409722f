* ==============================================================================
* abeclamp.sp  Rail clamp macro, detector, BigFET and pad cell
* ==============================================================================

.subckt abeclamp VDD VSS PAD GATE

xdetector  VDD A VSS               abeclamp_detector
xbigfet    SRC VDD A DRN           abeclamp_bigfet
xpad       PAD GATE VDD A VSS      abeclamp_pad

* BigFET contacts and straps
* Estimated wire loads, 0.075 Ohm a side: about 10,000 licons at 600 Ohm in
* parallel plus the metal 3 straps over the rows.
rstrap_vdd  VDD SRC  0.075
rstrap_vss  DRN VSS  0.075

.ends abeclamp

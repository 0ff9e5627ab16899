* IF load resistors and LO shunt
.subckt tomix_load VDD VSS IFXP IFXN

* 350 ohm, 1 mA each
xr1 VDD IFXP VSS rppd w=2u l=2.45u b=0
xr2 VDD IFXN VSS rppd w=2u l=2.45u b=0

* IF shunt
* 0.4 pF across the pair is 0.8 pF per side, a pole near 570 MHz that costs 0.1 dB at IF.
xc1 IFXP IFXN cap_cmim w=16.3u l=16.3u
.ends tomix_load

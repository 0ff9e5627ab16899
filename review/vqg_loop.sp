tomix quad-gate rail loop gain at the LO crossing
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../benches/enabled.inc

.param vdd=1.2

* The loop is opened by vbreak, which the review build inserts at the gate of xm5 in a copy of
* tomix_term. The gate draws no current, so a voltage injection there reads the loop gain.
.control
set num_threads=1
op
ac dec 40 1e4 2e10
let loop = -v(xdut.xterm.fa)/v(xdut.xterm.fag)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac dc_gain_db find loop_db at=1e4

* Where the rail rests on the supply the loop has no gain and never crosses 0 dB.
if dc_gain_db > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_deg find loop_deg when loop_db=0 fall=1
  let crossover_mhz = crossover/1e6
  let phase_margin_deg = 180 + crossover_deg
  echo "crossover_mhz = $&crossover_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no crossover, the rail rests on the supply"
end
.endc
.end

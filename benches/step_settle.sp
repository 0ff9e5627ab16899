tomix settling after each GAIN edge while converting
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param prf_dbm=-30

* SUPPLY AND ENABLE
* EN is held high, so the run starts from the enabled operating point.
vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1

.include drive.inc

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1

* GAIN EDGES
* The GAIN drive becomes a waveform here, whatever low_gain says. GAIN falls near 20 ns into
* the low-gain step and rises near 92 ns back to the main step, through the kit inverter with
* 100 ps edges. Each phase holds seven 10 ns windows, a settle of up to 50 ns and two settled
* windows after it.
let supply = @vsup[dc]
alter @vgainb[pwl] = [ 0 0 20n 0 20.1n $&supply 92n $&supply 92.1n 0 ]
tran 10p 165n 0 4p
linearize v(gain) v(ifp) v(ifn) v(vdd)
let vgain = v(gain)
let vif = v(ifp) - v(ifn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata step_settle.data vgain vif vdd
.endc
.end

tomix wake-up from enable
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param prf_dbm=-30

* SUPPLY AND ENABLE
* EN rises near 20 ns through the kit inverter
vsup vdd 0 {vdd}
venb enb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xinv en enb vdd 0 sg13g2_inv_1

.include drive.inc

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1
* 23 windows of 10 ns follow EN, so a wake-up of up to 220 ns still has a settled final window.
tran 10p 250n 0 4p
linearize v(en) v(ifp) v(ifn) v(vdd)
let ven = v(en)
let vif = v(ifp) - v(ifn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata wake_up.data ven vif vdd
.endc
.end

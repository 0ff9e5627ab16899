tomix conversion gain, active power and LO feedthrough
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
* The post window is 50 to 70 ns, two IF periods after three time constants of the IF coupling
* into the followers (16 ns). The wake-up bench covers the enable itself.
tran 2p 70n 40n 4p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) vsup#branch
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let vdd = v(vdd)
let isup = vsup#branch
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata conversion.data vrf vif vdd isup
.endc
.end

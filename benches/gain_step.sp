tomix conversion gain in the main and the low-gain step
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param prf_dbm=-30

* SUPPLY AND ENABLE
* EN is held high, so each run starts from the enabled operating point.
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

* MAIN STEP
* The GAIN drive is set here whatever low_gain says. Window as in the conversion bench.
alter vgainb dc = 0
tran 2p 70n 40n 4p
linearize v(rfp) v(rfn) v(ifp) v(ifn)
let vrf_main = v(rfp) - v(rfn)
let vif_main = v(ifp) - v(ifn)
set main = $curplot

* LOW-GAIN STEP
* A second transient from its own operating point, with GAIN low
let gain_drive = @vsup[dc]
alter vgainb dc = $&gain_drive
tran 2p 70n 40n 4p
linearize v(rfp) v(rfn) v(ifp) v(ifn)
let vrf_low = v(rfp) - v(rfn)
let vif_low = v(ifp) - v(ifn)
let vrf_main = {$main}.vrf_main
let vif_main = {$main}.vif_main

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata gain_step.data vrf_main vif_main vrf_low vif_low
.endc
.end

tomix recovery of the conversion gain after a 0 dBm RF burst
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2

* SUPPLY AND ENABLE
* EN is held high, so the run starts from the enabled operating point.
vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1

* RF BURST FROM 50 OHM PER SIDE
* 0 dBm of available power for 100 ns, then -30 dBm. The level steps at a zero of the carrier.
.func vside(p) {sqrt(800*1e-3*pwr(10, p/10))/2}
venv env 0 pwl(0 {vside(0)} 100n {vside(0)} 100.1n {vside(-30)})
brfp rfsp 0 v = v(env)*sin(2*pi*2.4g*time)
brfn rfsn 0 v = -v(env)*sin(2*pi*2.4g*time)
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

.include ../benches/lo_load.inc

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1
* 22 windows of 10 ns follow the burst, so a recovery of up to 200 ns has two settled windows after it.
tran 4p 322n 80n 4p
linearize v(env) v(rfp) v(rfn) v(ifp) v(ifn)
let venv = v(env)
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata overload.data venv vrf vif
.endc
.end

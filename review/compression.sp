tomix conversion gain against input power, stepped from -20 to -4 dBm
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

* RF FROM 50 OHM PER SIDE IN STEPS
* -20, -14, -12, -10, -9, -8, -7, -6, -5 and -4 dBm of available power. The first step lasts 30 ns
* and the others 15 ns, each switched at a zero of the carrier.
.func vside(p) {sqrt(800*1e-3*pwr(10, p/10))/2}
venv env 0 pwl(0 {vside(-20)} 30n {vside(-20)} 30.1n {vside(-14)} 45n {vside(-14)} 45.1n {vside(-12)}
+ 60n {vside(-12)} 60.1n {vside(-10)} 75n {vside(-10)} 75.1n {vside(-9)} 90n {vside(-9)} 90.1n {vside(-8)}
+ 105n {vside(-8)} 105.1n {vside(-7)} 120n {vside(-7)} 120.1n {vside(-6)} 135n {vside(-6)} 135.1n {vside(-5)}
+ 150n {vside(-5)} 150.1n {vside(-4)})
brfp rfsp 0 v = v(env)*sin(2*pi*2.4g*time)
brfn rfsn 0 v = -v(env)*sin(2*pi*2.4g*time)
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

.include ../benches/lo_load.inc

.control
set num_threads=1
tran 4p 165n 20n 4p
linearize v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn)
let vsrc = v(rfsp) - v(rfsn)
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata compression.data vsrc vrf vif
.endc
.end

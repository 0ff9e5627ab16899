tomix conversion gain against input power, stepped from -20 to -4 dBm, or to +2 dBm in the low-gain step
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
* and the others 15 ns, each switched at a zero of the carrier. In the low-gain step every step
* after the first lies 6 dB higher, up to +2 dBm, and the first stays the small-signal reference.
.func vside(p) {sqrt(800*1e-3*pwr(10, p/10))/2}
.func vstep(p) {vside(p + 6*low_gain)}
venv env 0 pwl(0 {vside(-20)} 30n {vside(-20)} 30.1n {vstep(-14)} 45n {vstep(-14)} 45.1n {vstep(-12)}
+ 60n {vstep(-12)} 60.1n {vstep(-10)} 75n {vstep(-10)} 75.1n {vstep(-9)} 90n {vstep(-9)} 90.1n {vstep(-8)}
+ 105n {vstep(-8)} 105.1n {vstep(-7)} 120n {vstep(-7)} 120.1n {vstep(-6)} 135n {vstep(-6)} 135.1n {vstep(-5)}
+ 150n {vstep(-5)} 150.1n {vstep(-4)})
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

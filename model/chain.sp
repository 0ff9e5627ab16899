tomix model: whole-chain conversion at -30 dBm, the transistors against which the model's gain is held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/core.inc

* GAIN STEP
* The bench runs this deck in each step. This line follows core.inc, and ngspice keeps the last value.
.param low_gain=$LOW_GAIN

* LO AT 0 DBM FROM 50 OHM PER SIDE
.param vlo={sqrt(800*1e-3)/2}
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* RF FROM 50 OHM PER SIDE
.param vrf={sqrt(800*1e-3*1e-3)/2}
vrfp rfsp 0 sin(0 {vrf} 2.4g)
vrfn rfsn 0 sin(0 {-vrf} 2.4g)
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

op
let sink_ua = 1e6*(i(vdp) + i(vdn))/2
echo "sink_ua = $&sink_ua"

tran 4p 40n 20n 4p
linearize v(rfp) v(rfn) v(ifp) v(ifn) i(vdp) i(vdn) i(vip) i(vin)
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let irf = i(vdp) - i(vdn)
let iif = i(vip) - i(vin)
wrdata $RUN.data vrf vif irf iif
.endc
.end

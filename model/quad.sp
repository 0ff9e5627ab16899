tomix model: quad commutation and LO feedthrough with the LO buffer's swing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/core.inc

* LO AT 0 DBM FROM 50 OHM PER SIDE
.param vlo={sqrt(800*1e-3)/2}
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* RF CURRENT INTO THE COMMON SOURCES
* Amplitude per side in steps of 5, 40, 75 and 110 % of the sink current, 15 ns each and measured
* over its last 10 ns, which hold whole numbers of RF, LO and IF periods. The first step also
* settles the LO. The last repeats the first with a 20 uA dc imbalance between DP and DN. The
* sink current reaches the sources through vsink, set after the operating point. The pair's drain
* capacitance takes about 13 % of the injected current, so the quad's current stays positive at
* the top step, which covers the transconductor's output up to its 1 dB point.
vsink sink 0 dc 1m
venv env 0 pwl(0 0.05 30n 0.05 30.1n 0.4 45n 0.4 45.1n 0.75 60n 0.75 60.1n 1.1 75n 1.1 75.1n 0.05)
virf irf 0 pwl(0 0 75n 0 75.1n 20u)
birfp dpg 0 i = v(env)*v(sink)*sin(2*pi*2.4g*time) + v(irf)/2
birfn dng 0 i = -v(env)*v(sink)*sin(2*pi*2.4g*time) - v(irf)/2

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
let sink_a = 1e-6*sink_ua
alter vsink dc = $&sink_a

tran 4p 90n 20n 4p
linearize i(vdp) i(vdn) i(vip) i(vin) v(ifp) v(ifn) v(lqp) v(lqn)
let irf = i(vdp) - i(vdn)
let iif = i(vip) - i(vin)
let vif = v(ifp) - v(ifn)
let vlo = v(lqp) - v(lqn)
wrdata quad.data irf iif vif vlo
.endc
.end

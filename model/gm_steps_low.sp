tomix model: transconductor in the low-gain step, compression at 2.4 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/core.inc

* LOW-GAIN STEP
.param low_gain=1

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* RF FROM 50 OHM PER SIDE IN STEPS
* Pin amplitudes of 5, 40, 60, 75, 85, 95, 105, 115, 125 and 140 % of 2I/G, at which a linear
* transconductor would deliver twice the sink current, so the steps follow the class-A clip at
* every corner. The source nodes' capacitance bypasses Rdeg_low at 2.4 GHz, which moves the clip
* far from where the dc sweep puts it, so vfull is set from the sink current and G of a 2.4 GHz ac
* run. Each step lasts 3.75 ns and is measured over its last 2.5 ns, both whole RF periods, and
* starts at a zero of the carrier.
vfull full 0 dc 0.3
venv env 0 pwl(0 0.05 3.75n 0.05 3.8n 0.4 7.5n 0.4 7.55n 0.6 11.25n 0.6 11.3n 0.75 15n 0.75
+ 15.05n 0.85 18.75n 0.85 18.8n 0.95 22.5n 0.95 22.55n 1.05 26.25n 1.05 26.3n 1.15 30n 1.15
+ 30.05n 1.25 33.75n 1.25 33.8n 1.4 37.5n 1.4)
brfp rfsb 0 v = v(env)*v(full)*sin(2*pi*2.4g*time)
brfn rfsnb 0 v = -v(env)*v(full)*sin(2*pi*2.4g*time)
vacp rfsp rfsb dc 0 ac 0.5
vacn rfsn rfsnb dc 0 ac 0.5 180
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

* Per side, the source amplitude that puts 2I/G on the pins
ac lin 1 2.4g 2.4g
let h_in = mag(v(rfp) - v(rfn))
let g_rf = mag(i(vdp) - i(vdn))/h_in
let full = 1e-6*op1.sink_ua/(g_rf*h_in)
alter vfull dc = $&full

tran 5p 37.5n 0 10p
linearize v(rfsp) v(rfsn) v(rfp) v(rfn) i(vdp) i(vdn)
let vsrc = v(rfsp) - v(rfsn)
let vrf = v(rfp) - v(rfn)
let idiff = i(vdp) - i(vdn)
wrdata gm_steps_low.data vsrc vrf idiff
.endc
.end

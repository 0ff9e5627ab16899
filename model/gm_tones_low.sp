tomix model: transconductor in the low-gain step, two tones at 2.40 and 2.44 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/core.inc

* LOW-GAIN STEP
.param low_gain=1

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* TWO TONES FROM 50 OHM PER SIDE
* -18 dBm each, the level of the low step's two-tone row. 40 MHz apart rather than 20, so 25 ns
* hold whole periods of both tones and of their third-order products.
.param ptone_dbm=-18
.param vtone={sqrt(800*1e-3*pwr(10, ptone_dbm/10))/2}
vrfp1 rfsp 0 sin(0 {vtone} 2.40g)
vrfp2 rfsp2 rfsp sin(0 {vtone} 2.44g)
vrfn1 rfsn 0 sin(0 {-vtone} 2.40g)
vrfn2 rfsn2 rfsn sin(0 {-vtone} 2.44g)
rrfp rfsp2 rfcp 50
rrfn rfsn2 rfcn 50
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

tran 5p 30n 5n 10p
linearize v(rfp) v(rfn) i(vdp) i(vdn)
let vrf = v(rfp) - v(rfn)
let idiff = i(vdp) - i(vdn)
wrdata gm_tones_low.data vrf idiff
.endc
.end

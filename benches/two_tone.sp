tomix two-tone intermodulation at 2.40 and 2.42 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param ptone_dbm=-24
.param vtone={sqrt(800*1e-3*pwr(10, ptone_dbm/10))/2}

* SUPPLY AND ENABLE
* EN is held high, so the run starts from the enabled operating point.
vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1

* TWO TONES FROM 50 OHM PER SIDE
vrfp1 rfsp 0 sin(0 {vtone} 2.40g)
vrfp2 rfsp2 rfsp sin(0 {vtone} 2.42g)
vrfn1 rfsn 0 sin(0 {-vtone} 2.40g)
vrfn2 rfsn2 rfsn sin(0 {-vtone} 2.42g)
rrfp rfsp2 rfcp 50
rrfn rfsn2 rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

.include lo_load.inc

* TONE POWER FOR THE POST
* The post takes the power of each tone from this node and checks it against the sources.
vpower ptone 0 {ptone_dbm}

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1
* Loose tolerances print numerical error as intermodulation.
option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
tran 2p 160n 108n 2p
linearize v(ptone) v(rfsp2) v(rfsn2) v(ifp) v(ifn)
let ptone_dbm = v(ptone)
let vsrc = v(rfsp2) - v(rfsn2)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata two_tone.data ptone_dbm vsrc vif
.endc
.end

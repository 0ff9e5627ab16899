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

.control
set num_threads=1
* Loose tolerances print numerical error as intermodulation.
option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
tran 2p 160n 108n 2p
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata two_tone.data vif
.endc
.end

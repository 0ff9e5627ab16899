tomix conversion gain, active power and LO feedthrough
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param prf_dbm=-30
.param vrf={sqrt(800*1e-3*pwr(10, prf_dbm/10))/2}
.param vlo={sqrt(800*1e-3)/2}

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
venb enb 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xinv en enb vdd 0 sg13g2_inv_1

* RF FROM 50 OHM PER SIDE
* 10 pF per side stands for the LNA coupling capacitor
vrfp rfsp 0 sin(0 {vrf} 2.4g)
vrfn rfsn 0 sin(0 {-vrf} 2.4g)
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

* LO AT 0 DBM FROM 50 OHM PER SIDE
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 0.5p

xdut vdd 0 en rfp rfn lop lon ifp ifn tomix

.control
set num_threads=1
tran 2p 300n 240n 4p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) vsup#branch
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
let vdd = v(vdd)
let isup = vsup#branch
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata conversion.data vrf vif vdd isup
.endc
.end

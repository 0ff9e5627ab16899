* RF FROM 50 OHM PER SIDE
* 10 pF per side stands for the LNA coupling capacitor
.param vrf={sqrt(800*1e-3*pwr(10, prf_dbm/10))/2}
vrfp rfsp 0 sin(0 {vrf} 2.4g)
vrfn rfsn 0 sin(0 {-vrf} 2.4g)
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

.include lo_load.inc

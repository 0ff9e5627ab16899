tomix_quad current conversion from 2.4 GHz at DP and DN to 100 MHz at its drains
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param irf=50u

.include block.inc

* RF PINS AT THE CENTRE TAP
rrfp rfp 0 1g
rrfn rfn 0 1g

* LO AT 0 DBM FROM 50 OHM PER SIDE
.param vlo={sqrt(800*1e-3)/2}
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* RF CURRENT INTO THE COMMON SOURCES
* The sinks carry the dc. The pair's drains are high-impedance, so the injected current flows
* into the quad.
xgm 0 rfp rfn dpj dnj ib_gm pd gs tomix_gm
irfp dpj 0 sin(0 {irf} 2.4g)
irfn dnj 0 sin(0 {-irf} 2.4g)
vdp dpj dp 0
vdn dnj dn 0
xquad dp dn lqp lqn ifqp ifqn 0 tomix_quad
vip ifxp ifqp 0
vin ifxn ifqn 0
xload vdd 0 ifxp ifxn tomix_load

.control
set num_threads=1
tran 2p 80n 20n 2p
linearize i(vdp) i(vdn) i(vip) i(vin)
let irf = i(vdp) - i(vdn)
let iif = i(vip) - i(vin)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata quad_conv.data irf iif
.endc
.end

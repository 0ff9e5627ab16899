tomix_gm differential transconductance at 2.4 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2

.include block.inc

* RF FROM 50 OHM PER SIDE, AC ONLY
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* CORE WITH AMMETERS BETWEEN THE BLOCKS
xgm 0 rfp rfn dpg dng ib_gm pd gs tomix_gm
vdp dpg dp 0
vdn dng dn 0
xquad dp dn lqp lqn ifxp ifxn 0 tomix_quad
xload vdd 0 ifxp ifxn tomix_load

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let g = mag(i(vdp) - i(vdn))/mag(v(rfp) - v(rfn))
let g_ms = 1e3*g
echo "g_ms = $&g_ms"
.endc
.end

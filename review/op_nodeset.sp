tomix enabled operating point from the zero-current state
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../benches/enabled.inc

.param vdd=1.2

* ZERO-CURRENT STATE OF THE REFERENCE
.nodeset v(xdut.xbias.na)=0 v(xdut.xbias.ny)=0 v(xdut.xbias.nx)=0 v(xdut.xbias.ns)=0
.nodeset v(xdut.xbias.nc)=0 v(xdut.xbias.nd2)=0 v(xdut.xbias.nd3)=0 v(xdut.xbias.rtop)=0
.nodeset v(xdut.ib_gm)=0 v(xdut.ib_lo)=0 v(xdut.ib_sf)=0
.nodeset v(xdut.xbias.pb)={vdd} v(xdut.xbias.ps)={vdd}

.control
set num_threads=1
op
let sink_nodeset_ua = 1e6*@n.xdut.xgm.xm7.nsg13_lv_nmos[ids]
print sink_nodeset_ua
.endc
.end

tomix enabled operating point, plain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../benches/enabled.inc

.param vdd=1.2

.control
set num_threads=1
op
let sink_plain_ua = 1e6*@n.xdut.xgm.xm7.nsg13_lv_nmos[ids]
print sink_plain_ua
.endc
.end

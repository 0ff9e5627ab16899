tomix operating point headroom
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include enabled.inc

.param vdd=1.2

.control
set num_threads=1
op
let m1_margin_mv = 1e3*(@n.xdut.xquad.xm1.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1e3*(@n.xdut.xquad.xm2.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm2.nsg13_lv_nmos[vdss])
let m3_margin_mv = 1e3*(@n.xdut.xquad.xm3.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm3.nsg13_lv_nmos[vdss])
let m4_margin_mv = 1e3*(@n.xdut.xquad.xm4.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm4.nsg13_lv_nmos[vdss])
let m5_margin_mv = 1e3*(@n.xdut.xgm.xm5.nsg13_lv_nmos[vds] - @n.xdut.xgm.xm5.nsg13_lv_nmos[vdss])
let m6_margin_mv = 1e3*(@n.xdut.xgm.xm6.nsg13_lv_nmos[vds] - @n.xdut.xgm.xm6.nsg13_lv_nmos[vdss])
let m7_margin_mv = 1e3*(@n.xdut.xgm.xm7.nsg13_lv_nmos[vds] - @n.xdut.xgm.xm7.nsg13_lv_nmos[vdss])
let m8_margin_mv = 1e3*(@n.xdut.xgm.xm8.nsg13_lv_nmos[vds] - @n.xdut.xgm.xm8.nsg13_lv_nmos[vdss])
let m1_vgd_mv = 1e3*(v(xdut.lqp) - v(xdut.ifxp))
let m1_vth_mv = 1e3*@n.xdut.xquad.xm1.nsg13_lv_nmos[vth]
let m7_ua = 1e6*@n.xdut.xgm.xm7.nsg13_lv_nmos[ids]
let m8_ua = 1e6*@n.xdut.xgm.xm8.nsg13_lv_nmos[ids]
let ir_load_mv = 1e3*(v(vdd) - v(xdut.ifxp))
let ct_mv = 1e3*v(xdut.xterm.ct)
let m7_vds_mv = 1e3*@n.xdut.xgm.xm7.nsg13_lv_nmos[vds]
let ib_gm_ua = 1e6*@n.xdut.xgm.xm9.nsg13_lv_nmos[ids]
let ib_ct_ua = 1e6*abs(@n.xdut.xterm.xm1.nsg13_lv_pmos[ids])
let ct_driver_ua = 1e6*abs(@n.xdut.xterm.xm2.nsg13_lv_pmos[ids])
print m1_margin_mv m2_margin_mv m3_margin_mv m4_margin_mv
print m5_margin_mv m6_margin_mv m7_margin_mv m8_margin_mv
print m1_vgd_mv m1_vth_mv m7_ua m8_ua ir_load_mv ct_mv m7_vds_mv
print ib_gm_ua ib_ct_ua ct_driver_ua
.endc
.end

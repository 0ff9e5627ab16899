tomix bias currents at the enabled operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../benches/enabled.inc

.param vdd=1.2

.control
set num_threads=1
op
let ib_gm_ua = 1e6*@n.xdut.xgm.xm9.nsg13_lv_nmos[ids]
let ib_ct_ua = 1e6*abs(@n.xdut.xterm.xm1.nsg13_lv_pmos[ids])
let ct_driver_ua = 1e6*abs(@n.xdut.xterm.xm2.nsg13_lv_pmos[ids])
let vqg_feed_ua = 1e6*abs(@n.xdut.xterm.xm5.nsg13_lv_pmos[ids])
let sink_ua = 1e6*@n.xdut.xgm.xm7.nsg13_lv_nmos[ids]
let ct_to_gm = ib_ct_ua/ib_gm_ua
let sink_ratio = sink_ua/ib_gm_ua
let ptat_ua = 1e6*@n.xdut.xbias.xn1.nsg13_lv_nmos[ids]
print ib_gm_ua ib_ct_ua ct_driver_ua vqg_feed_ua sink_ua ct_to_gm sink_ratio ptat_ua
.endc
.end

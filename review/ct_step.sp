tomix sink current against a 30 mV step of the pair gate bias
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2

* BIAS AND CT REFERENCE
vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1
vgainb gainb 0 0
xinvg gain gainb vdd 0 sg13g2_inv_1
xbias vdd 0 en gain pd gs ib_gm ib_ct ib_lo ib_sf tomix_bias
xterm vdd 0 ctp ctn ib_ct pd vqg tomix_term
rctp ctp 0 1g
rctn ctn 0 1g
rlo ib_lo 0 5k
rsf ib_sf 0 5k

* PAIR GATES FROM A PROBE SOURCE
vct ct 0 0.8
xgm 0 ct ct dp dn ib_gm pd gs tomix_gm
xquad dp dn vqg vqg ifxp ifxn 0 tomix_quad
xload vdd 0 ifxp ifxn tomix_load

.control
set num_threads=1
op
let ct = v(ctp)
let ct_mv = 1e3*ct
print ct_mv
let low = ct - 0.03
let high = ct + 0.031
save @n.xgm.xm7.nsg13_lv_nmos[ids]
dc vct $&low $&high 0.03
let sink = @n.xgm.xm7.nsg13_lv_nmos[ids]
let sink_ua = 1e6*sink[1]
let step_up_pct = 100*(sink[2]/sink[1] - 1)
let step_down_pct = 100*(sink[0]/sink[1] - 1)
print sink_ua step_up_pct step_down_pct
.endc
.end

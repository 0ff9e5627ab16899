tomix wake-up with the bias lines and CT probed
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param prf_dbm=-30

* EN RISES NEAR 20 NS
vsup vdd 0 {vdd}
venb enb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xinv en enb vdd 0 sg13g2_inv_1

.include ../benches/drive.inc

.control
set num_threads=1
save v(xdut.xterm.ct) v(xdut.ib_gm) v(xdut.ib_sf) v(xdut.vqg) v(en)
tran 100p 330n 0 20p

* TIME TO 2 PERCENT OF FINAL, FROM EN
meas tran t_en when v(en)=0.6 rise=1
meas tran ct_final avg v(xdut.xterm.ct) from=300n to=330n
meas tran gm_final avg v(xdut.ib_gm) from=300n to=330n
meas tran sf_final avg v(xdut.ib_sf) from=300n to=330n
let ct_98 = 0.98*ct_final
let gm_98 = 0.98*gm_final
let sf_98 = 0.98*sf_final
meas tran t_ct when v(xdut.xterm.ct)=$&ct_98 cross=last
meas tran t_gm when v(xdut.ib_gm)=$&gm_98 cross=last
meas tran t_sf when v(xdut.ib_sf)=$&sf_98 cross=last
let ct_ns = 1e9*(t_ct - t_en)
let ib_gm_ns = 1e9*(t_gm - t_en)
let ib_sf_ns = 1e9*(t_sf - t_en)
print ct_ns ib_gm_ns ib_sf_ns
.endc
.end

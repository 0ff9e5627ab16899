tomix_term differential return loss at 2.4 GHz from a 100 ohm source
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2

.include block.inc

* 100 OHM DIFFERENTIAL PORT, AC ONLY
* 10 pF per side stands for the LNA coupling capacitor, so the port sits outside it and the
* impedance is taken at the pins.
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

* TOP-LEVEL WIRING ON THE PINS
xwrfp rfp 0 cparasitic c=15f
xwrfn rfn 0 cparasitic c=15f

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* CORE
xgm 0 rfp rfn dp dn ib_gm pd gs tomix_gm
xquad dp dn lqp lqn ifxp ifxn 0 tomix_quad
xload vdd 0 ifxp ifxn tomix_load

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let i_rf = ((v(rfsp) - v(rfcp)) - (v(rfsn) - v(rfcn)))/100
let z = (v(rfp) - v(rfn))/i_rf
let gamma = mag((z - 100)/(z + 100))
let return_loss_db = -20*log10(gamma)
let z_re = real(z)
let z_im = imag(z)
echo "z_re_ohm = $&z_re"
echo "z_im_ohm = $&z_im"
echo "return_loss_db = $&return_loss_db"
.endc
.end

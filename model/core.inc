* MIXER FROM ITS BLOCKS
* The top level's connections and estimated wire loads, with 0 V ammeters between transconductor,
* quad and load. Each deck adds its own RF, LO and stimulus.
vsup vdd 0 {vdd}
ven en 0 {vdd}
.param low_gain=0
vgain gain 0 {vdd*(1-low_gain)}
xbias vdd 0 en gain pd gs ib_gm ib_ct ib_lo ib_sf tomix_bias
xterm vdd 0 rfp rfn ib_ct pd vqg tomix_term
xgm 0 rfp rfn dpg dng ib_gm pd gs tomix_gm
vdp dp dpg 0
vdn dn dng 0
xquad dp dn lqp lqn ifqp ifqn 0 tomix_quad
vip ifxp ifqp 0
vin ifxn ifqn 0
xload vdd 0 ifxp ifxn tomix_load
xlobuf vdd 0 vqg lop lon lqp lqn ib_lo pd tomix_lobuf
xifbuf vdd 0 ifxp ifxn ifp ifn ib_sf pd tomix_ifbuf

* IF LOAD
* It stands for the next stage, whose noise is not the mixer's.
rif ifp ifn 1k noisy=0
cif ifp ifn 0.5p

* WIRE LOADS
xw1 rfp 0 cparasitic c=15f
xw2 rfn 0 cparasitic c=15f
xw3 dp 0 cparasitic c=12f
xw4 dn 0 cparasitic c=12f
xw5 lqp 0 cparasitic c=20f
xw6 lqn 0 cparasitic c=20f
xw7 ifxp 0 cparasitic c=25f
xw8 ifxn 0 cparasitic c=25f
xw9 ifp 0 cparasitic c=30f
xw10 ifn 0 cparasitic c=30f
xw11 ib_gm 0 cparasitic c=10f
xw12 ib_ct 0 cparasitic c=10f
xw13 ib_lo 0 cparasitic c=15f
xw14 ib_sf 0 cparasitic c=15f
xw15 vqg 0 cparasitic c=20f
xw16 pd 0 cparasitic c=40f
xw17 gs 0 cparasitic c=20f

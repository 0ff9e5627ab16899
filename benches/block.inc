* BLOCKS AROUND THE CORE
* Bias, termination, LO buffer and IF followers from the schematic, as in the top level. The
* deck names the nodes between transconductor, quad and load, so it can put its ammeters there.
.include ../circuits/tomix_bias.spice
.include ../circuits/tomix_term.spice
.include ../circuits/tomix_gm.spice
.include ../circuits/tomix_quad.spice
.include ../circuits/tomix_load.spice
.include ../circuits/tomix_lobuf.spice
.include ../circuits/tomix_ifbuf.spice

vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1
.param low_gain=0
vgainb gainb 0 {vdd*low_gain}
xinvg gain gainb vdd 0 sg13g2_inv_1
xbias vdd 0 en gain pd gs ib_gm ib_ct ib_lo ib_sf tomix_bias
xterm vdd 0 rfp rfn ib_ct pd vqg tomix_term
xlobuf vdd 0 vqg lop lon lqp lqn ib_lo pd tomix_lobuf
xifbuf vdd 0 ifxp ifxn ifp ifn ib_sf pd tomix_ifbuf
rif ifp ifn 1k
cif ifp ifn 0.5p

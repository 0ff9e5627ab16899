tomix off-device currents in power-down
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2

vsup vdd 0 {vdd}
venb enb 0 {vdd}
xinv en enb vdd 0 sg13g2_inv_1
rrfp rfp 0 1g
rrfn rfn 0 1g
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 1k
vgainb gainb 0 0
xinvg gain gainb vdd 0 sg13g2_inv_1

xdut vdd 0 en gain rfp rfn lop lon ifp ifn tomix

.control
set num_threads=1
op
let total_na = -1e9*vsup#branch
let gm_stack_na = 1e9*(@n.xdut.xgm.xm7.nsg13_lv_nmos[ids] + @n.xdut.xgm.xm8.nsg13_lv_nmos[ids])
let sf_stack_na = 1e9*(@n.xdut.xifbuf.xm5.nsg13_lv_nmos[ids] + @n.xdut.xifbuf.xm6.nsg13_lv_nmos[ids])
let sf_mirror_na = 1e9*@n.xdut.xifbuf.xm8.nsg13_lv_nmos[ids]
let lo_tail_na = 1e9*@n.xdut.xlobuf.xm4.nsg13_lv_nmos[ids]
let lo_mirror_na = 1e9*@n.xdut.xlobuf.xm6.nsg13_lv_nmos[ids]
let ct_driver_na = 1e9*abs(@n.xdut.xterm.xm2.nsg13_lv_pmos[ids])
let gm_mirror_na = 1e9*@n.xdut.xgm.xm9.nsg13_lv_nmos[ids]
print total_na gm_stack_na sf_stack_na sf_mirror_na lo_tail_na lo_mirror_na ct_driver_na gm_mirror_na
.endc
.end

tomix_gm gain step at 2.4 GHz against the shunt switch's width
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param extra_fingers=0

.include ../benches/block.inc

* RF FROM 50 OHM PER SIDE, AC ONLY
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfcp 50
rrfn rfsn rfcn 50
crfp rfcp rfp 10p
crfn rfcn rfn 10p

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* CORE WITH AMMETERS BETWEEN THE BLOCKS
xgm 0 rfp rfn dpg dng ib_gm pd gs tomix_gm
vdp dpg dp 0
vdn dng dn 0
xquad dp dn lqp lqn ifxp ifxn 0 tomix_quad
xload vdd 0 ifxp ifxn tomix_load

* WIDER SWITCH
* 5 um fingers beside the cell's own switch, on its shunt nodes. Their wiring is left out and the
* shunt halves are not retrimmed, so the main step reads a little high and both favour the wider
* switch.
.if (extra_fingers > 0)
xwide xgm.sa gs xgm.sb 0 sg13_lv_nmos w={5u*extra_fingers} l=0.13u ng={extra_fingers}
.endif

* ON-RESISTANCE REPLICA
* The cell's switch with its extra fingers, its gate and source copied from the operating point
* and 10 mV across it
eron_g rg 0 gs 0 1
eron_s rs 0 xgm.sa 0 1
vron rd rs 0.01
xron rd rg rs 0 sg13_lv_nmos w={120u + 5u*extra_fingers} l=0.13u ng={24 + extra_fingers}

* SHUNT HALF REPLICA
vrs rsa 0 0.01
xrs rsa 0 0 rppd w=10u l=0.635u b=0

.control
set num_threads=1
op
* ngspice counts a source's current into its + terminal, so both currents read negative.
let ron_ohm = -0.01/i(vron)
let shunt_ohm = ron_ohm - 2*0.01/i(vrs)
let ron_share_pct = 100*ron_ohm/shunt_ohm
echo "ron_ohm = $&ron_ohm"
echo "shunt_ohm = $&shunt_ohm"
echo "ron_share_pct = $&ron_share_pct"

ac lin 1 2.4g 2.4g
let g_main_ms = 1e3*mag(i(vdp) - i(vdn))/mag(v(rfp) - v(rfn))
echo "g_main_ms = $&g_main_ms"

let supply = @vsup[dc]
alter vgainb dc = $&supply
ac lin 1 2.4g 2.4g
let g_low_ms = 1e3*mag(i(vdp) - i(vdn))/mag(v(rfp) - v(rfn))
echo "g_low_ms = $&g_low_ms"
let step_db = 20*log10(ac1.g_main_ms/g_low_ms)
echo "step_db = $&step_db"
.endc
.end

tomix headroom at the LO crossing in both gain steps
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include enabled.inc

.param vdd=1.2

* SATURATION REPLICAS
* Lone devices of the core's sizes outside the IP, their terminals copied from the core's node
* voltages, give V_DSsat at that corner. Nothing is added inside a drawn cell. Each replica has
* its own mismatch draw, a few mV of V_DSsat.
eq1d q1d 0 xdut.ifxp 0 1
eq1g q1g 0 xdut.lqp 0 1
eq1s q1s 0 xdut.dp 0 1
xq1 q1d q1g q1s 0 sg13_lv_nmos w=64u l=0.13u ng=16
eq2d q2d 0 xdut.ifxn 0 1
eq2g q2g 0 xdut.lqn 0 1
xq2 q2d q2g q1s 0 sg13_lv_nmos w=64u l=0.13u ng=16
eq3s q3s 0 xdut.dn 0 1
xq3 q1d q2g q3s 0 sg13_lv_nmos w=64u l=0.13u ng=16
xq4 q2d q1g q3s 0 sg13_lv_nmos w=64u l=0.13u ng=16

ep5g p5g 0 rfp 0 1
ep5s p5s 0 xdut.xgm.sp 0 1
xp5 q1s p5g p5s 0 sg13_lv_nmos w=120u l=0.13u ng=24
ep6g p6g 0 rfn 0 1
ep6s p6s 0 xdut.xgm.sn 0 1
xp6 q3s p6g p6s 0 sg13_lv_nmos w=120u l=0.13u ng=24

esg sg 0 xdut.ib_gm 0 1
xs7 p5s sg 0 0 sg13_lv_nmos w=300u l=0.5u ng=60
xs8 p6s sg 0 0 sg13_lv_nmos w=300u l=0.5u ng=60

.control
set num_threads=1

* BOTH GAIN STEPS
* The GAIN drive is set here, whatever low_gain says, so each margin is the least of the main
* step (first operating point) and the low-gain step (second).
foreach low 0 1
  let gain_drive = $low * @vsup[dc]
  alter vgainb dc = $&gain_drive
  op

  * MARGINS, V_DS - V_DSSAT
  let q1 = v(q1d) - v(q1s) - @n.xq1.nsg13_lv_nmos[vdss]
  let q2 = v(q2d) - v(q1s) - @n.xq2.nsg13_lv_nmos[vdss]
  let q3 = v(q1d) - v(q3s) - @n.xq3.nsg13_lv_nmos[vdss]
  let q4 = v(q2d) - v(q3s) - @n.xq4.nsg13_lv_nmos[vdss]
  let p5 = v(q1s) - v(p5s) - @n.xp5.nsg13_lv_nmos[vdss]
  let p6 = v(q3s) - v(p6s) - @n.xp6.nsg13_lv_nmos[vdss]
  let s7 = v(p5s) - @n.xs7.nsg13_lv_nmos[vdss]
  let s8 = v(p6s) - @n.xs8.nsg13_lv_nmos[vdss]
  let quad_low = (q1 lt q2) ? q1 : q2
  let quad_high = (q3 lt q4) ? q3 : q4
  let quad = (quad_low lt quad_high) ? quad_low : quad_high
  let pair = (p5 lt p6) ? p5 : p6
  let sink = (s7 lt s8) ? s7 : s8

  * OPERATING POINT
  let sink_ua = 1e6*(@n.xs7.nsg13_lv_nmos[ids] + @n.xs8.nsg13_lv_nmos[ids])/2
  let ir_load_mv = 1e3*(v(vdd) - (v(xdut.ifxp) + v(xdut.ifxn))/2)
  let sink_vds_mv = 1e3*(v(p5s) + v(p6s))/2
  let ct_mv = 1e3*(v(rfp) + v(rfn))/2
  let vqg_mv = 1e3*v(xdut.vqg)
  if $low = 0
    set main = $curplot
  end
end

* LEAST OF BOTH STEPS
let quad_margin_mv = 1e3*(({$main}.quad lt quad) ? {$main}.quad : quad)
let pair_margin_mv = 1e3*(({$main}.pair lt pair) ? {$main}.pair : pair)
let sink_margin_mv = 1e3*(({$main}.sink lt sink) ? {$main}.sink : sink)

* SINK CURRENT AGAINST THE MAIN STEP
let sink_low_ua = sink_ua
let sink_ua = {$main}.sink_ua
let bias_shift_pct = 100*abs(sink_low_ua - sink_ua)/sink_ua

* OPERATING POINT OF THE MAIN STEP
let ir_load_mv = {$main}.ir_load_mv
let sink_vds_mv = {$main}.sink_vds_mv
let ct_mv = {$main}.ct_mv
let vqg_mv = {$main}.vqg_mv

echo "quad_margin_mv = $&quad_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "sink_ua = $&sink_ua"
echo "sink_low_ua = $&sink_low_ua"
echo "bias_shift_pct = $&bias_shift_pct"
echo "ir_load_mv = $&ir_load_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "ct_mv = $&ct_mv"
echo "vqg_mv = $&vqg_mv"
.endc
.end

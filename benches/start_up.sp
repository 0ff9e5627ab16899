tomix_bias start-up from EN and from a supply ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix_bias.spice
.param vdd=1.2

* EN STEP WITH THE SUPPLY ON
vsa vdda 0 {vdd}
vina ina 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xinva ena ina vdda 0 sg13g2_inv_1
xbiasa vdda 0 ena vdda pda gsa gma cta loa sfa tomix_bias
vgma gma gmda 0
xgma gmda gmda 0 0 sg13_lv_nmos w=7u l=0.5u ng=2
xcgma gma 0 cap_cmim w=25.8u l=25.8u
xloa loa loa 0 0 sg13_lv_nmos w=12u l=0.5u ng=4
xsfa sfa sfa 0 0 sg13_lv_nmos w=17u l=0.5u ng=4
xcta cta cta vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8

* SUPPLY RAMP WITH EN HELD HIGH
vsb vddb 0 pwl(0 0 20n 0 120n {vdd})
vinb inb 0 0
xinvb enb inb vddb 0 sg13g2_inv_1
xbiasb vddb 0 enb vddb pdb gsb gmb ctb lob sfb tomix_bias
vgmb gmb gmdb 0
xgmb gmdb gmdb 0 0 sg13_lv_nmos w=7u l=0.5u ng=2
xcgmb gmb 0 cap_cmim w=25.8u l=25.8u
xlob lob lob 0 0 sg13_lv_nmos w=12u l=0.5u ng=4
xsfb sfb sfb 0 0 sg13_lv_nmos w=17u l=0.5u ng=4
xctb ctb ctb vddb vddb sg13_lv_pmos w=32u l=0.5u ng=8

.control
set num_threads=1
save i(vgma) i(vgmb) ena
tran 0.1n 420n 0 0.5n

* SETTLING TO 2 PERCENT
meas tran final_a avg i(vgma) from=380n to=420n
meas tran final_b avg i(vgmb) from=380n to=420n
let high_a = 1.02 * final_a
let low_a = 0.98 * final_a
let high_b = 1.02 * final_b
let low_b = 0.98 * final_b

* A band edge that is never crossed keeps the preset value, so a missing
* overshoot counts as zero and a missing rise stays negative.
let up_a = 0
let up_b = 0
let rise_a = -1
let rise_b = -1
meas tran up_a when i(vgma)=$&high_a cross=last
meas tran up_b when i(vgmb)=$&high_b cross=last
meas tran rise_a when i(vgma)=$&low_a cross=last
meas tran rise_b when i(vgmb)=$&low_b cross=last

let settle_a = (rise_a gt up_a) ? rise_a : up_a
let settle_b = (rise_b gt up_b) ? rise_b : up_b
let en_ns = (settle_a - 20n) * 1e9
let ramp_ns = (settle_b - 20n) * 1e9
let start_ns = (en_ns gt ramp_ns) ? en_ns : ramp_ns
if rise_a lt 0
  let start_ns = 1e3
end
if rise_b lt 0
  let start_ns = 1e3
end
if final_a lt 10u
  let start_ns = 1e3
end
if final_b lt 10u
  let start_ns = 1e3
end
let igm_ua = final_a * 1e6
echo "igm_ua = $&igm_ua"
echo "en_ns = $&en_ns"
echo "ramp_ns = $&ramp_ns"
echo "start_ns = $&start_ns"
.endc
.end

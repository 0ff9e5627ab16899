tomix quad-gate rail, load steps at the LO crossing
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include enabled.inc

.param vdd=1.2

* LOAD STEPS
* 10 uA into VQG and then out of it, against the 46 uA that the rail's follower carries
istep 0 xdut.vqg pwl(0 0 20n 0 20.1n 10u 120n 10u 120.1n -10u)

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8
tran 10p 220n
let vqg = v(xdut.vqg)

* The peak comes within 2 ns of each step, so the far side of the final value is searched
* from then on. An overdamped rail never crosses it.
meas tran up_final avg vqg from=100n to=120n
meas tran up_peak max vqg from=20n to=120n
meas tran up_far min vqg from=22n to=120n
meas tran down_final avg vqg from=200n to=220n
meas tran down_peak min vqg from=120n to=220n
meas tran down_far max vqg from=122n to=220n

* Against at least 5 mV, because at 1.08 V the rail rests on the supply with no loop gain and its
* step is a fraction of a millivolt.
let up_step = up_peak - up_final
let down_step = down_final - down_peak
let step = (up_step gt down_step) ? up_step : down_step
let up_over = up_final - up_far
let down_over = down_far - down_final
let over = (up_over gt down_over) ? up_over : down_over
let ring_pct = 100*over/((step gt 5m) ? step : 5m)
let step_mv = 1e3*step
echo "ring_pct = $&ring_pct"
echo "step_mv = $&step_mv"
.endc
.end

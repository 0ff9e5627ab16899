tomix_lobuf differential LO swing at the quad gates, 2.5 GHz at 0 dBm from 50 ohm per side
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2

.include block.inc

* LO AT 0 DBM FROM 50 OHM PER SIDE
.param vlo={sqrt(800*1e-3)/2}
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* CORE AS THE LO BUFFER'S LOAD
xgm 0 rfp rfn dp dn ib_gm pd gs tomix_gm
xquad dp dn lqp lqn ifxp ifxn 0 tomix_quad
xload vdd 0 ifxp ifxn tomix_load

* TOP-LEVEL WIRING ON THE QUAD GATES
xwlqp lqp 0 cparasitic c=20f
xwlqn lqn 0 cparasitic c=20f

.control
set num_threads=1
* The window is the last 30 LO periods, after five time constants of the input coupling (5 ns).
tran 2p 40n 28n 2p
linearize v(lqp) v(lqn)
let lq = v(lqp) - v(lqn)
let phase = 2*pi*2.5e9*time
let in_phase = mean(lq*cos(phase))
let quadrature = mean(lq*sin(phase))
let swing_mv = 2e3*sqrt(in_phase^2 + quadrature^2)
echo "swing_mv = $&swing_mv"
.endc
.end

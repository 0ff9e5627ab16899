tomix power-down supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2
.param prf_dbm=-30

* SUPPLY AND ENABLE
* Running from the enabled operating point, then EN falls near 20 ns. venh is raised only for
* the cross-check operating point at the end.
vsup vdd 0 {vdd}
venb enb0 0 pwl(0 0 20n 0 20.1n {vdd})
venh enb enb0 0
xinv en enb vdd 0 sg13g2_inv_1

* RF AND LO STAY APPLIED
.include drive.inc

* SOLVER
* KLU factors this netlist far faster than the default solver once the shunt switch is off, and
* moves no figure. Decks that run .noise keep the default, which KLU breaks.
.options klu

.control
set num_threads=1
tran 100p 620n 0 20p
meas tran iactive avg vsup#branch from=10n to=20n
meas tran ioff avg vsup#branch from=520n to=620n
let idd_ua = -ioff*1e6
let active_ma = -iactive*1e3
echo "idd_ua = $&idd_ua"
echo "active_ma = $&active_ma"

* Cross-check only: a failed operating point silently becomes a transient one.
let supply = @vsup[dc]
alter venh dc = $&supply
op
let idd_op_ua = -vsup#branch*1e6
echo "idd_op_ua = $&idd_op_ua"
.endc
.end

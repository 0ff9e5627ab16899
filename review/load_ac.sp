tomix IF load and follower gain at 100 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/tomix.spice

.param vdd=1.2

* BIAS, LOAD AND FOLLOWERS
* The quad is replaced by its ac output current, 1 mA each side stays in the dc sinks.
vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1
vgainb gainb 0 0
xinvg gain gainb vdd 0 sg13g2_inv_1
xbias vdd 0 en gain pd gs ib_gm ib_ct ib_lo ib_sf tomix_bias
xload vdd 0 ifxp ifxn tomix_load
xifbuf vdd 0 ifxp ifxn ifp ifn ib_sf pd tomix_ifbuf
iqp ifxp 0 dc 1m ac 0.5m
iqn ifxn 0 dc 1m ac 0.5m 180
rgm ib_gm 0 5k
rct vdd ib_ct 5k
rlo ib_lo 0 5k
rif ifp ifn 1k
cif ifp ifn 0.5p

.control
set num_threads=1
ac lin 1 100meg 100meg
let a_coupling_db = vdb(ifp, ifn) - vdb(ifxp, ifxn)
let z_core_ohm = mag(v(ifxp) - v(ifxn))/1m
let z_total_ohm = mag(v(ifp) - v(ifn))/1m
print a_coupling_db z_core_ohm z_total_ohm
.endc
.end

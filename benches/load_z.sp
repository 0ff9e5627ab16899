tomix_load differential impedance at 100 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/tomix_load.spice

.param vdd=1.2

* 1 MA EACH SIDE AS FROM THE QUAD, 1 MA ACROSS AT IF
vsup vdd 0 {vdd}
xload vdd 0 ifxp ifxn tomix_load
ip ifxp 0 1m
in ifxn 0 1m
iif ifxn ifxp dc 0 ac 1m

.control
set num_threads=1
ac lin 1 100meg 100meg
let z_ohm = mag(v(ifxp) - v(ifxn))/1m
echo "z_ohm = $&z_ohm"
.endc
.end

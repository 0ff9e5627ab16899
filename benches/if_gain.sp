tomix_ifbuf voltage gain at 100 MHz from the IF loads into 1 kohm and 0.5 pF
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2

.include block.inc

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* IF CURRENT INTO THE LOADS
* 1 mA dc per side as from the quad, with the differential IF current on top, so the followers
* see the loads' own impedance as their source.
xload vdd 0 ifxp ifxn tomix_load
ip ifxp 0 1m
in ifxn 0 1m
iif ifxn ifxp dc 0 ac 1m

.control
set num_threads=1
ac lin 1 100meg 100meg
let gain = mag(v(ifp) - v(ifn))/mag(v(ifxp) - v(ifxn))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc
.end

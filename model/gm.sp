tomix model: transconductor transfer, gain at the RF bands and output noise, in either gain step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/core.inc

* GAIN STEP
* The bench runs this deck in each step. This line follows core.inc, and ngspice keeps the last value.
.param low_gain=$LOW_GAIN

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* RF FROM 50 OHM PER SIDE
* One floating source, so .noise has a single input. The model adds the source's noise itself at
* 290 K, so these resistors are noiseless.
vrf rfs1 rfs2 dc 0 ac 1
rrfg1 rfs1 0 1g noisy=0
rrfg2 rfs2 0 1g noisy=0
rrfp rfs1 rfcp 50 noisy=0
rrfn rfs2 rfcn 50 noisy=0
crfp rfcp rfp 10p
crfn rfcn rfn 10p

* DC DRIVE
* Through 1 H chokes, so it sets the pins' difference at dc and is open at RF.
vdc dcp dcn dc 0
ldp dcp rfp 1
ldn dcn rfn 1

* DIFFERENTIAL DRAIN CURRENT AS A VOLTAGE, FOR .NOISE
hdp nip 0 vdp 1
hdn nin 0 vdn 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let sink_ua = 1e6*(i(vdp) + i(vdn))/2
echo "sink_ua = $&sink_ua"

* The low-gain step sweeps twice as far. Its slope is only printed beside G at 2.4 GHz, which the
* source nodes' capacitance lifts far above it in that step.
dc vdc -$DC_SPAN $DC_SPAN 0.01
let vin = v(rfp) - v(rfn)
let idiff = i(vdp) - i(vdn)
wrdata $RUN_dc.data vin idiff

* RF bands: 2.4 to 12.6 GHz in 0.2 GHz steps, so LO harmonics 1, 3 and 5 +/- 100 MHz are points.
ac lin 52 2.4g 12.6g
let vpin = mag(v(rfp) - v(rfn))
let ydiff = mag(i(vdp) - i(vdn))
wrdata $RUN_ac.data vpin ydiff

noise v(nip, nin) vrf lin 52 2.4g 12.6g
setplot noise1
wrdata $RUN_noise.data onoise_spectrum
.endc
.end

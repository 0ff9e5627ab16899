* ENABLED MIXER, LO AT ITS CROSSING
* With the LO sources at zero both quad gates sit at VQG, which is the LO crossing.
.include ../circuits/tomix.spice
vsup vdd 0 {vdd}
venb enb 0 0
xinv en enb vdd 0 sg13g2_inv_1
rrfp rfp 0 1g
rrfn rfn 0 1g
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 1k
cif ifp ifn 0.5p

* GAIN
* High selects the main step; low_gain=1 selects the low-gain step.
.param low_gain=0
vgainb gainb 0 {vdd*low_gain}
xinvg gain gainb vdd 0 sg13g2_inv_1
xdut vdd 0 en gain rfp rfn lop lon ifp ifn tomix

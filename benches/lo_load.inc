* LO AT 0 DBM FROM 50 OHM PER SIDE
.param vlo={sqrt(800*1e-3)/2}
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 0.5p

* GAIN
* High selects the main step; low_gain=1 selects the low-gain step.
.param low_gain=0
vgainb gainb 0 {vdd*low_gain}
xinvg gain gainb vdd 0 sg13g2_inv_1

xdut vdd 0 en gain rfp rfn lop lon ifp ifn tomix

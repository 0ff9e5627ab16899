* LO AT 0 DBM FROM 50 OHM PER SIDE
.param vlo={sqrt(800*1e-3)/2}
vlop losp 0 sin(0 {vlo} 2.5g)
vlon losn 0 sin(0 {-vlo} 2.5g)
rlop losp lop 50
rlon losn lon 50

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 0.5p

xdut vdd 0 en rfp rfn lop lon ifp ifn tomix

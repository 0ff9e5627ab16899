* IF source followers with ac coupling
.subckt tomix_ifbuf VDD VSS IFXP IFXN IFP IFN IB_SF PD

* COUPLING AND GATE BIAS
* R_b C_c = 16 ns; both longer and shorter cost gain or wake-up time
xc1 IFXP GP cap_cmim w=36.5u l=36.5u
xc2 IFXN GN cap_cmim w=36.5u l=36.5u
xr1 GP VDD VSS rppd w=1u l=30.3u b=0
xr2 GN VDD VSS rppd w=1u l=30.3u b=0

* FOLLOWERS
* Short L keeps C_in near 0.1 pF; gm/ID about 14 at 1.2 mA
xm1 VDD GP IFP VSS sg13_lv_nmos w=100u l=0.13u ng=20
xm2 VDD GN IFN VSS sg13_lv_nmos w=100u l=0.13u ng=20

* SINKS AND FOOTERS
* 6 um fingers, as in the mirror input, so the three interdigitate in one row
xm3 IFP IB_SF FP VSS sg13_lv_nmos w=60u l=0.35u ng=10
xm4 IFN IB_SF FN VSS sg13_lv_nmos w=60u l=0.35u ng=10
xm5 FP ENL VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
xm6 FN ENL VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* MIRROR INPUT
* 1:5 to each sink, with a footer of its own so that the ratio holds
xm7 IB_SF IB_SF FD VSS sg13_lv_nmos w=12u l=0.35u ng=2
xm8 FD ENL VSS VSS sg13_lv_nmos w=4u l=0.13u

* ENABLE AND MIRROR CLAMP
xm9 ENL PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xm10 ENL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm11 IB_SF PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tomix_ifbuf

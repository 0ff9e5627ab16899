* LO buffer, resistively loaded CML
.subckt tomix_lobuf VDD VSS VQG LOP LON LQP LQN IB_LO PD

* INPUT COUPLING AND BIAS
xc1 LOP GP cap_cmim w=25.8u l=25.8u
xc2 LON GN cap_cmim w=25.8u l=25.8u
xr1 GP VDD VSS rppd w=1u l=18.9u b=0
xr2 GN VDD VSS rppd w=1u l=18.9u b=0

* CML PAIR
* Fully switched by the 0 dBm LO; 1.7 mA into 350 ohm gives 0.6 V peak differential
xm1 OUTN GP TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
xm2 OUTP GN TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
xr3 VDD OUTN VSS rppd w=2u l=2.45u b=0
xr4 VDD OUTP VSS rppd w=2u l=2.45u b=0

* TAIL AND FOOTER
* The footer is a minimum-length switch, because the long tail alone leaks too much when off.
xm3 TAIL IB_LO FT VSS sg13_lv_nmos w=60u l=0.5u ng=12
xm4 FT ENL VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
xm5 IB_LO IB_LO FD VSS sg13_lv_nmos w=6u l=0.5u ng=1
xm6 FD ENL VSS VSS sg13_lv_nmos w=2u l=0.13u

* OUTPUT COUPLING AND QUAD-GATE BIAS
xc3 OUTP LQP cap_cmim w=18.3u l=18.3u
xc4 OUTN LQN cap_cmim w=18.3u l=18.3u
xr5 LQP VQG VSS rppd w=1u l=18.9u b=0
xr6 LQN VQG VSS rppd w=1u l=18.9u b=0

* ENABLE AND MIRROR CLAMP
xm7 ENL PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xm8 ENL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm9 IB_LO PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tomix_lobuf

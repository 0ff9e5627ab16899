* RF termination and centre-tap bias
.subckt tomix_term VDD VSS RFP RFN IB_CT PD VQG

* TERMINATION
xr1 RFP CT VSS rppd w=6u l=1u b=0
xr2 RFN CT VSS rppd w=6u l=1u b=0

* CT DRIVER
* Class-A PMOS source, 1:10 from IB_CT. 0.65 mA charges the RF coupling caps within the
* wake-up time; gm/ID 12 keeps it saturated with 0.25 V across it at ss_cold.
xm1 IB_CT IB_CT VDD VDD sg13_lv_pmos w=16u l=0.35u ng=4
xm2 CT IB_CT VDD VDD sg13_lv_pmos w=160u l=0.35u ng=32

* CT REPLICA
* M5 at about its current density over an rppd instead of a replica sink, so the sinks' V_DS is
* the rppd's drop and never rests on two current sources in series. The cascoded CT current
* rises over temperature with the sinks' V_DSsat, so the drop runs 0.18 to 0.27 V.
xm3 CT CT RS VSS sg13_lv_nmos w=70u l=0.13u ng=14
xr3 RS VSS VSS rppd w=2u l=2.38u b=0

* BYPASS AND CLAMP
xc1 CT VSS cap_cmim w=36.5u l=36.5u
xm4 CT PD VSS VSS sg13_lv_nmos w=2u l=0.13u

* QUAD-GATE RAIL
* VQG sits one quad V_GS above QX, so the pair's drain lands near QX, about 0.5 V, whatever the
* supply. A rail at VDD would hand the whole supply to the pair and leave the quad in triode at
* 1.32 V. At 1.08 V xm5 runs out of headroom and VQG rests about 90 mV below VDD.
xm5 VQG IB_CT VDD VDD sg13_lv_pmos w=96u l=0.35u ng=24      ; 6 x xm1
xm6 VQG VQG QX VSS sg13_lv_nmos w=48u l=0.13u ng=12         ; quad density at the LO crossing
xr4 QX VSS VSS rppd w=2u l=11.5u b=0
xm7 VQG PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tomix_term

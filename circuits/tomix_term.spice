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
* VQG is regulated by a flipped voltage follower one PMOS V_SG above QX. xm5 only has to pass
* xm6's current, so its gate is pulled as low as needed and VQG reaches within about 20 mV of a
* 1.08 V supply where the stack needs it. A mirrored feed sat 90 mV below VDD there.
xm5 VQG FA VS VDD sg13_lv_pmos w=10u l=0.13u ng=2           ; pass device
xm10 VS PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8          ; opens xm5 and xm8 in power-down
xm6 FA QX VQG VQG sg13_lv_pmos w=6u l=0.13u ng=2            ; own well, V_SG tracks the quad's V_GS
xm9 FA CT FS VSS sg13_lv_nmos w=5u l=0.13u ng=1             ; one finger of xm3, 46 uA
xr5 FS VSS VSS rppd w=2u l=33.3u b=0                        ; 14 x xr3
xc2 FA VDD cap_cmim w=25.8u l=25.8u                         ; dominant pole, keeps the loop far below the LO
xm7 VQG PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* PAIR-DRAIN REFERENCE
* QX is a long-channel V_GS below the centre tap, so the pair keeps its own V_GS less that one
* across it, which grows with the pair's overdrive and so with its V_DSsat.
xm8 VS CT QX VSS sg13_lv_nmos w=100u l=1u ng=10             ; weak inversion
xr4 QX VSS VSS rppd w=1u l=54u b=0                          ; 34 uA
.ends tomix_term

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
xr3 RS VSS VSS rppd w=2u l=2.44u b=0

* BYPASS AND CLAMP
xc1 CT VSS cap_cmim w=36.5u l=36.5u
xm4 CT PD VSS VSS sg13_lv_nmos w=2u l=0.13u

* QUAD-GATE RAIL
* VQG is regulated by a flipped voltage follower. xm5 only has to pass xm6's current, so its gate
* is pulled as low as needed and VQG comes within 20 mV of a 1.08 V supply where the stack needs
* it. A mirrored feed sat 90 mV below VDD there.
xm5 VQG FA VS VDD sg13_lv_pmos w=40u l=0.13u ng=8           ; pass device, wide for the slow-corner ceiling
xm10 VS PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8          ; opens the rail and its references in power-down
xr7 VQG VE VSS rppd w=1u l=11u b=0                          ; 0.15 V, so QT stays clear of VDD
xm6 FA QR VE VE sg13_lv_pmos w=24u l=0.26u ng=8             ; own well, V_SG taken back by xm13
xm9 FA CT FS VSS sg13_lv_nmos w=5u l=0.13u ng=1             ; one finger of xm3, 50 uA
xr5 FS VSS VSS rppd w=2u l=34.2u b=0                        ; 14 x xr3
xc2 FA VDD cap_cmim w=25.8u l=25.8u                         ; dominant pole, keeps the loop far below the LO
xm7 VQG PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* RAIL REFERENCE
* The pair's drain sits one quad V_GS below VQG, so VQG is built as a quad replica's V_GS above
* QY and the skewed corners move both alike. A PMOS V_SG above QX let sf and fs split the
* headroom between the pair and the quad. xm13 copies xm6, and xr7's drop is taken back at xr8,
* both being CT-set currents in rppd.
xm11 QT IB_CT VS VDD sg13_lv_pmos w=12u l=0.35u ng=3        ; 0.75 x xm1, 45 uA
xm12 QT QT QY VSS sg13_lv_nmos w=3u l=0.13u ng=1            ; quad replica near its crossing density, 22 uA
xm13 QR QR QT QT sg13_lv_pmos w=12u l=0.26u ng=4            ; half of xm6, bulk on its source as xm6's
xm14 QR CT FR VSS sg13_lv_nmos w=2.5u l=0.13u ng=1          ; half of xm9, 23 uA
xr6 FR VSS VSS rppd w=1u l=34.2u b=0                        ; 2 x xr5

* PAIR-DRAIN REFERENCE
* QX is a long-channel V_GS below the centre tap, so the pair keeps its own V_GS less that one
* across it, which grows with the pair's overdrive and so with its V_DSsat.
xm8 VS CT QX VSS sg13_lv_nmos w=100u l=1u ng=10             ; weak inversion, 34 uA
xr8 QX QY VSS rppd w=1u l=11u b=0
xr4 QY VSS VSS rppd w=1u l=20.4u b=0                        ; xm8's and xm12's current
.ends tomix_term

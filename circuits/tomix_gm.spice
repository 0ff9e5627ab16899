* RF transconductor with isolated ac and dc paths
.subckt tomix_gm VSS RFP RFN DP DN IB_GM PD

* PAIR
* Minimum L for fT. 120 um holds V_DSsat near 0.18 V at 85 C, which the 1.08 V hot case needs,
* and puts gm/ID near 15.
xm5 DP RFP SP VSS sg13_lv_nmos w=120u l=0.13u ng=24
xm6 DN RFN SN VSS sg13_lv_nmos w=120u l=0.13u ng=24

* DEGENERATION
* The sources are joined only here, so Rdeg carries the signal and no dc.
* 45 ohm trades IIP3 (+3 dBm at tt) for gain margin at ss_cold.
xrdeg SP SN VSS rppd w=5u l=0.72u b=0

* SINKS
* Near IC = 1 for a low V_DSsat, 1:10 from the mirror input
xm7 SP IB_GM VSS VSS sg13_lv_nmos w=300u l=0.5u ng=60
xm8 SN IB_GM VSS VSS sg13_lv_nmos w=300u l=0.5u ng=60

* MIRROR INPUT
* The lv NMOS has gds/ID near 0.7/V even at L = 1 um, so the diode must sit near the sinks' V_DS.
* Rs drops 0.12 V of the diode's V_GS. I x R from the bias is near constant, so the drop holds over
* corners, and the diode stays at or above the sinks' V_DS where its V_GS is lowest (ff_hot).
xm9 DG IB_GM VSS VSS sg13_lv_nmos w=30u l=0.5u ng=6
xrs IB_GM DG VSS rppd w=1u l=4.6u b=0

* MIRROR CLAMP
xm10 IB_GM PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tomix_gm

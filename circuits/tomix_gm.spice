* RF transconductor with isolated ac and dc paths
.subckt tomix_gm VSS RFP RFN DP DN IB_GM PD GS

* PAIR
* Minimum L for fT. 120 um holds V_DSsat near 0.18 V at 85 C, which the 1.08 V hot case needs,
* and puts gm/ID near 15.
xm5 DP RFP SP VSS sg13_lv_nmos w=120u l=0.13u ng=24
xm6 DN RFN SN VSS sg13_lv_nmos w=120u l=0.13u ng=24

* DEGENERATION
* The sources are joined only here, so Rdeg carries the signal and no dc. SP and SN rest at one
* dc level, so neither path below carries current in either step and GAIN never moves the bias.
* Alone, Rdeg_low sets the low-gain step. Near 800 ohm, because the source nodes' few tenths of a
* pF bypass it at 2.4 GHz: 270 ohm stepped 4.3 dB there, and beyond 800 ohm the step barely grows.
* Two equal halves in parallel, one either side of the shunt, so the layout is its own mirror image
xrdeg SP SN VSS rppd w=0.5u l=2.86u b=0
xrdeg2 SP SN VSS rppd w=0.5u l=2.86u b=0

* GAIN-STEP SHUNT
* In the main step the shunt brings Rdeg back to the 51 ohm of the single-step design (45 ohm
* drawn, plus the rppd ends), trimmed at tt on the extracted cell. The switch sits at the shunt's
* ac midpoint, so its terminals swing only by i R_on / 2. Its width is the step's trade: R_on is
* 13 ohm at ss_cold, a fifth of the shunt, and every wider switch adds source capacitance that
* the low-gain step cannot afford (300 um stepped 4.2 dB at ss_cold).
xrsp SP SA VSS rppd w=10u l=0.635u b=0
xm11 SA GS SB VSS sg13_lv_nmos w=120u l=0.13u ng=24
xrsn SB SN VSS rppd w=10u l=0.635u b=0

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

* tomix top level
.include tomix_bias.spice
.include tomix_term.spice
.include tomix_gm.spice
.include tomix_quad.spice
.include tomix_load.spice
.include tomix_lobuf.spice
.include tomix_ifbuf.spice

.subckt tomix VDD VSS EN GAIN RFP RFN LOP LON IFP IFN

* BLOCKS
xbias VDD VSS EN GAIN PD GS IB_GM IB_CT IB_LO IB_SF tomix_bias
xterm VDD VSS RFP RFN IB_CT PD VQG tomix_term
xgm VSS RFP RFN DP DN IB_GM PD GS tomix_gm
xquad DP DN LQP LQN IFXP IFXN VSS tomix_quad
xload VDD VSS IFXP IFXN tomix_load
xlobuf VDD VSS VQG LOP LON LQP LQN IB_LO PD tomix_lobuf
xifbuf VDD VSS IFXP IFXN IFP IFN IB_SF PD tomix_ifbuf

* ESTIMATED WIRE LOADS
* From a floor plan with the quad between the pair and the loads, LO buffer beside the quad
xw1 RFP VSS cparasitic c=15f
xw2 RFN VSS cparasitic c=15f
xw3 DP VSS cparasitic c=12f
xw4 DN VSS cparasitic c=12f
xw5 LQP VSS cparasitic c=20f
xw6 LQN VSS cparasitic c=20f
xw7 IFXP VSS cparasitic c=25f
xw8 IFXN VSS cparasitic c=25f
xw9 IFP VSS cparasitic c=30f
xw10 IFN VSS cparasitic c=30f
xw11 IB_GM VSS cparasitic c=10f
xw12 IB_CT VSS cparasitic c=10f
xw13 IB_LO VSS cparasitic c=15f
xw14 IB_SF VSS cparasitic c=15f
xw15 VQG VSS cparasitic c=20f
xw16 PD VSS cparasitic c=40f
xw17 GS VSS cparasitic c=20f
.ends tomix

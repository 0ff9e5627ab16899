* RF termination and centre-tap bias
.subckt tomix_term VDD VSS RFP RFN IB_CT PD

* TERMINATION
xr1 RFP CT VSS rppd w=6u l=1u b=0
xr2 RFN CT VSS rppd w=6u l=1u b=0

* CT DRIVER
* Class-A PMOS source, 1:10 from IB_CT. 0.65 mA charges the RF coupling caps within the
* wake-up time; gm/ID 12 keeps it saturated with 0.25 V across it at ss_cold.
xm1 IB_CT IB_CT VDD VDD sg13_lv_pmos w=16u l=0.35u ng=4
xm2 CT IB_CT VDD VDD sg13_lv_pmos w=160u l=0.35u ng=32

* CT REPLICA
* M5 at the same current density over an rppd instead of a replica sink. I x R from the
* reference is near constant, so the gm sinks get V_DS = 0.2 V at every corner. Width is M5 x 0.6, the ratio of the
* CT current to the sink current that the bias delivers.
xm3 CT CT RS VSS sg13_lv_nmos w=36u l=0.13u ng=8
xr3 RS VSS VSS rppd w=2u l=2.38u b=0

* BYPASS AND CLAMP
xc1 CT VSS cap_cmim w=36.5u l=36.5u
xm4 CT PD VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends tomix_term

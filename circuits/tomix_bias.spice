.subckt tomix_bias VDD VSS EN GAIN PD GS IB_GM IB_CT IB_LO IB_SF

* ENABLE INVERTERS
xpdn PD EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; drives 0.1 pF of clamp gates outside
xpdp PD EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xenn ENI PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; internal enable, light load
xenp ENI PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* GAIN INVERTERS
* Static CMOS on the supply, so GS holds in power-down too and draws no current in either state.
xgn GB GAIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp GB GAIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xgsn GS GB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1          ; 0.2 pF of switch gate in under 1 ns
xgsp GS GB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* NMOS FOOTER
* Every NMOS source of the core and mirrors returns through this switch. Long-L NMOS
* leaks several nA per um at ff and 85 C, so the stack is opened in power-down.
xfoot NSRC ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4      ; minimum L, 7.7 mV at 115 uA typical

* BETA MULTIPLIER CORE
xp2 PB PB VDD VDD sg13_lv_pmos w=6u l=1u ng=2               ; long L for mirror accuracy, 3 um fingers interdigitated with xp1
xp1 NA PB VDD VDD sg13_lv_pmos w=6u l=1u ng=2
xn1 NA NA NSRC VSS sg13_lv_nmos w=10u l=1u ng=1            ; weak inversion, 10 um2 for matching
xn2 ND2 NA RTOP VSS sg13_lv_nmos w=80u l=1u ng=8          ; 8 units of xn1, delta V_GS = n Vt ln 8
xn2c PB2 NC ND2 VSS sg13_lv_nmos w=10u l=0.5u ng=2          ; cascode, removes DIBL supply sensitivity of xn2
* R1 sets the PTAT current, 2.2 uA typical. It is drawn as six strips in series, and each strip
* end adds about 70 ohm of rppd head resistance, so the strips are 9.77 um for the 30.61 kohm of
* one 60 um strip at tt.
xr1a RTOP R1A VSS rppd w=0.5u l=9.77u b=0
xr1b R1A R1B VSS rppd w=0.5u l=9.77u b=0
xr1c R1B R1C VSS rppd w=0.5u l=9.77u b=0
xr1d R1C R1D VSS rppd w=0.5u l=9.77u b=0
xr1e R1D R1E VSS rppd w=0.5u l=9.77u b=0
xr1f R1E NSRC VSS rppd w=0.5u l=9.77u b=0

* CASCODE BIAS
xpcb NC PB VDD VDD sg13_lv_pmos w=12u l=1u ng=4               ; 3 um fingers as every PB mirror
xncb NC NC NSRC VSS sg13_lv_nmos w=1u l=4u ng=1             ; strong inversion, NC about 0.56 V

* V_GS/R_B BRANCH
* xm1 holds its own V_GS across xrb through the follower xm2. The xm2 drain also carries
* the PTAT copy, so the sum lands in the PS diode.
xi1 NY PB VDD VDD sg13_lv_pmos w=6u l=1u ng=2               ; PTAT bias of xm1
xm1 NY NX NSRC VSS sg13_lv_nmos w=40u l=2u ng=4             ; deep weak inversion, V_GS follows temperature more than process
xm2 PS2 NY NX VSS sg13_lv_nmos w=20u l=0.5u ng=4            ; follower, 14 uA typical
* R_B weighs the V_GS share. Two 10.86 um strips in series give the 22 um strip's 11.31 kohm at tt.
xrba NX RB1 VSS rppd w=0.5u l=10.86u b=0
xrbb RB1 NSRC VSS rppd w=0.5u l=10.86u b=0

* SUMMING MIRRORS
xn3c PS2 NC ND3 VSS sg13_lv_nmos w=10u l=0.5u ng=2          ; cascode as xn2c
xn3 ND3 NA NSRC VSS sg13_lv_nmos w=40u l=1u ng=4          ; 4 units of xn1, PTAT share
* xps, xpns and the three output mirrors share 1 um fingers in one interdigitated row, so the
* ratios are whole finger counts (5, 3, 20, 34, 48).
xps PS PS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=5             ; short L keeps the PS line fast
xpns NS PS VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3
xns NS NS NSRC VSS sg13_lv_nmos w=12u l=1u ng=5            ; 0.6 x the xps current at the xoct finger density

* OUTPUTS
xogm IB_GM PS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=20       ; 4 x xps
xolo IB_LO PS VDD VDD sg13_lv_pmos w=34u l=0.5u ng=34       ; 6.8 x xps
xosf IB_SF PS VDD VDD sg13_lv_pmos w=48u l=0.5u ng=48       ; 9.6 x xps

* CT OUTPUT
* IB_CT sits a PMOS V_SG below VDD, so the copy is cascoded to keep CT off the supply.
xoct CT3 NS NSRC VSS sg13_lv_nmos w=62.4u l=1u ng=26        ; 5.2 x xns, 68 uA typical
xoctc CT2 NC CT3 VSS sg13_lv_nmos w=60u l=0.5u ng=12

* START-UP
* The pull-up is compared against a copy of the xn1 current, so the injector conducts
* whenever the core runs below about half its current, in DC as well.
xsup NST PD VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1          ; about 1 uA, off in power-down, 0.3 um the least drawable finger
xsen NST NA NSRC VSS sg13_lv_nmos w=15u l=1u ng=1        ; 1.5 x xn1
xkick NST ENI cap_cmim w=4u l=4u                            ; lifts NST on the enable edge instead of waiting for xsup
xinj PB NST NSRC VSS sg13_lv_nmos w=0.3u l=1u ng=1          ; weak injector limits the overshoot

* POWER-DOWN CLAMPS
* The drains held at VDD in power-down reach the long-L NMOS only through minimum-length
* switches, because the footer alone is bypassed by the NMOS diodes clamped to VSS.
xspb PB ENI PB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsps PS ENI PS2 VSS sg13_lv_nmos w=4u l=0.13u ng=1          ; 38 mV typical, low overdrive
xsct IB_CT ENI CT2 VSS sg13_lv_nmos w=5u l=0.13u ng=1       ; 0.13 V typical, IB_CT still sits near 0.7 V
xcpb PB ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xcps PS ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcct IB_CT ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       ; IB_CT is a PMOS mirror gate in the termination
xcna NA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcnc NC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcny NY PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcns NS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcst NST PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tomix_bias

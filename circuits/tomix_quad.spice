* Double-balanced switching quad
.subckt tomix_quad DP DN LQP LQN IFXP IFXN VSS

* 0.5 mA each at the LO crossing; width keeps V_GS low for headroom at ss_cold
xm1 IFXP LQP DP VSS sg13_lv_nmos w=32u l=0.13u ng=8
xm2 IFXN LQN DP VSS sg13_lv_nmos w=32u l=0.13u ng=8
xm3 IFXP LQN DN VSS sg13_lv_nmos w=32u l=0.13u ng=8
xm4 IFXN LQP DN VSS sg13_lv_nmos w=32u l=0.13u ng=8
.ends tomix_quad

* Double-balanced switching quad
.subckt tomix_quad DP DN LQP LQN IFXP IFXN VSS

* 0.5 mA each at the LO crossing. Width keeps V_GS and V_DSsat low, because the pair's drain
* sits one quad V_GS below VQG.
xm1 IFXP LQP DP VSS sg13_lv_nmos w=64u l=0.13u ng=16
xm2 IFXN LQN DP VSS sg13_lv_nmos w=64u l=0.13u ng=16
xm3 IFXP LQN DN VSS sg13_lv_nmos w=64u l=0.13u ng=16
xm4 IFXN LQP DN VSS sg13_lv_nmos w=64u l=0.13u ng=16
.ends tomix_quad

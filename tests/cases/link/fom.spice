* ==============================================================================
* fom.spice   fifteen sg13_hv devices among other instances
* ==============================================================================
* sg13_hv_nmos in a comment line is no instance

.subckt fomcell in out vdd vss
XM1  n1  in  vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2  n1  n1  vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM3  n2  n1  vss vss SG13_HV_NMOS w=1u l=0.45u ng=1 m=1
XM4  n2  n2  vdd vdd Sg13_Hv_Pmos w=2u l=0.45u ng=1 m=1
XM5  n3  n2  vss vss sg13_hv_nmos w = 1u l = 0.45u
XM6  n3  n2  vdd vdd sg13_hv_pmos w=2u l=0.45u ; sg13_hv_nmos after the comment mark
XM7  n4  n3  vss vss
+ sg13_hv_nmos w=1u l=0.45u
XM8  n4  n3  vdd vdd sg13_hv_pmos
+ w=2u l=0.45u ng=2 m=4
M9   n5  n4  vss vss sg13_hv_nmos w=1u l=0.45u
M10  n5  n4  vdd vdd sg13_hv_pmos w=2u l=0.45u
XM11 n6  n5  vss vss sg13_hv_nmos w=1u l=0.45u
XM12 n6  n5  vdd vdd sg13_hv_pmos w=2u l=0.45u
XM13 out n6  vss vss sg13_hv_nmos w=1u l=0.45u
XM14 out n6  vdd vdd sg13_hv_pmos w=2u l=0.45u
XM15 vss vss vss vss sg13_hv_nmos w=4u l=1u
XM16 n7  in  vss vss sg13_lv_nmos w=1u l=0.13u
XM17 n7  n7  vdd vdd sg13_lv_pmos w=1u l=0.13u
XR1  in  n7  rhigh w=0.5u l=10u
XC1  out vss cap_cmim w=5u l=5u
.ends fomcell

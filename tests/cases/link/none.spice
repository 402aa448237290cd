* ==============================================================================
* none.spice   low-voltage devices only, no sg13_hv instance
* ==============================================================================

.subckt nonecell in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends nonecell

* ============================================================================
* rf_precharge.spice    Read bitline precharge and keeper
* ============================================================================

.subckt rf_precharge RBL PCH_B SO VDD

XPC  RBL  PCH_B  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u   ; restores 20 fF in under 0.3 ns at ss
XKP  RBL  SO     VDD  VDD  sg13_lv_pmos w=0.15u l=2.00u   ; 9 % of one read stack just above the trip at sf, -40 C, and 22 times the leakage of fifteen stacks 20 mV under VDD at ff

.ends rf_precharge

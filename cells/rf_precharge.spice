* ============================================================================
* rf_precharge.spice    Read bitline precharge and keeper
* ============================================================================

.subckt rf_precharge RBL PCH_B SO VDD

XPC  RBL  PCH_B  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u   ; restores 20 fF in under 0.3 ns at ss
XKP  RBL  SO     VDD  VDD  sg13_lv_pmos w=0.15u l=2.00u   ; 10 % of one read stack at sf, -40 C, and 40 times the leakage of fifteen stacks at ff

.ends rf_precharge

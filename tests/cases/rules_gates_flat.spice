* ============================================================================
* rules_gates_flat.spice    Two fingers in one device line
* ============================================================================
*
* Hand-written test input for tests/test_rules.tcl, beside the layout
* gates_two (two gates on one N+ area).

.subckt top D G S B
XN D G S B sg13_lv_nmos w=2.0u l=0.13u ng=2
.ends top

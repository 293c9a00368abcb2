* ============================================================================
* rules_gates_one.spice    One gate where the layout has two
* ============================================================================
*
* Hand-written test input for tests/test_rules.tcl, beside the layout
* gates_two (two gates on one N+ area).

.subckt top D G S B
XN D G S B sg13_lv_nmos w=2.0u l=0.13u ng=1
.ends top

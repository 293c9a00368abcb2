* ============================================================================
* rules_gates_other.spice    Two gates in a subcircuit of another name
* ============================================================================
*
* Hand-written test input for tests/test_rules.tcl, beside the layout
* gates_two (two gates on one N+ area).

.subckt other D G S B
XN D G S B sg13_lv_nmos w=2.0u l=0.13u ng=2
.ends other

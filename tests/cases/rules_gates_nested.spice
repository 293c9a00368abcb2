* ============================================================================
* rules_gates_nested.spice    Two devices through one level of hierarchy
* ============================================================================
*
* Hand-written test input for tests/test_rules.tcl, beside the layout
* gates_two (two gates on one N+ area).

.subckt half D G S B
XN D G S B sg13_lv_nmos w=2.0u l=0.13u
.ends half

.subckt top D G S B
X1 D G S B half
X2 D G S B
+ half
.ends top

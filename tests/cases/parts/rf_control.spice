* ============================================================================
* rf_control.spice    Stand-in read state
* ============================================================================
*
* Test input for tests/test_bench_parts.tcl: the four read-state cells of
* rf_control among other cells, with comments after them.

.subckt rf_control CLK STROBE_DET RD_EN PCH_B VDDL VSS
XTIE    HIGH  VDDL VSS sg13g2_tiehi
XDETB   DETB   STROBE_DET         VDDL VSS sg13g2_inv_2       ; READ clear
XREAD   READ   CLK HIGH DETB      VDDL VSS sg13g2_dfrbpq_1    ; edge set
XRDEN   RD_EN  READ               VDDL VSS sg13g2_buf_2
XPCH    PCH_B  READ RD_EN         VDDL VSS sg13g2_or2_2
XWREN   WRENN  WRENB CLK          VDDL VSS sg13g2_nor2_1
.ends rf_control

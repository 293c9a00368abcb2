* ============================================================================
* rf_control.spice    Input registers, read state and write timing
* ============================================================================

.subckt rf_control CLK RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4
+ WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 WE MS STROBE_DET
+ RAQ0 RAQ1 RAQ2 RAQ3 WAQ0 WAQ1 WAQ2 WAQ3 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6
+ WDQ7 WDQ8 WDQ9 WDQ10 WDQ11 WDQ12 WDQ13 WDQ14 WDQ15 MSQ RD_EN PCH_B WR_EN
+ WBL_RST_B VDDL VSS

* Tie-high for resets and the read state input
XTIE    HIGH  VDDL VSS sg13g2_tiehi                           ; keeps gates off the rail, one for all

* ----------------------------------------------------------------------------
* Input registers
* ----------------------------------------------------------------------------

XRA0    RAQ0   CLK RA0   HIGH VDDL VSS sg13g2_dfrbpq_1
XRA1    RAQ1   CLK RA1   HIGH VDDL VSS sg13g2_dfrbpq_1
XRA2    RAQ2   CLK RA2   HIGH VDDL VSS sg13g2_dfrbpq_1
XRA3    RAQ3   CLK RA3   HIGH VDDL VSS sg13g2_dfrbpq_1

XWA0    WAQ0   CLK WA0   HIGH VDDL VSS sg13g2_dfrbpq_1
XWA1    WAQ1   CLK WA1   HIGH VDDL VSS sg13g2_dfrbpq_1
XWA2    WAQ2   CLK WA2   HIGH VDDL VSS sg13g2_dfrbpq_1
XWA3    WAQ3   CLK WA3   HIGH VDDL VSS sg13g2_dfrbpq_1

XWD0    WDQ0   CLK WD0   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD1    WDQ1   CLK WD1   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD2    WDQ2   CLK WD2   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD3    WDQ3   CLK WD3   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD4    WDQ4   CLK WD4   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD5    WDQ5   CLK WD5   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD6    WDQ6   CLK WD6   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD7    WDQ7   CLK WD7   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD8    WDQ8   CLK WD8   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD9    WDQ9   CLK WD9   HIGH VDDL VSS sg13g2_dfrbpq_1
XWD10   WDQ10  CLK WD10  HIGH VDDL VSS sg13g2_dfrbpq_1
XWD11   WDQ11  CLK WD11  HIGH VDDL VSS sg13g2_dfrbpq_1
XWD12   WDQ12  CLK WD12  HIGH VDDL VSS sg13g2_dfrbpq_1
XWD13   WDQ13  CLK WD13  HIGH VDDL VSS sg13g2_dfrbpq_1
XWD14   WDQ14  CLK WD14  HIGH VDDL VSS sg13g2_dfrbpq_1
XWD15   WDQ15  CLK WD15  HIGH VDDL VSS sg13g2_dfrbpq_1

XWE     WEQ    CLK WE    HIGH VDDL VSS sg13g2_dfrbpq_1
XMS     MSQ    CLK MS    HIGH VDDL VSS sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* Read state
* ----------------------------------------------------------------------------
* READ is set by every rising CLK and held clear by the level of STROBE_DET,
* not by its edge. If READ powers up set, it holds the replica wordline on and
* the replica precharge off, so the replica bitline falls and STROBE_DET clears
* READ within one read window. The replica is therefore the only clear needed.
* A detector that powers up high holds READ clear until precharge restores the
* replica, where an edge-triggered clear would miss it and lock up. A CLK edge
* that finds STROBE_DET still high skips that one read.

XDETB   DETB   STROBE_DET         VDDL VSS sg13g2_inv_2       ; READ clear
XREAD   READ   CLK HIGH DETB      VDDL VSS sg13g2_dfrbpq_1    ; edge set, level clear
XRDEN   RD_EN  READ               VDDL VSS sg13g2_buf_2       ; 0.18 ns behind RAQ at ss, where the decoder needs 30 ps
XPCH    PCH_B  READ RD_EN         VDDL VSS sg13g2_or2_2       ; x2, rises with READ and falls two stages after RD_EN

* ----------------------------------------------------------------------------
* Write pulse
* ----------------------------------------------------------------------------
* WR_EN opens at CLK falling when WEQ is set and closes when the falling edge
* leaves the delay chain. Five cells keep the shortest pulse (ff, -40 C) long
* enough for the far cell of the drawn column to flip at ss under mismatch.
* CLK high forces WR_EN low, so WEQ changes at the rising edge cannot reach it.

XWDLY1  CLKD1  CLK                VDDL VSS sg13g2_dlygate4sd3_1   ; longest delay per device in the kit
XWDLY2  CLKD2  CLKD1              VDDL VSS sg13g2_dlygate4sd3_1
XWDLY3  CLKD3  CLKD2              VDDL VSS sg13g2_dlygate4sd3_1
XWDLY4  CLKD4  CLKD3              VDDL VSS sg13g2_dlygate4sd3_1
XWDLY5  CLKD   CLKD4              VDDL VSS sg13g2_dlygate4sd3_1
XWENB   WRENB  CLKD WEQ           VDDL VSS sg13g2_nand2_1
XWREN   WRENN  WRENB CLK          VDDL VSS sg13g2_nor2_1      ; CLK on the PMOS next to the output for a prompt start
XWRBUF  WR_EN  WRENN              VDDL VSS sg13g2_buf_8       ; 60 um of driver gates, the NOR alone took 1.3 ns to rise at fs

* Write bitline restore
* The restore is off while WEQ is set, from the rising edge of a write cycle
* to the next rising edge without a write. It starts at least 1.7 ns after
* the far wordline has fallen (checker, ss), and a standby with WE low keeps it on.
XRST    WBL_RST_B WEQ             VDDL VSS sg13g2_buf_2       ; 32 restore gates and the wire

.ends rf_control

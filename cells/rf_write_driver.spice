* ============================================================================
* rf_write_driver.spice    Cross-coupled write driver for one column
* ============================================================================

.subckt rf_write_driver WD WR_EN WBL WBLB VDD VSS

* Data inverter
XNI   WDB   WD    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XPI   WDB   WD    VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u

* Pull-down stacks
* WR_EN sits next to the bitline so that WD can settle under a closed switch
* and the inner node is already at VSS when the write starts.
XNE1  WBL   WR_EN WBLM  VSS  sg13_lv_nmos w=1.60u l=0.13u   ; beats the on pull-up at sf, -40 C
XND1  WBLM  WDB   VSS   VSS  sg13_lv_nmos w=1.60u l=0.13u
XNE2  WBLB  WR_EN WBLBM VSS  sg13_lv_nmos w=1.60u l=0.13u
XND2  WBLBM WD    VSS   VSS  sg13_lv_nmos w=1.60u l=0.13u

* Cross-coupled pull-ups
XPX1  WBL   WBLB  VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u   ; far bitline high before the wordline rises
XPX2  WBLB  WBL   VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u

* Hold keepers
* With the PMOS pair they form a latch, so the low bitline stays at VSS
* between writes instead of floating up on leakage.
XNK1  WBL   WBLB  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u   ; minimum, must not slow the rising side
XNK2  WBLB  WBL   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

.ends rf_write_driver

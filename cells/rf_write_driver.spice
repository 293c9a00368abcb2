* ============================================================================
* rf_write_driver.spice    Write driver and bitline restore for one column
* ============================================================================

.subckt rf_write_driver WD WR_EN WBL_RST_B WBL WBLB VDD VSS

* Data and enable inverters
XNI   WDB   WD     VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u   ; least off-current of any width
XPI   WDB   WD     VDD  VDD  sg13_lv_pmos w=0.30u l=0.18u   ; l=0.18u leaks a third of l=0.13u at ff
XNEI  ENB   WR_EN  VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
XPEI  ENB   WR_EN  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u

* Gated data, high only while WR_EN is high
* Each NOR gate drives its stack's lower device. An idle stack then has
* both devices off under the restored bitline, instead of one.
XPG1A G1M   WD     VDD  VDD  sg13_lv_pmos w=0.40u l=0.18u   ; an idle NOR has one PMOS off under VDD, l=0.18u leaks a third
XPG1B G1    ENB    G1M  VDD  sg13_lv_pmos w=0.40u l=0.18u
XNG1A G1    WD     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XNG1B G1    ENB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XPG2A G2M   WDB    VDD  VDD  sg13_lv_pmos w=0.40u l=0.18u
XPG2B G2    ENB    G2M  VDD  sg13_lv_pmos w=0.40u l=0.18u
XNG2A G2    WDB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XNG2B G2    ENB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* Pull-down stacks
XNE1  WBL   WR_EN  WBLM  VSS sg13_lv_nmos w=1.60u l=0.13u   ; beats the on pull-up at sf, -40 C
XND1  WBLM  G1     VSS   VSS sg13_lv_nmos w=1.60u l=0.13u
XNE2  WBLB  WR_EN  WBLBM VSS sg13_lv_nmos w=1.60u l=0.13u
XND2  WBLBM G2     VSS   VSS sg13_lv_nmos w=1.60u l=0.13u

* Cross-coupled pull-ups
XPX1  WBL   WBLB   VDD   VDD sg13_lv_pmos w=0.80u l=0.13u   ; far bitline high before the wordline rises
XPX2  WBLB  WBL    VDD   VDD sg13_lv_pmos w=0.80u l=0.13u

* Restore
XPR1  WBL   WBL_RST_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR2  WBLB  WBL_RST_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u

.ends rf_write_driver

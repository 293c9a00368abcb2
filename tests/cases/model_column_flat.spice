* Flat extraction of a short column: read devices on RWL0, RWL1 and RWL15
.subckt rf_bitcol WWL0 WWL1 WWL15 RWL0 RWL1 RWL15 PCH_B STROBE DOUT VDD
+ VSS
X0 rbl RWL0 xcell0_rm VSS sg13_lv_nmos ad=59f as=0.104p w=0.2u l=0.13u
X1 xcell1_rm RWL1 rbl VSS sg13_lv_nmos ad=0.104p as=59f w=0.2u l=0.13u
X2 xcell15_rm RWL15 rbl VSS sg13_lv_nmos ad=59f as=0.104p w=0.2u
+ l=0.13u
X3 xcell15_rm xcell15_qb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X4 rbl PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
C0 rbl VSS 1.5f
C1 RWL15 rbl 0.05f
.ends

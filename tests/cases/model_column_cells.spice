* Schematic column of rf_cell instances
.subckt rf_bitcol WWL0 WWL15 RWL0 RWL15 WBL WBLB PCH_B STROBE DOUT VDD VSS
XCELL0 WWL0 RWL0 WBL WBLB RBL VDD VSS rf_cell
XCELL15 WWL15 RWL15 WBL WBLB RBL VDD VSS rf_cell
XPCH RBL PCH_B SO VDD rf_precharge
XSEN RBL STROBE DOUT SO VDD VSS rf_sense
.ends rf_bitcol

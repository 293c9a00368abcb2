* ============================================================================
* core_column_fake.spice    Stand-in column with a timed sense node
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. SO crosses
* VDD/2 at the parameter so_at; the bench's RWL15 crosses it at 2.525 ns.
* RBL holds the parameter c_rbl. The precharge charges it from VDD through
* 10 kohm while PCH_B is low before the parameter pch_until, and 10 uA
* discharges it from 2.5 to 4.4 ns.

.subckt rf_bitcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL WBLB PCH_B STROBE DOUT VDD
+ VSS
VSO  SO   VSS PWL(0 0 {so_at - 25p} 0 {so_at + 25p} {vdd})
CRBL RBL  VSS {c_rbl}
BPC  VDD  RBL I = (v(PCH_B) < 0.6 && time < {pch_until}) ? (v(VDD) - v(RBL))/10k : 0
BRD  RBL  VSS I = (time > 2.5n && time < 4.4n) ? 10u : 0
CRWL RWL15 VSS 1f
RDO  DOUT VSS 1k
.ends rf_bitcol

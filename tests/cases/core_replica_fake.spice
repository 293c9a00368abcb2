* ============================================================================
* core_replica_fake.spice    Stand-in replica with a timed detector
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. STROBE_DET
* crosses VDD/2 at the parameter det_at; the bench's RD_EN crosses it at
* 2.525 ns.

.subckt rf_replica RD_EN MS PCH_B STROBE_DET STROBE VDD VSS
VDET STROBE_DET VSS PWL(0 0 {det_at - 25p} 0 {det_at + 25p} {vdd})
VRBL RBLR VSS {vdd}
RSTB STROBE VSS 1k
CEN  RD_EN VSS 1f
.ends rf_replica

rf_cell hold noise margin bench
* ============================================================================
* snm.sp    Hold butterfly curves of one rf_cell
* ============================================================================

.include ../cells/rf_cell.spice

* Hold bias, wordlines low and bitlines high
VDD   vdd  0  {vdd}
X1    0 0 vdd vdd vdd vdd 0 rf_cell

* Storage node drives
* Each drive forces one flattened node of X1 from the top level, so the
* closed cell needs no test ports. The idle drive is parked behind 1 TOhm,
* which loads its node by about 1 pA.
VSWQ   sweep_q    0  0
EQ     drive_q    0  sweep_q   0  {vdd}
RQ     drive_q    x1.q   1
VSWQB  sweep_qb   0  0
EQB    drive_qb   0  sweep_qb  0  {vdd}
RQB    drive_qb   x1.qb  1e12

* Both sweeps run in one deck to keep one mismatch sample. The curves go to
* the run folder for scripts/snm.tcl, which prints hold_snm_mv.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Q forced, QB responds
dc vswq 0 1 0.0005
wrdata snm_vtc_q.txt v(x1.q) v(x1.qb)

* QB forced, Q responds
alter rq = 1e12
alter rqb = 1
dc vswqb 0 1 0.0005
wrdata snm_vtc_qb.txt v(x1.qb) v(x1.q)
.endc
.end

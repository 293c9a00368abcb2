rf_bitcol standby leakage bench
* ============================================================================
* leakage.sp    Standby leakage of one column per bit
* ============================================================================

.include ../netlists/rf_bitcol.spice
.include ../cells/rf_cell.spice

* Supplies
* The column, the write driver and a reference cell return to ground through
* their own sources, so each current is read apart from the others.
VDD  vdd  0 {vdd}
VSSC vssc 0 0
VSSW vssw 0 0
VSSR vssr 0 0
VRBR rbl_ref 0 {vdd}

* Write of 0 into every row, then standby
* All sixteen write wordlines rise while the driver pulls WBL low. The
* restore comes on once the wordlines and WR_EN have fallen.
VWWL wwl_src 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
RWWL wwl_src wwl 100
RRWL rwl 0 100
VWEN wen_src 0 PWL(0 0 1.5n 0 1.6n {vdd} 5.5n {vdd} 5.6n 0)
RWEN wen_src wr_en 500
VRST rst_src 0 PWL(0 {vdd} 6n {vdd} 6.1n 0)
RRST rst_src wbl_rst_b 500
VWD  wd_src 0 0
RWD  wd_src wd 500

* Precharge on, strobe closes the sense latch on the precharged bitline
VPCH pch_src 0 0
RPCH pch_src pch_b 500
VSTB stb_src 0 PWL(0 0 7n 0 7.1n {vdd})
RSTB stb_src strobe 500

* Column, write driver and reference cell
XCOL wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wbl wblb pch_b strobe dout vdd vssc rf_bitcol
XWD  wd wr_en wbl_rst_b wbl wblb vdd vssw rf_write_driver
XREF wwl rwl wbl wblb rbl_ref vdd vssr rf_cell
XCD  dout 0 cparasitic c=10f

.tran 20p 100n
.save v(vdd) i(VSSC) i(VSSW) i(VSSR) v(wbl) v(wblb) v(dout)
.save v(xcol.xcell0_q) v(xcol.xcell0_qb) v(xcol.xcell15_q) v(xcol.xcell15_qb)
.save v(xref.q) v(xref.qb)

.control
run
let supply = v(vdd)[0]
let half = supply/2

* Settled standby window
meas tran i_column avg i(VSSC) from=80n to=100n
meas tran i_driver avg i(VSSW) from=80n to=100n
meas tran i_cell   avg i(VSSR) from=80n to=100n
let per_bit_na = i_column*1e9/16
let driver_na  = i_driver*1e9
let cell_na    = i_cell*1e9

* State at the end of the window
meas tran q0    find v(xcol.xcell0_q)   at=100n
meas tran qb0   find v(xcol.xcell0_qb)  at=100n
meas tran q15   find v(xcol.xcell15_q)  at=100n
meas tran qb15  find v(xcol.xcell15_qb) at=100n
meas tran qref  find v(xref.q)          at=100n
meas tran dout1 find v(dout)            at=100n
meas tran wbl1  find v(wbl)             at=100n
meas tran wblb1 find v(wblb)            at=100n
let state_errors = (q0 gt half) + (qb0 lt half) + (q15 gt half) + (qb15 lt half)
let state_errors = state_errors + (qref gt half) + (dout1 lt half)
let state_errors = state_errors + (wbl1 lt 0.9*supply) + (wblb1 lt 0.9*supply)

echo "per_bit_na = $&per_bit_na"
echo "driver_na = $&driver_na"
echo "cell_na = $&cell_na"
echo "state_errors = $&state_errors"
rusage all
.endc
.end

rf_bitcol standby leakage bench
* ============================================================================
* leakage.sp    Standby leakage of one column per bit
* ============================================================================

.include ../netlists/rf_bitcol.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_precharge.spice
.include ../cells/rf_sense.spice
.include ../cells/rf_replica.spice

* Supplies
* The column, the write driver, a reference cell, a reference sense stage and
* the replica return to ground through their own sources, so each current is
* read apart from the others.
VDD  vdd  0 {vdd}
VSSC vssc 0 0
VSSW vssw 0 0
VSSR vssr 0 0
VSSS vsss 0 0
VSSP vssp 0 0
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

* Standby windows and the reads between them
* The strobe state starts clear, as a part may power up and stay
* unclocked, and the first window measures whatever state the column then
* settles in. A read-0 of row 15 at 5 us leaves the strobe state set with
* DOUT low for the second window, and a read with no wordline at 10 us
* leaves DOUT high for the third. Stacked off devices need microseconds to
* reach their standby bias, so each window closes 5 us after its last edge.
VPCH pch_src 0 PWL(0 0 5000n 0 5000.1n {vdd} 5003.6n {vdd} 5003.7n 0
+ 10000n 0 10000.1n {vdd} 10003.6n {vdd} 10003.7n 0)
RPCH pch_src pch_b 500
VREN ren_src 0 PWL(0 0 5000.1n 0 5000.2n {vdd} 5003.2n {vdd} 5003.3n 0
+ 10000.1n 0 10000.2n {vdd} 10003.2n {vdd} 10003.3n 0)
RREN ren_src rd_en 500
VRWL rwl_src 0 PWL(0 0 5000.3n 0 5000.4n {vdd} 5003.4n {vdd} 5003.5n 0)
RRWL15 rwl_src rwl15 100
VMS  ms_src 0 0
RMS  ms_src ms 500

* Column, write driver, replica and reference cell
XCOL wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl15
+ wbl wblb pch_b strobe dout vdd vssc rf_bitcol
XWD  wd wr_en wbl_rst_b wbl wblb vdd vssw rf_write_driver
XREP rd_en ms pch_b strobe_det strobe vdd vssp rf_replica
XREF wwl rwl wbl wblb rbl_ref vdd vssr rf_cell
XCD  dout 0 cparasitic c=10f

* Reference sense stage
* A copy of the column's sense path on its own bitline, read through one
* cell of row 15, whose sense stage returns through VSSS.
XSCL wwl rwl15 wbl wblb rbl_sense vdd 0 rf_cell
XSPC rbl_sense pch_b so_sense vdd rf_precharge
XSEN rbl_sense strobe dout_sense so_sense vdd vsss rf_sense
XCDS dout_sense 0 cparasitic c=10f

* Every cell starts at 0, the data that the write then drives. All rows
* are written at once, and from a start at 1 the sixteen cells and both
* reference cells held the write bitlines against the driver at ff, -40 C,
* 1.32 V.
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd}
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}
.ic v(xref.q)=0 v(xref.qb)={vdd} v(xscl.q)=0 v(xscl.qb)={vdd}

* Strobe state clear, and DOUT low in both output latches, the worse of
* the two while a latch holds
.ic v(xrep.state_b)={vdd} v(xrep.state)=0
.ic v(dout)=0 v(xcol.xsen_db)={vdd} v(dout_sense)=0 v(xsen.db)={vdd}

.tran 1n 15u 0 0.1u
.save v(vdd) i(VSSC) i(VSSW) i(VSSR) i(VSSS) v(wbl) v(wblb) v(dout) v(dout_sense)
.save v(xref.q) v(xref.qb) v(strobe)

.control
run
let supply = v(vdd)[0]
let half = supply/2

* Settled standby windows: after power-up, after a read-0, after a read-1
meas tran i_column_powerup avg i(VSSC) from=4u  to=5u
meas tran i_column_low     avg i(VSSC) from=9u  to=10u
meas tran i_column_high    avg i(VSSC) from=14u to=15u
meas tran i_sense_powerup  avg i(VSSS) from=4u  to=5u
meas tran i_sense_low      avg i(VSSS) from=9u  to=10u
meas tran i_sense_high     avg i(VSSS) from=14u to=15u
meas tran i_driver         avg i(VSSW) from=14u to=15u
meas tran i_cell           avg i(VSSR) from=14u to=15u
let i_column = i_column_powerup
if i_column_low > i_column
  let i_column = i_column_low
end
if i_column_high > i_column
  let i_column = i_column_high
end
let i_sense = i_sense_powerup
if i_sense_low > i_sense
  let i_sense = i_sense_low
end
if i_sense_high > i_sense
  let i_sense = i_sense_high
end
let per_bit_na         = i_column*1e9/16
let powerup_per_bit_na = i_column_powerup*1e9/16
let sense_na           = i_sense*1e9
let driver_na          = i_driver*1e9
let cell_na            = i_cell*1e9

* Strobe before the first read, and the state after each read
meas tran strobe_powerup find v(strobe)     at=4.99u
meas tran dout_low       find v(dout)       at=9.99u
meas tran dout_high      find v(dout)       at=15u
meas tran sense_low      find v(dout_sense) at=9.99u
meas tran sense_high     find v(dout_sense) at=15u
meas tran qref           find v(xref.q)     at=15u
meas tran wbl1           find v(wbl)        at=15u
meas tran wblb1          find v(wblb)       at=15u
let state_errors = (dout_low gt half) + (dout_high lt half) + (sense_low gt half) + (sense_high lt half)
let state_errors = state_errors + (qref gt half) + (wbl1 lt 0.9*supply) + (wblb1 lt 0.9*supply)
let strobe_powerup_mv = strobe_powerup*1e3

echo "per_bit_na = $&per_bit_na"
echo "powerup_per_bit_na = $&powerup_per_bit_na"
echo "sense_na = $&sense_na"
echo "driver_na = $&driver_na"
echo "cell_na = $&cell_na"
echo "strobe_powerup_mv = $&strobe_powerup_mv"
echo "state_errors = $&state_errors"
rusage all
.endc
.end

rf_bitcol far-row read 0 bench
* ============================================================================
* core_column.sp    Far-row read 0 on the drawn column
* ============================================================================

.include ../netlists/rf_bitcol.spice

* Supplies
VDD  vdd  0 {vdd}

* Every cell written to 0 in the first nanosecond
* All sixteen read stacks then hold RD on, so the fifteen unselected rows
* leak into RBL through RDaux while row 15 reads.
VWWL wwl_src 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
RWWL wwl_src wwl 100
VWBL wbl_src 0 0
RWBL wbl_src wbl 200
VWBN wblb_src 0 {vdd}
RWBN wblb_src wblb 200

* Precharge ends at 2 ns and row 15 reads from 2.5 ns to 4.6 ns. The strobe
* closes the sense stage at 4.5 ns, and the precharge restores RBL from 5 ns,
* where the supply's charge gives RBL's capacitance.
VPCH pch_src 0 PWL(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0)
RPCH pch_src pch_b 100
VRWL rwl_src 0 PWL(0 0 2.5n 0 2.55n {vdd} 4.6n {vdd} 4.65n 0)
RRWL rwl_src rwl15 100
RIDL rwl_idle 0 100
VSTB stb_src 0 PWL(0 0 4.5n 0 4.55n {vdd})
RSTB stb_src strobe 100

* Column, DOUT into a flop's input and its wire
XCOL wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl15
+ wbl wblb pch_b strobe dout vdd 0 rf_bitcol
CD   dout 0 10f

.tran 2p 7.5n
.save v(vdd) v(rwl15) v(xcol.so) v(xcol.rbl) v(dout) i(VDD)

.control
run
let half = v(vdd)[0]/2
meas tran t_rwl when v(rwl15)=half rise=1
meas tran t_so when v(xcol.so)=half rise=1
let rwl_to_so_ps = (t_so - t_rwl)*1e12
echo "rwl_to_so_ps = $&rwl_to_so_ps"
* RBL's capacitance from the charge that restores it, as rfail.sp finds it
* for the column with estimated wires
meas tran v_low find v(xcol.rbl) at=5.0n
meas tran v_high find v(xcol.rbl) at=7.5n
meas tran q_restore integ i(VDD) from=5.0n to=7.5n
let c_rbl_ff = -q_restore/(v_high - v_low)*1e15
echo "c_rbl_ff = $&c_rbl_ff"
.endc
.end

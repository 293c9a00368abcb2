rf_cell and sense path standby leakage split by device
* ============================================================================
* leakage_split.sp    Standby leakage of the cell and sense path by device
* ============================================================================

.include ../cells/rf_cell.spice
.include ../cells/rf_precharge.spice
.include ../cells/rf_sense.spice

* Supplies and standby bias
* Each cell returns through its own source. Both write bitlines and every
* read bitline rest at VDD, both wordlines low.
VDD   vdd   0 {vdd}
VSS0  vss0  0 0
VSS1  vss1  0 0
VSSH  vssh  0 0
VSSL  vssl  0 0
VRBL0 rbl0  0 {vdd}
VRBL1 rbl1  0 {vdd}
RRWL  rwl   0 100

* Write of 0 into cell 0 and 1 into cell 1, then both bitlines restored
VWWL wwl_src  0 PWL(0 0 1.2n 0 1.3n {vdd} 2.7n {vdd} 2.8n 0)
RWWL wwl_src  wwl 100
VB0  wb0_src  0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
RB0  wb0_src  wbl0 500
VN0  wn0_src  0 {vdd}
RN0  wn0_src  wblb0 500
VB1  wb1_src  0 {vdd}
RB1  wb1_src  wbl1 500
VN1  wn1_src  0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
RN1  wn1_src  wblb1 500

XC0  wwl rwl wbl0 wblb0 rbl0 vdd vss0 rf_cell
XC1  wwl rwl wbl1 wblb1 rbl1 vdd vss1 rf_cell

* Two sense paths, one left with DOUT high and one read as 0
* Both read cells store 0. Only the second one's read wordline rises, so the
* strobe at 6.5 ns latches a 1 in the first path and a 0 in the second.
VSTB stb_src  0 PWL(0 0 6.5n 0 6.6n {vdd})
RSTB stb_src  strobe 500
VPCH pch_src  0 PWL(0 0 4n 0 4.1n {vdd} 7n {vdd} 7.1n 0)
RPCH pch_src  pch_b 500
VRWL rwl_src  0 PWL(0 0 4.2n 0 4.3n {vdd} 6.8n {vdd} 6.9n 0)
RRWR rwl_src  rwl_read 100

XCHIGH  wwl rwl      wbl0 wblb0 rbl_high vdd 0 rf_cell
XPHIGH  rbl_high pch_b so_high vdd rf_precharge
XSHIGH  rbl_high strobe dout_high so_high vdd vssh rf_sense
XCDHIGH dout_high 0 cparasitic c=10f

XCLOW   wwl rwl_read wbl0 wblb0 rbl_low vdd 0 rf_cell
XPLOW   rbl_low pch_b so_low vdd rf_precharge
XSLOW   rbl_low strobe dout_low so_low vdd vssl rf_sense
XCDLOW  dout_low 0 cparasitic c=10f

* Stacked off devices need microseconds to reach their standby bias, so the
* figures come from the last microsecond of a 10 us run.
.tran 1n 10u 0 0.1u

* Device currents
* Each device's channel current (ids), gate current (ige) and gate drive
* (vgs) come from the PSP model's operating-point vectors, averaged over the
* last microsecond. A device counts its channel current as leakage when its
* gate drive is under VDD/2. In a stack of off devices only the one at the
* rail is listed, so that the stack's current is taken once. Every device
* adds its gate current.
.control
save v(vdd) i(VSS0) i(VSS1) i(VSSH) i(VSSL) v(dout_high) v(dout_low) v(xc0.q) v(xc1.q)
foreach cell xc0 xc1
  foreach device xpd1 xpd2 xax1 xax2 xra xrd
    save @n.{$cell}.{$device}.nsg13_lv_nmos[ids] @n.{$cell}.{$device}.nsg13_lv_nmos[ige] @n.{$cell}.{$device}.nsg13_lv_nmos[vgs]
  end
  foreach device xpu1 xpu2
    save @n.{$cell}.{$device}.nsg13_lv_pmos[ids] @n.{$cell}.{$device}.nsg13_lv_pmos[ige] @n.{$cell}.{$device}.nsg13_lv_pmos[vgs]
  end
end
foreach path xshigh xslow
  foreach device xsn1 xsn2 xin xt1nc xt1nd xm1n1 xm1n2 xf1nc xf1n1 xf1n2 xt2nc xt2n1 xt2n2 xi5n1 xi5n2 xf2nc xf2nd
    save @n.{$path}.{$device}.nsg13_lv_nmos[ids] @n.{$path}.{$device}.nsg13_lv_nmos[ige] @n.{$path}.{$device}.nsg13_lv_nmos[vgs]
  end
  foreach device xsh xsp xip xt1pd xt1pc xm1p xf1pd xf1pc xt2pd xt2pc xi5p xf2pd xf2pc
    save @n.{$path}.{$device}.nsg13_lv_pmos[ids] @n.{$path}.{$device}.nsg13_lv_pmos[ige] @n.{$path}.{$device}.nsg13_lv_pmos[vgs]
  end
end
foreach path xphigh xplow
  foreach device xpc xkp
    save @n.{$path}.{$device}.nsg13_lv_pmos[ids] @n.{$path}.{$device}.nsg13_lv_pmos[ige] @n.{$path}.{$device}.nsg13_lv_pmos[vgs]
  end
end
run

let supply = v(vdd)[0]
let half = supply/2
let window = time ge 9e-6
let span = mean(window)
let worst_cell_na = 0
let worst_data = 0
let state_errors = (v(xc0.q)[length(time)-1] gt half) + (v(xc1.q)[length(time)-1] lt half)

* Cell storing 0, then cell storing 1
* RDaux leaks only while RD is on, and with RD off the stack is listed at RD.
foreach data 0 1
  let gate = 0
  let pull_down = 0
  foreach device xpd1 xpd2
    let drive = mean(@n.xc{$data}.{$device}.nsg13_lv_nmos[vgs]*window)/span
    let pull_down = pull_down + abs(mean(@n.xc{$data}.{$device}.nsg13_lv_nmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xc{$data}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  let access = 0
  foreach device xax1 xax2
    let drive = mean(@n.xc{$data}.{$device}.nsg13_lv_nmos[vgs]*window)/span
    let access = access + abs(mean(@n.xc{$data}.{$device}.nsg13_lv_nmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xc{$data}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  let pull_up = 0
  foreach device xpu1 xpu2
    let drive = mean(@n.xc{$data}.{$device}.nsg13_lv_pmos[vgs]*window)/span
    let pull_up = pull_up + abs(mean(@n.xc{$data}.{$device}.nsg13_lv_pmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xc{$data}.{$device}.nsg13_lv_pmos[ige]*window)/span)
  end
  let drive = mean(@n.xc{$data}.xrd.nsg13_lv_nmos[vgs]*window)/span
  let rd = abs(mean(@n.xc{$data}.xrd.nsg13_lv_nmos[ids]*window)/span)*(drive lt half)
  let rd_on = drive gt half
  let drive = mean(@n.xc{$data}.xra.nsg13_lv_nmos[vgs]*window)/span
  let rdaux = abs(mean(@n.xc{$data}.xra.nsg13_lv_nmos[ids]*window)/span)*(drive lt half)*rd_on
  let gate = gate + abs(mean(@n.xc{$data}.xrd.nsg13_lv_nmos[ige]*window)/span)
  let gate = gate + abs(mean(@n.xc{$data}.xra.nsg13_lv_nmos[ige]*window)/span)
  let total = (pull_down + access + pull_up + rdaux + rd + gate)*1e9
  let returned = mean(i(VSS{$data})*window)/span*1e9
  let pull_down = pull_down*1e9
  let access = access*1e9
  let pull_up = pull_up*1e9
  let rdaux = rdaux*1e9
  let rd = rd*1e9
  let gate = gate*1e9
  echo "cell{$data}_pull_down_na = $&pull_down"
  echo "cell{$data}_access_na = $&access"
  echo "cell{$data}_pull_up_na = $&pull_up"
  echo "cell{$data}_rdaux_na = $&rdaux"
  echo "cell{$data}_rd_na = $&rd"
  echo "cell{$data}_gate_na = $&gate"
  echo "cell{$data}_total_na = $&total"
  echo "cell{$data}_vss_na = $&returned"
  if total gt worst_cell_na
    let worst_cell_na = total
    let worst_data = $data
  end
end
echo "worst_data = $&worst_data"
echo "worst_cell_na = $&worst_cell_na"

* Sense path with DOUT high, then with DOUT low
let worst_path_na = 0
foreach level high low
  let gate = 0
  let drive = mean(@n.xs{$level}.xsh.nsg13_lv_pmos[vgs]*window)/span
  let inverter = abs(mean(@n.xs{$level}.xsh.nsg13_lv_pmos[ids]*window)/span)*(drive lt half)
  let gate = gate + abs(mean(@n.xs{$level}.xsh.nsg13_lv_pmos[ige]*window)/span)
  let gate = gate + abs(mean(@n.xs{$level}.xsp.nsg13_lv_pmos[ige]*window)/span)
  foreach device xsn1 xsn2
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  let drive = mean(@n.xs{$level}.xip.nsg13_lv_pmos[vgs]*window)/span
  let strobe_phase = abs(mean(@n.xs{$level}.xip.nsg13_lv_pmos[ids]*window)/span)*(drive lt half)
  let gate = gate + abs(mean(@n.xs{$level}.xip.nsg13_lv_pmos[ige]*window)/span)
  let gate = gate + abs(mean(@n.xs{$level}.xin.nsg13_lv_nmos[ige]*window)/span)
  let latch_p = 0
  foreach device xt1pc xm1p xf1pd
    let drive = mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[vgs]*window)/span
    let latch_p = latch_p + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[ige]*window)/span)
  end
  let latch_n = 0
  foreach device xt1nd xm1n2 xf1n2
    let drive = mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[vgs]*window)/span
    let latch_n = latch_n + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  foreach device xt1pd xf1pc
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[ige]*window)/span)
  end
  foreach device xt1nc xm1n1 xf1nc xf1n1
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  let output_p = 0
  foreach device xt2pd xi5p xf2pd
    let drive = mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[vgs]*window)/span
    let output_p = output_p + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[ige]*window)/span)
  end
  let output_n = 0
  foreach device xt2n2 xi5n2 xf2nd
    let drive = mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[vgs]*window)/span
    let output_n = output_n + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ids]*window)/span)*(drive lt half)
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  foreach device xt2pc xf2pc
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_pmos[ige]*window)/span)
  end
  foreach device xt2nc xt2n1 xi5n1 xf2nc
    let gate = gate + abs(mean(@n.xs{$level}.{$device}.nsg13_lv_nmos[ige]*window)/span)
  end
  let sense_gate = gate
  let gate = 0
  let gate = gate + abs(mean(@n.xp{$level}.xpc.nsg13_lv_pmos[ige]*window)/span)
  let precharge = gate
  let gate = 0
  let gate = gate + abs(mean(@n.xp{$level}.xkp.nsg13_lv_pmos[ige]*window)/span)
  let keeper = gate
  let latch = (latch_p + latch_n)*1e9
  let output = (output_p + output_n)*1e9
  let inverter = inverter*1e9
  let strobe_phase = strobe_phase*1e9
  let sense_gate = sense_gate*1e9
  let precharge = precharge*1e9
  let keeper = keeper*1e9
  let sense = inverter + strobe_phase + latch + output + sense_gate
  let path = sense + precharge + keeper
  echo "{$level}_inverter_na = $&inverter"
  echo "{$level}_strobe_phase_na = $&strobe_phase"
  echo "{$level}_sense_latch_na = $&latch"
  echo "{$level}_output_na = $&output"
  echo "{$level}_sense_gate_na = $&sense_gate"
  echo "{$level}_sense_na = $&sense"
  echo "{$level}_precharge_gate_na = $&precharge"
  echo "{$level}_keeper_gate_na = $&keeper"
  echo "{$level}_path_na = $&path"
  if path gt worst_path_na
    let worst_path_na = path
  end
end
let returned_high = mean(i(VSSH)*window)/span*1e9
let returned_low = mean(i(VSSL)*window)/span*1e9
let state_errors = state_errors + (v(dout_high)[length(time)-1] lt half) + (v(dout_low)[length(time)-1] gt half)
echo "high_sense_vss_na = $&returned_high"
echo "low_sense_vss_na = $&returned_low"
echo "worst_path_na = $&worst_path_na"
echo "state_errors = $&state_errors"
rusage all
.endc
.end

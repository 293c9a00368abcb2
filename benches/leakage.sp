rf_bitcol standby leakage bench
* ============================================================================
* leakage.sp    Standby leakage of one column per bit
* ============================================================================

.include ../netlists/rf_bitcol.spice

* Supplies, the write driver on its own source
* The column's ground returns through VSSC, so its current includes the
* access leakage that the held write bitlines feed into the cells.
VDD  vdd  0 {vdd}
VDDW vddw 0 {vdd}
VSSC vssc 0 0

* Wordlines held low
RWL  wl 0 100

* Control inputs through their drivers' impedance
VPCH pch_src 0 0
RPCH pch_src pch_b 500
VSTB stb_src 0 PWL(0 0 4n 0 4.1n {vdd})
RSTB stb_src strobe 500
VWD  wd_src 0 {vdd}
RWD  wd_src wd 500
VWEN wen_src 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
RWEN wen_src wr_en 500

* Column and write driver
* Every cell stores 0 while the write bitlines hold 1, so each read stack
* and both access devices of every cell leak.
XCOL wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wbl wblb pch_b strobe dout vdd vssc rf_bitcol
XWD  wd wr_en wbl wblb vddw 0 rf_write_driver
XCD  dout 0 cparasitic c=10f

.ic v(xcol.xcell0.q)=0  v(xcol.xcell0.qb)={vdd}  v(xcol.xcell1.q)=0  v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0  v(xcol.xcell2.qb)={vdd}  v(xcol.xcell3.q)=0  v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0  v(xcol.xcell4.qb)={vdd}  v(xcol.xcell5.q)=0  v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0  v(xcol.xcell6.qb)={vdd}  v(xcol.xcell7.q)=0  v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0  v(xcol.xcell8.qb)={vdd}  v(xcol.xcell9.q)=0  v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

.tran 10p 40n
.save v(vdd) i(VDD) i(VDDW) i(VSSC) v(xcol.xcell15.q) v(wbl) v(dout)

.control
run
* Settled window after the write driver and the latches are set
meas tran i_column avg i(VSSC) from=30n to=40n
meas tran i_vdd avg i(VDD) from=30n to=40n
meas tran i_driver avg i(VDDW) from=30n to=40n
meas tran q_end find v(xcol.xcell15.q) at=40n
meas tran wbl_end find v(wbl) at=40n
let column_na = i_column*1e9
let column_vdd_na = -i_vdd*1e9
let driver_na = -i_driver*1e9
let per_bit_na = column_na/16
let cell_flipped = q_end gt 0.5*v(vdd)[0]
let driver_low = wbl_end lt 0.5*v(vdd)[0]
echo "column_na = $&column_na"
echo "column_vdd_na = $&column_vdd_na"
echo "driver_na = $&driver_na"
let state_errors = cell_flipped + driver_low
echo "state_errors = $&state_errors"
echo "per_bit_na = $&per_bit_na"
rusage all
.endc
.end

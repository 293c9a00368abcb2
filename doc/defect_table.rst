================================================================================
viridian-regfile read-port open defects
================================================================================

1. Bench
================================================================================

The defect bench places the read-port opens of the 8T cell paper
(Rodríguez-Montañés et al., "8T SRAM Defective Cell with Open Defects",
DCIS 2010, Sections III and IV) in the far cell of the critical column, row
15 of column 15, and reads it at tt (1.20 V, 25 C). The column is rfail's,
with estimated wires and fifteen healthy cells storing 1 (rf_bitcol_open).
The replica is simulated from its extraction, and the read state cells of
rf_control, the read decoder and the lumped loads of the fifteen other
columns are those of rfail. The far cell keeps rf_cell's storage and write
devices, and its read stack carries the open. The read bitline is rfail's,
so its capacitance is the c_rbl_ff that rfail prints.

The opens and the values swept are listed in the table below.

==== ========================================== ==============================
Open Model                                      Values
==== ========================================== ==============================
O1   RDaux gate cut from RWL and floating, with initial voltage of the gate FN,
     0.06 fF to RBL beside the device's own     0, 0.25, 0.5, 0.75 and 1 times
     overlap                                    VDD
O2   resistance from QB to the RD gate, which   1 Mohm to 1 Gohm (12 values)
     charges the device's own gate
O3   resistance between RDaux and RD            1 ohm (healthy) to 60 kohm
                                                (9 values)
==== ========================================== ==============================

The drawn column couples each row's RWL to RBL by 0.05 to 0.07 fF, so the cut
stub of O1 is given 0.06 fF. Its initial voltage is set by .ic while the cell
stores 1. A floating node left to the operating point settles through gmin
in ngspice, which says nothing of the open.

2. Sequence
================================================================================

Every run starts with the far cell storing 1 and the RD gate discharged, as
after a long hold of 1. It writes the far cell on three consecutive cycles at
the falling edge of the 100 MHz clock, W1-W1-W0 or W0-W0-W0, and reads it
at the rising edge of a later cycle. Every other cycle reads row 14, which
stores 1. The short gap reads in the cycle after the last write, 3.3 ns after
its far wordline falls. The long gap reads six cycles after the last write,
53 ns after its wordline falls. March C- reads a word 0 between 50 and 150
ns after writing it, so an open that passes the long gap also passes March
C-. Each sequence and gap runs in normal mode (MS = 0) and margin mode (MS =
1).

The write driver (WD, WR_EN, WBL_RST_B) and the far write wordline WWL15
are driven from sources with the edges below, which the defect_timing bench
measures on rf_control and the write decoder at tt. Each source ramps in
0.1 ns.

============================= ===================== ===========================
Signal                        Reference edge        Delay (ns)
============================= ===================== ===========================
WDQ (write data)              CLK rising            0.16
WBL_RST_B rises (restore off) CLK rising, first     0.28
                              write cycle
WR_EN                         CLK falling           0.20 to 1.98
WWL15 at the far column       CLK falling           0.39 to 2.22
WBL_RST_B falls (restore on)  CLK rising after the  0.26
                              last write
============================= ===================== ===========================

A read 0 passes when DOUT lies below VDD/2 5.8 ns after the read edge, as in
rfail. The bench also records RBL at the rising strobe and the gate of the
open device at the rising read wordline. The read of row 14 in the cycle
before must still give 1.

3. Results
================================================================================

The table below gives every run. RBL is the read bitline at the strobe in
normal (n) and margin (m) mode, and the gate column is FN for O1 and the RD
gate for O2, both at the read. The healthy cell (O3 at 1 ohm) leaves RBL at 5
to 6 mV in normal mode and 56 to 58 mV in margin mode. The read of row 14
before the far cell's read gave 1 in every run, including those with FN
floating high.

==== ========= =========== ===== ====== ====== ========== ========== =========
Open Value     Sequence    Gap   Normal Margin RBL n (mV) RBL m (mV) Gate (mV)
==== ========= =========== ===== ====== ====== ========== ========== =========
O1   0         W1-W1-W0-R0 short fail   fail   1212       1214       -8
O1   0         W1-W1-W0-R0 long  fail   fail   1213       1214       -7
O1   0         W0-W0-W0-R0 short fail   fail   1212       1214       -8
O1   0         W0-W0-W0-R0 long  fail   fail   1213       1214       -7
O1   0.25 VDD  W1-W1-W0-R0 short fail   fail   1212       1214       199
O1   0.25 VDD  W1-W1-W0-R0 long  fail   fail   1213       1214       199
O1   0.25 VDD  W0-W0-W0-R0 short fail   fail   1212       1214       199
O1   0.25 VDD  W0-W0-W0-R0 long  fail   fail   1213       1214       199
O1   0.5 VDD   W1-W1-W0-R0 short fail   fail   1203       1207       398
O1   0.5 VDD   W1-W1-W0-R0 long  fail   fail   1203       1207       398
O1   0.5 VDD   W0-W0-W0-R0 short fail   fail   1203       1207       398
O1   0.5 VDD   W0-W0-W0-R0 long  fail   fail   1203       1207       398
O1   0.75 VDD  W1-W1-W0-R0 short fail   fail   1078       1098       566
O1   0.75 VDD  W1-W1-W0-R0 long  fail   fail   1078       1098       566
O1   0.75 VDD  W0-W0-W0-R0 short fail   fail   1078       1098       566
O1   0.75 VDD  W0-W0-W0-R0 long  fail   fail   1078       1098       566
O1   1 VDD     W1-W1-W0-R0 short fail   fail   850        886        697
O1   1 VDD     W1-W1-W0-R0 long  fail   fail   851        887        699
O1   1 VDD     W0-W0-W0-R0 short fail   fail   851        887        699
O1   1 VDD     W0-W0-W0-R0 long  fail   fail   851        887        699
O2   1 Mohm    W1-W1-W0-R0 short pass   pass   6          53         1210
O2   1 Mohm    W1-W1-W0-R0 long  pass   pass   5          53         1209
O2   1 Mohm    W0-W0-W0-R0 short pass   pass   6          53         1210
O2   1 Mohm    W0-W0-W0-R0 long  pass   pass   5          53         1209
O2   10 Mohm   W1-W1-W0-R0 short pass   pass   18         175        911
O2   10 Mohm   W1-W1-W0-R0 long  pass   pass   5          48         1210
O2   10 Mohm   W0-W0-W0-R0 short pass   pass   6          49         1208
O2   10 Mohm   W0-W0-W0-R0 long  pass   pass   5          48         1210
O2   14 Mohm   W1-W1-W0-R0 short pass   pass   74         376        790
O2   14 Mohm   W1-W1-W0-R0 long  pass   pass   5          48         1210
O2   14 Mohm   W0-W0-W0-R0 short pass   pass   6          50         1197
O2   14 Mohm   W0-W0-W0-R0 long  pass   pass   5          48         1210
O2   17 Mohm   W1-W1-W0-R0 short pass   fail   186        514        723
O2   17 Mohm   W1-W1-W0-R0 long  pass   pass   5          48         1210
O2   17 Mohm   W0-W0-W0-R0 short pass   pass   6          52         1183
O2   17 Mohm   W0-W0-W0-R0 long  pass   pass   5          48         1210
O2   20 Mohm   W1-W1-W0-R0 short pass   fail   355        624        669
O2   20 Mohm   W1-W1-W0-R0 long  pass   pass   5          48         1209
O2   20 Mohm   W0-W0-W0-R0 short pass   pass   6          55         1164
O2   20 Mohm   W0-W0-W0-R0 long  pass   pass   5          48         1210
O2   24 Mohm   W1-W1-W0-R0 short fail   fail   557        758        613
O2   24 Mohm   W1-W1-W0-R0 long  pass   pass   5          48         1206
O2   24 Mohm   W0-W0-W0-R0 short pass   pass   6          62         1134
O2   24 Mohm   W0-W0-W0-R0 long  pass   pass   5          48         1210
O2   28 Mohm   W1-W1-W0-R0 short fail   fail   679        862        571
O2   28 Mohm   W1-W1-W0-R0 long  pass   pass   5          49         1202
O2   28 Mohm   W0-W0-W0-R0 short pass   pass   7          70         1100
O2   28 Mohm   W0-W0-W0-R0 long  pass   pass   5          48         1209
O2   100 Mohm  W1-W1-W0-R0 short fail   fail   1180       1196       317
O2   100 Mohm  W1-W1-W0-R0 long  pass   pass   15         147        956
O2   100 Mohm  W0-W0-W0-R0 short pass   fail   393        632        680
O2   100 Mohm  W0-W0-W0-R0 long  pass   pass   8          80         1055
O2   200 Mohm  W1-W1-W0-R0 short fail   fail   1206       1211       211
O2   200 Mohm  W1-W1-W0-R0 long  pass   fail   295        568        712
O2   200 Mohm  W0-W0-W0-R0 short fail   fail   959        1045       492
O2   200 Mohm  W0-W0-W0-R0 long  pass   pass   72         346        821
O2   280 Mohm  W1-W1-W0-R0 short fail   fail   1209       1213       178
O2   280 Mohm  W1-W1-W0-R0 long  fail   fail   638        809        607
O2   280 Mohm  W0-W0-W0-R0 short fail   fail   1094       1137       419
O2   280 Mohm  W0-W0-W0-R0 long  pass   fail   323        585        704
O2   400 Mohm  W1-W1-W0-R0 short fail   fail   1211       1214       153
O2   400 Mohm  W1-W1-W0-R0 long  fail   fail   909        1009       515
O2   400 Mohm  W0-W0-W0-R0 short fail   fail   1163       1183       364
O2   400 Mohm  W0-W0-W0-R0 long  fail   fail   676        839        595
O2   1000 Mohm W1-W1-W0-R0 short fail   fail   1212       1214       117
O2   1000 Mohm W1-W1-W0-R0 long  fail   fail   1177       1192       334
O2   1000 Mohm W0-W0-W0-R0 short fail   fail   1207       1211       214
O2   1000 Mohm W0-W0-W0-R0 long  fail   fail   1136       1164       377
O3   1 ohm     W1-W1-W0-R0 short pass   pass   6          58         -
O3   1 ohm     W1-W1-W0-R0 long  pass   pass   5          56         -
O3   1 ohm     W0-W0-W0-R0 short pass   pass   6          58         -
O3   1 ohm     W0-W0-W0-R0 long  pass   pass   5          56         -
O3   3 kohm    W1-W1-W0-R0 short pass   pass   24         182        -
O3   3 kohm    W1-W1-W0-R0 long  pass   pass   24         182        -
O3   3 kohm    W0-W0-W0-R0 short pass   pass   24         182        -
O3   3 kohm    W0-W0-W0-R0 long  pass   pass   24         182        -
O3   5 kohm    W1-W1-W0-R0 short pass   pass   52         277        -
O3   5 kohm    W1-W1-W0-R0 long  pass   pass   53         277        -
O3   5 kohm    W0-W0-W0-R0 short pass   pass   52         277        -
O3   5 kohm    W0-W0-W0-R0 long  pass   pass   53         277        -
O3   7 kohm    W1-W1-W0-R0 short pass   pass   93         372        -
O3   7 kohm    W1-W1-W0-R0 long  pass   pass   95         372        -
O3   7 kohm    W0-W0-W0-R0 short pass   pass   93         372        -
O3   7 kohm    W0-W0-W0-R0 long  pass   pass   95         372        -
O3   10 kohm   W1-W1-W0-R0 short pass   fail   171        484        -
O3   10 kohm   W1-W1-W0-R0 long  pass   fail   174        484        -
O3   10 kohm   W0-W0-W0-R0 short pass   fail   171        484        -
O3   10 kohm   W0-W0-W0-R0 long  pass   fail   174        484        -
O3   20 kohm   W1-W1-W0-R0 short pass   fail   459        670        -
O3   20 kohm   W1-W1-W0-R0 long  pass   fail   463        669        -
O3   20 kohm   W0-W0-W0-R0 short pass   fail   459        670        -
O3   20 kohm   W0-W0-W0-R0 long  pass   fail   463        669        -
O3   25 kohm   W1-W1-W0-R0 short fail   fail   558        736        -
O3   25 kohm   W1-W1-W0-R0 long  fail   fail   560        736        -
O3   25 kohm   W0-W0-W0-R0 short fail   fail   558        736        -
O3   25 kohm   W0-W0-W0-R0 long  fail   fail   560        736        -
O3   30 kohm   W1-W1-W0-R0 short fail   fail   612        789        -
O3   30 kohm   W1-W1-W0-R0 long  fail   fail   614        789        -
O3   30 kohm   W0-W0-W0-R0 short fail   fail   612        789        -
O3   30 kohm   W0-W0-W0-R0 long  fail   fail   614        789        -
O3   60 kohm   W1-W1-W0-R0 short fail   fail   838        959        -
O3   60 kohm   W1-W1-W0-R0 long  fail   fail   840        960        -
O3   60 kohm   W0-W0-W0-R0 short fail   fail   838        959        -
O3   60 kohm   W0-W0-W0-R0 long  fail   fail   840        960        -
==== ========= =========== ===== ====== ====== ========== ========== =========

4. RD gate open (O2)
================================================================================

After W1-W1-W0 at the short gap, margin mode fails from 17 Mohm and normal
mode from 24 Mohm. Margin mode alone therefore fails the opens of 17 and 20
Mohm, and the range where it fails and normal mode passes starts between 14
and 17 Mohm and ends between 20 and 24 Mohm. A 10 Mohm open passes both
modes at every gap. The opens from 17 to 28 Mohm pass both modes after
W0-W0-W0 at the short gap, where the gate has charged for three cycles, and
after either sequence at the long gap, so W0-W0-W0-R0 masks what
W1-W1-W0-R0 catches. At the long gap every open below 200 Mohm passes both
sequences in both modes. The lowest failing resistance of each case is
listed in the table below.

============ ========= ==================== ====================
Sequence     Gap       Margin mode fails at Normal mode fails at
============ ========= ==================== ====================
W1-W1-W0-R0  short     17 Mohm              24 Mohm
W1-W1-W0-R0  long      200 Mohm             280 Mohm
W0-W0-W0-R0  short     100 Mohm             200 Mohm
W0-W0-W0-R0  long      280 Mohm             400 Mohm
============ ========= ==================== ====================

The read depends only on the RD gate voltage at the read. In margin mode it
fails with the gate at 722 mV and below and passes at 790 mV and above, and
in normal mode it fails at 613 mV and below and passes at 669 mV and above,
whatever the sequence, gap and resistance.

The gate charges from QB through the open. Taken as a single RC, tau = t /
ln(VDD / (VDD - V)) for a gate at V a time t after QB rises, and tau / R
gives the gate capacitance that the open charges. It grows with the gate
voltage reached, from 0.09 fF at 0.15 V to 0.36 fF at 1.06 V (50 runs,
median 0.274 fF), because the channel forms only above threshold. Where the
reads fail, with the gate at 0.57 to 0.72 V, it is 0.27 to 0.31 fF, so the
timed model describes the RD gate open by tau = R x 0.29 fF, 2.9 ns at 10
Mohm. A read 0 at the short gap, 4.9 ns after QB rises, then passes margin
mode for tau up to about 5 ns.

5. Floating RDaux gate (O1)
================================================================================

No initial voltage of FN from 0 to VDD reads 0, in either mode, after
either sequence and at either gap. RBL stays at or above 850 mV at the
strobe, against a sense trip near 0.6 VDD. FN keeps 0.58 to 0.66 of its
initial voltage at the read, 697 mV after an initial 1.20 V. While the cell
stores 1, RD is off and RDaux charges its own source towards FN (1.03 V with
FN at 1.20 V). The write of 0 turns RD on and pulls that source to VSS, and
FN follows it down through the gate-to-source capacitance (1.20 V to 0.75 V
within the write). Neither the
write history nor the gap matters, so a floating RDaux gate fails normal
mode and needs no margin mode to be found.

6. Stack open (O3)
================================================================================

A resistance between RDaux and RD fails margin mode from 10 kohm and normal
mode from 25 kohm, and both modes pass at 7 kohm, whatever the sequence and
gap, because the stack stores no charge. Margin mode alone fails the opens of
10 and 20 kohm. The same resistance at the drain of RDaux fails at 24.8 and
52.0 kohm in rfail at tt. Between the devices it also lowers the
gate-to-source voltage of RDaux and raises its threshold by the body effect,
so it counts two to three times as much. At 10 kohm RBL is at 484 mV at the strobe
in margin mode, below the sense trip, and the read still fails, because the
sense output must settle ahead of the strobe.

7. Run
================================================================================

The defect_timing bench and the O1 and O2 decks ran in make defect on
commit 316eca1, and the O3 deck ran on commit 393fb2e (tclsh
scripts/defect.tcl -only defect_o3), which added the stack opens below 10
kohm. The summary (build/defect/summary.txt) was rebuilt from those logs with
-logs on commit c3b6731, and the O1 and O2 decks are the same in all three
commits. The 208 runs took 76.4 CPU minutes of ngspice, with at most two
simulations at a time.

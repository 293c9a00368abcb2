================================================================================
viridian-regfile datasheet
================================================================================

1. Description
================================================================================

viridian-regfile is a 16-word by 16-bit register file built from 8T cells in
IHP SG13G2 with sg13_lv devices. It has one read port and one write port. A
read is made while CLK is high and a write while CLK is low, so a read and a
write of the same address in one cycle return the old data and leave the new
data in the cell.

The read bitline of each column is precharged while no read is in progress.
A rising CLK sets the read state, which turns the precharge off and, one
buffer later, enables the read decoder. A cell storing 0 discharges its read
bitline through its two stacked read devices, and a skewed inverter flips
once the bitline falls below its trip. The strobe closes the sense latch and
opens the output latch, so DOUT changes once per read and holds until the
next read's strobe. The sense inverter's pull-up sits under a header that
the strobe turns off, and STROBE is high whenever no read is in progress,
so the stage draws no standby current of its own.

The strobe comes from a replica read bitline drawn in the column's pitch and
loaded like a real one. Two replica units, of a half and a quarter of a read
stack, discharge it in normal mode, and a detector with a trip near 0.4 VDD
raises STROBE through the strobe state beside it and, through STROBE_DET,
clears the read state. In margin mode (MS high) a copy of the two units
discharges the replica as well, so the window shrinks and a read port
weakened by a resistive open fails read-0. The strobe state is a NOR gate
of the detector and RD_EN inverted, so STROBE stays high from the strobe
until the next read's RD_EN clears it ahead of its wordline. It holds no
state of its own, and the macro powers up with STROBE high.

A write starts at the falling edge of CLK. The write driver pulls one write
bitline low through a stack whose data device is gated by the write pulse,
and its cross-coupled pull-ups hold the other high. Both write bitlines are
restored to VDD from the first rising edge without a write, so in standby no
cell sees opposite data on its bitlines.

A March C engine (rf_bist) sits between the user and the macro. From a
BIST_START pulse to a fixed edge after it, the engine owns the macro's pins
and makes every read of its test in margin mode, and then it returns the
pins and reports the result on BIST_PASS (section 11). A timed real-number
SystemVerilog model (rtl/rf_model.sv) stands for the macro in logic
simulation. Its delays, currents, capacitances and trips come from block
simulations at each corner, and it meets the transistors' access time
within 0.8 % (section 10).

Every figure below names the bench and the run that made it and says
whether it comes from the model, the schematic or the extraction of the
drawn layout. The column and the replica are drawn and extracted (section
9), and every other block is simulated from its hand-written schematic.

2. Pins
================================================================================

The core rf_macro has the pins below. Inputs are sampled at the rising edge
of CLK.

========== ====== ====== ==================================================
Pin        Dir    Width  Function
========== ====== ====== ==================================================
CLK        in     1      clock, rising edge, 100 MHz nominal
RA0-RA3    in     4      read address
WA0-WA3    in     4      write address
WD0-WD15   in     16     write data
WE         in     1      write enable, active high
MS         in     1      margin select, high shortens the read window
DOUT0-15   out    16     read data, valid from one read's access time to the
                         next, specified with 10 fF
VDD        supply 1      array and periphery, 1.08 to 1.32 V
VDDL       supply 1      control logic, same voltage as VDD
VSS        supply 1      ground
========== ====== ====== ==================================================

The self-test engine rf_bist has the pins below. Its user-side inputs reach
the macro pins through a mux alone, and every input is sampled at the
rising edge of CLK.

============ ====== ====== ===================================================
Pin          Dir    Width  Function
============ ====== ====== ===================================================
CLK          in     1      clock, rising edge, 100 MHz nominal
BIST_START   in     1      synchronous reset of the engine, high for at least
                           one rising edge; its fall starts the test
RA_IN        in     4      user read address
WA_IN        in     4      user write address
WD_IN        in     16     user write data
WE_IN        in     1      user write enable
MS_IN        in     1      user margin select
RA           out    4      read address to the macro
WA           out    4      write address to the macro
WD           out    16     write data to the macro
WE           out    1      write enable to the macro
MS           out    1      margin select to the macro, high during a test
DOUT         in     16     read data from the macro
BIST_DONE    out    1      high once the pins are returned, until BIST_START
BIST_PASS    out    1      high after a test that found no error, low during
                           a test and after a failure
============ ====== ====== ===================================================

A BIST_START pulse is required after power-up, because no register of the
engine has a power-on reset, and until then the macro pins, BIST_DONE and
BIST_PASS are unknown. The edges of a test are counted from the first
rising edge that samples BIST_START low (edge 1). The pins return to the
user at edge 212, 2.12 us after BIST_START falls at 100 MHz, and BIST_PASS
is valid from that edge until BIST_START rises again.

3. Operating conditions
================================================================================

The corners below are the specification's. Slow and fast corners take the
kit's worst and best passive corners.

====== ======= ======== ===== ==========
Corner Process VDD (V)  T (C) Passives
====== ======= ======== ===== ==========
tt     tt      1.20     25    typical
ss     ss      1.08     85    wcs
ff     ff      1.32     85    bcs
sf     sf      1.08     -40   typical
fs     fs      1.32     85    typical
====== ======= ======== ===== ==========

4. Read timing
================================================================================

Access time runs from CLK crossing VDD/2 to DOUT15 crossing VDD/2, with
10 fF on each DOUT, for read-0 after read-1 and read-1 after read-0 of cell
(15,15), and the later of the two is quoted. Hold is the earliest DOUT
change after CLK of the four reads. The window ratios rho_n and rho_m are
the time from the far-end read wordline to the strobe over the time from it
to the sense output (a healthy bitline at the sense trip). The table gives
the access bench on rf_slice, whose column 15 and replica are the extraction
of the drawn blocks, in the run of section 13. The last five columns are
stage crossings of the normal-mode read-0 after CLK: the far read wordline,
the sense output SO, the replica's detector (its first inverter D1 at
VDD/2), STROBE and STROBE_DET.

====== ===== ====== ===== ===== ===== ===== ===== ======== ====== ==========
Corner T     Access Hold  rho_n rho_m RWL   SO    Detector STROBE STROBE_DET
       (C)   (ns)   (ns)              (ns)  (ns)  (ns)     (ns)   (ns)
====== ===== ====== ===== ===== ===== ===== ===== ======== ====== ==========
tt     -40   1.645  1.319 2.37  1.59  0.510 0.891 1.240    1.414  1.438
tt     85    1.692  1.359 2.34  1.53  0.524 0.917 1.269    1.443  1.466
ss     -40   2.866  2.231 2.43  1.60  0.817 1.498 2.167    2.472  2.526
ss     85    2.754  2.191 2.36  1.55  0.808 1.461 2.053    2.347  2.403
ff     -40   1.075  0.862 2.35  1.59  0.338 0.586 0.816    0.923  0.936
ff     85    1.168  0.932 2.33  1.54  0.360 0.632 0.888    0.994  1.017
sf     -40   2.250  1.746 2.48  1.63  0.633 1.169 1.717    1.961  2.006
sf     85    2.163  1.704 2.41  1.58  0.631 1.143 1.637    1.866  1.909
fs     -40   1.301  1.061 2.30  1.56  0.418 0.716 0.971    1.104  1.118
fs     85    1.415  1.151 2.29  1.52  0.449 0.773 1.051    1.193  1.211
====== ===== ====== ===== ===== ===== ===== ===== ======== ====== ==========

Every read returned the right data. The specification's 3.0 ns is met at
every corner and both temperatures on the extracted core, with 2.87 ns at
ss, -40 C the worst. The 2.0 ns stretch is met at tt, ff and fs and
missed at sf (2.25 ns) and ss. At ss, -40 C the read crosses its
stages at RAQ 0.29 ns, RD_EN 0.45, far RWL 0.82, SO 1.50, detector 2.17,
STROBE 2.47, STROBE_DET 2.53 and DOUT 2.80 (read 0) and 2.87 ns (read 1).
The table below sets these against the plan's budgets at ss.

====================================== ============= ==================
Stage at ss, -40 C                     This core     Plan's budget
====================================== ============= ==================
RD_EN after the registered address     0.16 ns       0.15 ns
RD_EN to the far RWL                   0.37 ns       0.30 ns
RWL to SO, the cell's sense time T_c   0.68 ns       0.50 ns
SO to STROBE                           0.97 ns       0.65 ns
Detector to STROBE                     0.31 ns       0.30 ns
STROBE to DOUT, the later read         0.39 ns       0.40 ns
Access                                 2.87 ns       2.29 ns
====================================== ============= ==================

The cell's sense time is 0.68 ns against the 0.50 ns budget because the
extracted read bitline carries 22.5 to 23.5 fF (section 9), not 18, and the
strobe state beside the detector brings the detector to STROBE in 0.31 ns
at -40 C and 0.29 ns at 85 C, against 0.24 ns of STROBE_DET to STROBE alone
through kit cells on the first drawn core. STROBE_DET now follows STROBE,
since it only clears the read state.

5. Function, margin and power
================================================================================

Each checker run begins with a standby cycle and then writes the
checkerboard through rf_slice, reads it while writing its inverse, and
writes the checkerboard back over word 15 right after its inverse, 35 cycles
at 100 MHz with both ports busy in every cycle after the first. It compares
32 words (every bit of row 15 and bit 15 of the other words, which are the
real cells of the slice). Cell (15,15) is read once as 0 and once as 1 in
each run. The restore gap is the time from the far write wordline falling
after the last write to the write bitline restore starting, and the 0 node
is the peak of the written cell's low node from WR_EN falling to the end.

====== ====== ====== ===== ====== ====== ================ ==========
Corner Margin Errors Words Read 0 Read 1 Restore gap (ns) 0 node (mV)
====== ====== ====== ===== ====== ====== ================ ==========
tt     0      0      32    1      1      2.96             2.3
tt     1      0      32    1      1      2.96             2.3
ss     0      0      32    1      1      1.81             2.0
ss     1      0      32    1      1      1.81             2.0
ff     0      0      32    1      1      3.30             3.5
ff     1      0      32    1      1      3.31             3.6
sf     0      0      32    1      1      2.73             2.3
sf     1      0      32    1      1      2.73             2.3
fs     0      0      32    1      1      3.05             2.7
fs     1      0      32    1      1      3.05             2.7
====== ====== ====== ===== ====== ====== ================ ==========

The checker's first write follows a standby cycle, and its last writes
word 15 in the cycle after its inverse, so the storage strip's single
0.18 um NMOS width writes after standby and back to back at every corner.

The other figures are listed below. Each names its bench, and all come from
the run of section 13 unless the table says otherwise.

====================================== ========== ================================= ==================
Figure                                 Corner     Value                             Limit
====================================== ========== ================================= ==================
RBL above trip at the strobe           ff         534 mV (trip 811 mV)              200 mV min
RBL above trip at the strobe           fs         579 mV (trip 763 mV)              200 mV min
RBL above trip at the strobe, own row  sf         424 mV (trip 676 mV)              200 mV min
Hold SNM, mean minus 3 sigma           tt         427 mV (30 samples)               150 mV min
Hold SNM, mean minus 3 sigma           ss         414 mV (30 samples)               150 mV min
Hold SNM, mean minus 3 sigma           ff (worst) 375 mV (30 samples)               150 mV min
Hold SNM, mean minus 3 sigma           sf         441 mV (30 samples)               150 mV min
Hold SNM, mean minus 3 sigma           fs         392 mV (30 samples)               150 mV min
rho_m, mean minus 3 sigma              tt         1.366 (30 samples)                1.33 min, own row
rho_m, mean minus 3 sigma              ss         1.331 (30 samples)                1.33 min, own row
rho_m, mean minus 3 sigma              sf         1.345 (30 samples)                1.33 min, own row
Write margin, mean minus 3 sigma       ss         601 ps (30 samples)               100 ps min, own row
Write margin, mean minus 3 sigma       sf         728 ps (30 samples)               100 ps min, own row
Standby leakage per bit                ff         1.82 nA (section 8)               2.0 nA max
Standby leakage per bit, first window  ff         1.78 nA (section 8)               2.0 nA max, own row
Power-up, states away from idle        all        0 in 20 runs (section 8)          0 max, own row
Whole macro, wrong bits                tt         0 in 16 words                     0 max
Supply current on VDD                  tt         0.201 mA (VDDL 0.121 mA)          0.6 mA max
====================================== ========== ================================= ==================

The hold noise margin bench simulates rf_cell's schematic alone, and rfail
times the wired schematic copy of the column against the extracted replica.
Every other figure takes the extraction of the drawn column and replica.
rho_mc carries the read state of rf_control alone, with the other fifteen
columns' STROBE, PCH_B and read wordline loads lumped as in the slice, from
the wire estimates of the extraction. The failing-resistance ratio is in
section 7.

6. Read bitline and sense trip
================================================================================

The rbl bench drives rf_slice through rf_control and rf_decoder, reads a 0
from row 14 and then the 1 of row 15 in each mode with fifteen leaking
cells, and quotes the lower bitline at the strobe above the trip of a copy
of the sense stage on a slow ramp. The trip is 811 mV (61 % of VDD) at ff,
763 mV at fs and 676 mV at sf, -40 C, 1.08 V, and the bitline stands 534,
579 and 424 mV above it. The old row-14 wordline rises at most 1.1 mV
while the new address settles.

The rfail bench builds the critical column from the leaf cells with wire
estimates taken from the extraction (rf_bitcol_wired, row 15 behind a
series resistance), because the drawn column is simulated from its flat
extraction and has no place for a resistance. Its bitline charge, taken
from the precharge's own supply during the restore, gives 21.0 to 21.7 fF
over the corners. core.toml's core_column bench measures the extracted
column's read bitline the same way, from the column's supply charge while
its precharge restores the bitline after a read 0, and gives 23.5 fF at
tt, 22.5 fF at ss and 23.3 fF at ff, over the plan's 18 fF. The extracted
read bitline carries 10.6 fF of capacitance to other nets: 3.1 fF to VSS,
3.0 fF to the read wordlines that cross it, 1.8 fF to VDD, 0.9 fF to the
cells' read stack nodes and 0.7 fF to SO. The wired copy carries fifteen
0.52 fF segments.

The plot below shows the read-0 of cell (15,15) in each mode from the
access bench at tt, 85 C, in the run of section 13: the far read wordline,
the read bitline, the replica bitline and the strobe, with the column and
replica extracted.

.. image:: bitlines_tt.png
   :width: 480px

7. Margin-mode screen
================================================================================

The rfail bench finds the smallest series resistance at the drain of row
15's RDaux that fails read-0 in each mode, by a bracket from its own healthy
read and a bisection, on a wired copy of the critical column built from the
leaf cells with wire estimates (rf_bitcol_wired) against the extracted
replica. The table below is that wired copy's, from the run of section 13.
Its failing resistances lie above those of the extracted column in the
model bench's table further down, which are the drawn macro's. The plot
below shows the rfail ratios beside those of the model bench's transistor
reference and of the model.

====== ========== ========== =======
Corner rfail      rfail      rfail
       normal     margin     ratio
       (kohm)     (kohm)
====== ========== ========== =======
tt     41.5       18.2       0.439
ss     67.8       29.3       0.432
ff     33.7       14.9       0.442
sf     59.2       27.3       0.461
fs     34.9       15.4       0.441
====== ========== ========== =======

.. image:: fail_ratio.png
   :width: 480px

The specification's 0.5 is met at every corner. The 0.45 that the margin
screen is planned to keep is missed at sf by 0.011, within the 4.4 %
resolution of the search, where margin_window's mean minus 3 sigma stands
at 1.345 against its 1.33 (1.331 at ss), so the margin window cannot
shorten; a longer normal window would close it (Design failures, entries
64 and 69, and the list of what is open).

The model bench compares the model's own failing resistances with a
transistor reference: the extracted column with the same resistance at
row 15's RDaux drain, read through rf_control, rf_decoder and the
extracted replica, with a bracket of up to seven trials a mode around the
model's figure (section 10). The difference of the two ratios is the
project's own row model_ratio, at most 0.05. The table gives the figures
of the model bench at each corner in the run of section 13. The
transistors' figure is the geometric centre of the bracket, whose span in
the ratio is 0.008 to 0.009.

====== =========== =========== ======= =========== =========== ======= ==========
Corner Transistors Transistors Trans.  Model       Model       Model   Difference
       normal      margin      ratio   normal      margin      ratio
       (kohm)      (kohm)              (kohm)      (kohm)
====== =========== =========== ======= =========== =========== ======= ==========
tt     31.9        10.2        0.320   29.5        8.52        0.288   0.032
ss     53.0        17.2        0.324   50.2        17.2        0.342   0.018
ff     25.8        8.53        0.331   24.4        6.87        0.281   0.049
sf     45.3        15.7        0.346   42.0        14.5        0.346   0.001
fs     27.1        8.41        0.310   25.1        6.77        0.270   0.040
====== =========== =========== ======= =========== =========== ======= ==========

The model's normal-mode failing resistance is 5 to 8 % under the
transistors' at every corner, and its margin-mode one within 17 % at tt,
ss and sf but about 20 % under at ff and fs. model_ratio is met at every
corner, with 0.001 to spare at ff (Design failures, entries 65 and 69).
The transistor reference's ratio, 0.31 to 0.35, lies under rfail's 0.43
to 0.46. The two read different netlists, the
extracted column through the real read state and decoder against the
wired schematic copy with its estimated wire, and the cause of the
difference was not traced.

`make defect` runs the read-port opens of the 8T cell paper (8T SRAM
Defective Cell with Open Defects, sections III and IV) in the far cell of
the critical column at tt, outside CI, after W1-W1-W0 and W0-W0-W0 writes on
consecutive cycles, read in the next cycle (short gap) or six cycles later
(long gap), in both modes. Its 208 runs took 76 CPU minutes on the first
drawn core (the 10.4 um by 3.2 um cell), and doc/defect_table.rst lists
every run; it has not been run again on the compact core. The findings of
that run are these.

- An RDaux gate cut from RWL and left floating (O1) fails read-0 in both
  modes for every initial charge from 0 to VDD and every sequence, because
  the gate keeps only 0.58 to 0.66 of its charge once RD turns on and the
  RDaux source falls.
- An RD gate behind a resistance (O2) fails margin mode alone from 17 to
  20 Mohm after W1-W1-W0-R0 at the short gap. The same opens pass both
  modes after W0-W0-W0-R0 and at the long gap, so W0-W0-W0 masks what
  W1-W1-W0 catches. The read depends only on the gate's voltage at the
  read: margin mode fails at 722 mV and below and passes at 790 mV and
  above, normal mode fails at 613 mV and below and passes at 669 mV and
  above. The gate charges as an RC of tau = R x 0.29 fF.
- A resistance between RDaux and RD (O3) fails margin mode from 10 kohm and
  normal mode from 25 kohm, whatever the sequence and gap, two to three
  times more severe than the same resistance at the drain in rfail,
  because it degenerates RDaux's source.

The model's RD gate open was run through the same sequences with tau = R x
0.29 fF (`make gate_open`, model at its tt defaults of the compact core,
run outside sign-off with the rtl/rf_model.sv of section 13). The table
compares the
smallest failing resistance of each case with the first drawn core's
transistors.

============ ===== ============= ============= ============= =============
Sequence     Gap   Transistors   Transistors   Model         Model
                   margin (Mohm) normal (Mohm) margin (Mohm) normal (Mohm)
============ ===== ============= ============= ============= =============
W1-W1-W0-R0  short 17            24            17            28
W1-W1-W0-R0  long  200           280           200           280
W0-W0-W0-R0  short 100           200           100           200
W0-W0-W0-R0  long  280           400           280           400
============ ===== ============= ============= ============= =============

The model fails each case at the same value of the sweep as the first
drawn core's transistors, but for the normal mode after W1-W1-W0-R0 at the
short gap, one value above. Its margin-mode failing gate voltage is 0.842 V
at tt, above the first drawn core's 0.79 V bound; the two come from
different cores, and the compact core's transistors were not swept. Both
show the same
screen: margin mode fails opens that normal mode passes, the smallest after
W1-W1-W0-R0 at the short gap, and W0-W0-W0-R0 or the long gap needs an
open five to twenty times larger to fail.

8. Leakage
================================================================================

The leakage bench writes 0 into every cell of one column through the write
port, restores both write bitlines and measures the column's supply current
over sixteen in three settled windows at ff, 1.32 V, 85 C, with STROBE
driven by the extracted replica. The first window follows a start with the
replica's strobe state clear, as a part may power up and stay unclocked,
the second a read-0 of row 15 (DOUT low) and the third a read with no
wordline (DOUT high). The worst window is the specification's figure, and
the first has a row of its own. A cell storing 0 is the worst case, with
VDD across one access device and its read stack's lower device on. The
table gives the figures of the run of section 13 on the extracted column,
with the plan's budgets.

=================================== ========= ===============
Figure                              Value     Plan's budget
=================================== ========= ===============
Per bit, whole column, worst window 1.82 nA   1.6 nA
Per bit, first window               1.78 nA
One cell storing 0                  1.59 nA   1.4 nA
Sense stage and precharge, a column 3.78 nA   3.2 nA (0.2 a bit)
Write driver, apart from the column 3.20 nA
=================================== ========= ===============

The worst window is the one after a read-0, with DOUT low. The strobe state
holds no state of its own (section 1), so STROBE rises within the first
nanoseconds of the first window, the sense header turns off and the column
settles with DOUT high, as after a read-1. The specification's 2.0 nA per
bit is met with 0.18 nA to spare in every window, and the 0.5 nA stretch
and the plan's 1.6 nA are missed. The first drawn core's
2.17 nA came down by the sense stage (7.4 to 3.8 nA a column), where every
device that is off in standby with VDD across it is now a longer PMOS or
a stacked NMOS at minimum length, and by the 0.18 um storage strip (1.71
to 1.59 nA a cell), while the read stack at 0.30 um gives back 0.13 nA.

The power-up bench ramps both supplies from 0 V in 10 ns and in 1 us with
CLK held low, on the critical column with rf_control's read state, the read
decoder and the extracted replica, at every corner and at -40 and 85 C. In
each of its 20 runs in section 13 the macro came up idle, with READ, RD_EN
and PCH_B low, both bitlines precharged and STROBE high, which is the
project's own row powerup_idle. READ came up clear in every run, so no run
shows the one read that a READ powering up set makes on the replica's
timing before STROBE_DET clears it.

`make leakage_split` runs benches/leakage_split.sp outside sign-off on the
schematic of rf_cell, rf_precharge and rf_sense at ff, 1.32 V, 85 C and
splits the standby current by device, from the PSP model's channel and
gate currents over the last microsecond of a 10 us run. Its run on an
earlier commit with the same cells as that of section 13 gave the figures
below.

=================================== ============ ============
Device                              Storing 0    Storing 1
                                    (nA)         (nA)
=================================== ============ ============
Pull-down NMOS, off side            0.428        0.428
Access NMOS, off side               0.428        0.428
Pull-up PMOS, off side              0.119        0.119
RDaux (read stack, RD on)           0.525        0
RD (read stack, RD off)             0            0.132
Gate currents                       0.101        0.049
Cell                                1.601        1.156
=================================== ============ ============

The worst stored data is 0, where RD is on and RDaux carries the read
stack's leakage from the precharged bitline. The cell's figure here, 1.60
nA, agrees with the leakage bench's 1.59 nA on the extraction. The sense
path leaks 3.16 nA with DOUT high and 3.77 nA with DOUT low: the sense
inverter's header 0.53 nA, the local strobe inverter 0.48 nA, the sense
latch 0.73 to 0.83 nA, the output stage 0.50 to 1.06 nA, gate currents
0.68 to 0.83 nA, and the precharge and keeper gates 0.14 nA.

9. Drawn core
================================================================================

The drawn core is one column (rf_bitcol: sixteen rf_cell, rf_precharge,
rf_sense) and its replica (rf_replica), drawn side by side by
layout/draw_core.tcl in Magic. One cell tile is drawn once from the kit's
device generators at fixed coordinates and arrayed sixteen times, alternate
rows mirrored so that neighbours share their supply rails. The tile is wide
and short, since the row pitch sets the read bitline's length: the read and
write bitlines run in Metal2 along the column, the wordlines in Metal3
across it. The periphery is folded into rows of the tile's width, each a
line of devices on a 0.5 um grid with Metal2 and Metal3 tracks and Metal4
risers, and the replica's rows keep the same outline and wire layers.
signoff/core.toml judges both blocks: zero errors in the kit's KLayout DRC
deck, an LVS match, one row on each block alone at tt, ss and ff, and the
project's own layout rules.

.. image:: core_layout.png
   :width: 160px

The picture shows the column on the left and the replica on the right. The
table gives the drawn figures, from the core.toml run of section 13 and the
extracted netlists that it wrote, with the plan's budgets.

==================================== ================= =====================
Figure                               Value             Plan's budget
==================================== ================= =====================
Cell tile                            4.81 um x 2.25 um 12 um2, pitch 2.4 um
                                     (10.82 um2)
rf_bitcol, 4.97 um x 55.88 um        277.7 um2         300 um2
rf_replica, 4.97 um x 90.81 um       451.3 um2         no larger than
                                                       rf_bitcol (missed)
Read bitline, from its charge        22.5 to 23.5 fF   18 fF (missed)
Read bitline, extracted coupling     10.6 fF
Read wordline, one column            1.14 fF           1.0 fF (missed)
Write wordline, one column           1.57 fF
Write bitlines                       6.2 and 9.9 fF
Replica bitline, extracted coupling  18.5 fF
Replica wordlines, normal and margin 30.3 and 33.8 fF  16 fF (missed)
STROBE in one column                 6.8 fF
Column RWL15 to SO, read 0           635.5 ps at ss    760 ps, own row
Replica RD_EN to STROBE_DET          1943 ps at ss     2330 ps, own row
Largest distance to a substrate tie  3.08 um           20 um
Wide-metal spacing violations        0                 0
==================================== ================= =====================

The capacitances other than the read bitline's charge are the sums of the
extracted coupling capacitors on each net. The two replica wordlines run
their Metal4 risers side by side over the replica's length, and 17.8 fF of
their capacitance lies between them, so the normal-mode wordline carries
the margin-mode one as a load. The replica holds 110 devices (the two
wordline paths that copy the decoder's enable path, the strobe state and
its 12 um and 6 um driver, the detector and the keepers) in thirteen
periphery rows, which makes it 1.6 times the column (Design failures,
entry 62). The two timing rows are core.toml's own, with limits at the ss
figure of the drawn blocks plus 20 %. layout/rules.py measures LU.b as the
largest distance from any point of N+ active outside NWell to the nearest
contacted substrate tie, and the wide-metal spacing rules of Metal1 to
Metal5 and TopMetal2.

The planted fault tests/faults/layout_row_pitch.patch sets the row pitch
to 2.15 um, so that the mirrored rows' pull-up contacts crowd their
shared VDD rail under Metal1's minimum space, and the kit's DRC deck
catches it. The fault
tests/faults/cell_pulldown_gate.patch still applies to the new cell and
is caught.

10. Timed model
================================================================================

rtl/rf_model.sv is a timed real-number model of the macro in SystemVerilog,
with the pins of section 2. It registers the inputs at the rising edge,
writes at the falling edge, and times each read from the equations below,
in which every quantity is a parameter of the model.

::

    t_RWL    = T_RD_EN + T_DECODE                            far cell's read wordline
    W_r      = T_REPLICA_WL - T_DECODE + C_REPLICA (VDD - V_DETECT) / I_r + T_STROBE
    t_STROBE = t_RWL + W_r                                   I_r = I_NORMAL, or I_MARGIN with MS high
    d        = ((V_G - V_T) / (VDD - V_T))^ALPHA             RD gate at V_G, plus V_BOOST for an open gate
    R_L      = R_series + R_ON / d                           the stack below its knee
    I_trip   = min(I_STACK d, V_SW / R_L) - G_KEEP (VDD - V_SW)
    t_trip   = saturated discharge of C_TRIP against the keeper down to the knee I_STACK d R_L,
               then an RC decay with tau = C_TRIP / (G_KEEP + 1 / R_L) to V_SW
    t_cap    = t_trip + T_CAPTURE + sqrt(S_CAPTURE C_TRIP / I_trip)
    DOUT     = t_STROBE + T_DOUT_FALL or T_DOUT_RISE         read 0 only if t_cap <= W_r

A healthy cell has R_series = 0 and its RD gate at VDD. A weak read port
is a series resistance R_series, and an RD gate open is a gate that relaxes
towards QB with a time constant tau after each write, V_G(t) = QB +
(V_G(t0) - QB) exp(-(t - t0) / tau). A read-0 that misses the strobe
returns the precharged 1. The smallest R_series that fails read-0 follows
from t_cap = W_r, and its ratio in the two modes is the model's own
failing-resistance ratio.

The model bench (scripts/model_bench.tcl, signoff's bench model) finds the
parameters at each corner from block runs, each block driven with the 10
to 90 % edge that its driver makes in the run before it and loaded with
the gates and wire that the macro hangs on it. The table below lists them.

=========================== ===================================== ==========================================
Block run                   Netlist                               Parameters
=========================== ===================================== ==========================================
rf_control, read start      schematic, with the decoder's and     T_RD_EN, RD_EN edge
                            replica's enable gates lumped
rf_decoder                  schematic, RWL15 with sixteen read    T_DECODE, RWL edge
                            stacks and its wire
rf_replica, each mode       extraction of the drawn replica,      T_REPLICA_WL, C_REPLICA, V_DETECT,
                            sixteen sense stages on STROBE        I_NORMAL, I_MARGIN, T_STROBE, STROBE edge
rf_bitcol                   extraction of the drawn column        T_DOUT_FALL, T_DOUT_RISE, the bitline's
                                                                  charge and sense time for the weak reads
rf_bitcol, weak port        extraction, with a resistance in      C_TRIP, R_ON, T_CAPTURE, S_CAPTURE
                            row 15's read port, two reads with
                            their latest passing strobe
rf_sense                    schematic of the column's sense       V_SW
                            stage, on a slow bitline ramp
rf_precharge, keeper        schematic, bitline at V_SW            G_KEEP
read stack                  two sg13_lv_nmos, RD gate at VDD,     I_STACK, V_T, ALPHA, V_BOOST
                            0.75 VDD and 0.5 VDD; one more with
                            its gate behind 1 Gohm from 0.6 VDD
=========================== ===================================== ==========================================

The replica's capacitance is the supply charge of its precharge restore
over the bitline's swing, and holds the detector's and keepers' own charge
as well, so I_NORMAL and I_MARGIN are effective currents and only their
product with C_REPLICA times the strobe. V_DETECT is the replica bitline
at which the detector's first inverter crosses VDD/2, and T_STROBE runs
from there to STROBE. The model has one wordline lag and one strobe delay,
the normal mode's; the margin mode's wordline comes 11 to 27 ps and its
strobe 11 to 50 ps sooner, so I_MARGIN is taken over what is left of the
margin window, which holds both. C_TRIP, R_ON, T_CAPTURE and S_CAPTURE fit
the two weak reads of the column exactly, near the two failing
resistances, and are fitting constants rather than device figures; so are
V_T and ALPHA, which fit the read stack between 0.5 VDD and VDD on its
gate. V_BOOST is the rise of a gate behind an open when RDaux turns on and
the stack's middle node couples it up.

The transistor reference is one read each way on the extracted column and
replica, with rf_control's read-state cells and the read decoder (row 14
storing 1, row 15 storing 0, then row 14 again), in normal mode at the
corner's own temperature. The model then reads the same words in Icarus,
and the bench prints the error of the later read. The table gives the
parameters and the comparison from the model bench at each corner in the
run of section 13. rtl/rf_model.sv carries the tt column as its
defaults.

============ ===== ======= ======= ======= ======= =======
Parameter    Unit  tt      ss      ff      sf      fs
============ ===== ======= ======= ======= ======= =======
T_RD_EN      ns    0.273   0.420   0.197   0.335   0.240
T_DECODE     ns    0.215   0.345   0.151   0.271   0.189
T_REPLICA_WL ns    0.251   0.403   0.177   0.314   0.221
V_SW         V     0.736   0.691   0.824   0.702   0.779
I_STACK      uA    61.0    32.5    89.0    37.3    82.3
C_TRIP       fF    14.8    14.9    15.6    15.1    14.8
R_ON         kohm  15.7    27.1    11.3    21.0    13.3
G_KEEP       uS    5.27    3.32    5.45    6.44    4.58
T_CAPTURE    ns    0.035   -0.170  0.066   -0.122  0.073
S_CAPTURE    V ns  0.244   0.683   0.113   0.560   0.148
C_REPLICA    fF    53.8    53.5    58.5    53.6    55.5
V_DETECT     V     0.498   0.419   0.608   0.459   0.536
I_NORMAL     uA    55.2    30.0    84.0    32.3    77.3
I_MARGIN     uA    104.5   56.8    157.2   62.9    143.9
T_STROBE     ns    0.178   0.301   0.116   0.250   0.146
T_DOUT_FALL  ns    0.182   0.290   0.123   0.258   0.148
T_DOUT_RISE  ns    0.236   0.390   0.162   0.271   0.214
V_T          V     0.553   0.495   0.607   0.504   0.607
ALPHA              0.984   1.274   0.619   1.496   0.681
V_BOOST      V     0.140   0.127   0.143   0.125   0.152
============ ===== ======= ======= ======= ======= =======

The model's access is the later of its two reads, and the error is taken
against the later of the transistors' two reads at the same corner.

====== ============== ========== =========
Corner Transistors    Model      Error
       (ns)           (ns)       (%)
====== ============== ========== =========
tt     1.633          1.622      0.72
ss     2.715          2.693      0.78
ff     1.157          1.148      0.77
sf     2.213          2.198      0.68
fs     1.394          1.384      0.68
====== ============== ========== =========

The model meets the specification's 15 % at every corner, and the 5 % aim.
The planted fault tests/faults/decoder_enable_fanout.patch gives the four
predecode enable devices of rf_decoder m=24, which loads RD_EN with about
twenty times the decoder input that the model's rf_control block drives.
The transistor read then comes later while the model's access stays, and
model_access must fail at some corner for the fault to count as caught
(section 13).

11. Self-test
================================================================================

rf_bist (rtl/rf_bist.sv) is the March C engine with the muxes that hand the
macro's pins to it. It is synthesisable SystemVerilog with one clock, CLK,
on its rising edge, and no latch. While a test runs, the engine drives RA,
WA, WD, WE and MS itself, with MS high, so every read of the test is made in
margin mode and a weak read port fails on the tester. BIST_START is a
synchronous reset that must be high for at least one rising edge. Edges are
counted from the first rising edge that samples it low (edge 1). The macro
samples the test's operations at edges 2 to 211, the pins return to the user
at edge 212, and BIST_PASS is valid from that edge until BIST_START rises
again. At 100 MHz a test takes 2.12 us. No register has a power-on reset, so
a BIST_START pulse is required after power-up, and until then the macro
pins, BIST_DONE and BIST_PASS are unknown.

The test consists of the elements below, in order. Where an element has both
a read and a write, each cycle holds one of each. In rXwY the word is read
and written in the same cycle, and the macro returns the old word.

===== ================== ======= ====== ========================================
Index Element            Order   Cycles Operations
===== ================== ======= ====== ========================================
0     w0                 up      16     write 0
1     r0w1               up      16     read 0, write 1
2     r1w0               up      16     read 1, write 0
3     r0w1               down    16     read 0, write 1
4     r1w0               down    16     read 1, write 0
5     r0                 up      16     read 0
6     w1 w1 w0 r0        up      49     three writes on each word, its read
                                        with the next word's first write
7     w1                 up      16     write 1
8     w0 w0 w0 r0        up      49     as element 6, writing 0 each time
9     last compare               1      none
===== ================== ======= ====== ========================================

Elements 0 to 5 are March C-. The reads of the middle words come 15 cycles
or more after their last write, which is long enough for a resistive open at
the RD gate to recharge the gate. Element 6 reads each word in the cycle
after it flipped from 1 to 0 after two cycles at 1 (8T SRAM Defective Cell
with Open Defects, section III B, write history W1-W1-W0), so a gate with a
time constant of one or two cycles is still below its failing voltage at
the read. Element 7 leaves each word at 1 for 16 to 46 cycles before element
8 flips it to 0 and reads it 2.5 cycles later, which catches a gate with a
time constant of several cycles that the two cycles at 1 of element 6 leave
charged. DOUT of a read is compared at the next rising edge, as a whole word
against all zeros or all ones, which DOUT's hold of one access time allows.
A compare is enabled only by a read of the test, so the macro's unknown DOUT
before its first read never reaches the fail flag.

The testbench rtl/tb_rf_bist.sv runs rf_bist around the timed model at its
default (tt) parameters at 100 MHz, one case after another with a
BIST_START pulse between them. Every cycle it compares the macro pins with
the sequence above, and it reads the element of the first miscompare from
the engine. The read-port defects sit on word 7, bit 15, where every read of
March C- comes 15 cycles or more after the word's last write. The table
gives the cases, with the model's failing resistances of 8.44 kohm (margin
mode) and 29.5 kohm (normal mode) and its margin-mode failing gate voltage
of 0.842 V, from the model's defaults, as the bist bench printed them in
the run of section 13. The testbench takes each gate open's
time constant from a sweep of 1 ns to 1 us through the sequence at the
cycle time, as the one with the widest gate margin on both sides of that
voltage.

================== ================================================ ======
Case               Defect and checks                                Result
================== ================================================ ======
healthy            no defect; pins held during BIST_START, pins     pass
                   follow the sequence, returned at edge 212,
                   BIST_PASS low during the test and high after,
                   user write and read after the test
weak read port     15.8 kohm in the read stack, the geometric mean  pass
                   of the two failing resistances; normal-mode user
                   read correct, margin-mode user read fails bit
                   15, test fails in element 1
port under the     0.9 times the margin-mode failing resistance;    pass
margin failure     test passes
port over the      1.1 times the normal-mode failing resistance;    pass
normal failure     normal-mode user read fails bit 15
gate open, long 1  RD gate open, tau 91.8 ns; first miscompare in   pass
                   element 8 (W0-W0-W0-R0), gate margin 131 mV
gate open, short 1 RD gate open, tau 13.0 ns; first miscompare in   pass
                   element 6 (W1-W1-W0-R0), March C- passes, gate
                   margin 259 mV
stuck cell         word 12, bit 4 stuck at 0; first miscompare in   pass
                   element 2
================== ================================================ ======

The reset test rtl/tb_rf_bist_reset.sv starts with every register unknown,
applies a BIST_START pulse of three cycles, and counts every output bit of
rf_bist that is unknown or floating at a rising edge over the whole test and
24 user cycles after it. The planted fault tests/faults/bist_r1w0_down_order.patch
runs element 4 upwards, which a healthy macro still passes and the
testbench's sequence check catches.

flow/run.tcl takes the engine and its muxes through the kit's stock
OpenROAD flow at 100 MHz, with the slow and fast Liberty corners in one
run, and then times the routed design in one OpenSTA session a corner,
with that corner's Liberty alone and a derate of 0.95 and 1.05. DOUT's input
delay runs from 0.85 ns (the earliest DOUT change, 0.86 ns at ff, -40 C)
to 2.9 ns (the slowest access on the extracted core, 2.87 ns), and the
macro pins have 1.0 ns of output delay for the macro's input registers.

`make cosim` runs elements 6 to 8 of the engine in Icarus through ngspice's
d_cosim against the transistor slice (rf_slice, its column 15 and replica
extracted) at tt, with every address pin of the slice tied to word 15, the
critical word. A wrapper (rtl/rf_bist_cosim.sv) starts the engine at
element 6 half a cycle after its reset, and the engine's RTL is unchanged.
Run outside sign-off at tt on the first drawn core, the engine finished at
1176 ns after 32 compares with BIST_PASS high, in 2,038 CPU seconds; it has
not been run on the compact core. Both elements read only 0, so that run
cannot catch a bit stuck at 0.

The table gives the figures of the logic from the run of section 13. The
engine maps to 192 cells after synthesis in the flow.

========================== ===================== ============ ===========
Bench                      Figure                Limit        Result
========================== ===================== ============ ===========
bist, around the model     failed checks         0 max        0
reset, in Icarus           unknown outputs       0 max        0
flow, routed               DRC, antenna and      0 max        0
                           unrouted violations
flow, slow Liberty, 1.05   worst setup slack     0 min        6.114 ns
flow, fast Liberty, 0.95   worst hold slack      0 min        0.187 ns
========================== ===================== ============ ===========

12. Crossings
================================================================================

`make crossings` runs the short benches once at the crossings that the
supply and temperature ranges allow, outside CI. The table gives its run
with the circuits, layout and benches of section 13, the column and replica
extracted as in sign-off. The six leakage runs were made again once the
bench's cells started at 0 (Design failures, entry 70). The run took 52
CPU minutes while a CI run shared the machine.

============ ===== ========== ========== ============ =========== ===================
Crossing     SNM   Leakage    RBL margin Write margin Restore gap Access -40 / 85 C
             (mV)  (nA/bit)   (mV)       (ps)         (ps)        (ns)
============ ===== ========== ========== ============ =========== ===================
ss_cold      492   0.003      444        659          2403        2.87 / 2.75
ff_hot_low   378   1.57       437        858          2861        1.70 / 1.68
ff_cold_high 485   0.064      561        974          3685        1.08 / 1.17
fs_cold_high 505   0.031      600        936          3482        1.30 / 1.41
ss_bcs       451   0.027      435        647          2003        2.83 / 2.72
ff_wcs       427   1.82       534        957          3356        1.09 / 1.19
============ ===== ========== ========== ============ =========== ===================

Every block worked at every crossing, every read and write returned the
right data, the macro came up idle in each of the power-up bench's 24 runs
(two temperatures and two ramps a crossing), and every locked row was met; only the stretch rows of access
(at ss_cold and ss_bcs) and leakage (at ff_hot_low and ff_wcs) are missed.
The access figures at the -40 C crossings repeat the locked corners of the
same process, because the access row sets the temperature itself.

13. Runs and CPU time
================================================================================

Every figure of sections 4 to 11, unless a table says otherwise, comes from
one run of .ci/run on a clean clone of the commit that takes the model's
R_ON default from the tt run, with ../shared beside it and an empty HOME,
which ran the tests (320 passed, 0 failed) and `signoff run` on
signoff/core.toml and signoff/regfile.toml. Both verdicts were SIGNOFF
PASS, and every planted fault was caught. Its transistor figures equal,
value for value, those of the .ci/run before it on the commit that starts
every cell of the leakage bench at 0, whose R_ON default was 15.6 kohm.
signoff labels a figure "schematic" whenever any block of its bench is
simulated from its schematic, as rf_control, rf_decoder and
rf_write_driver always are, so its tables call the extracted column's
figures schematic too. The table gives each bench's runs and ngspice's
elapsed time, the longest run and all runs together, from ngspice's own
accounting in that run. The model's time is that of its block decks at
each corner.

======== ===== ================ ==============
Bench    Runs  Longest run (s)  All runs (s)
======== ===== ================ ==============
checker  10    794              7450
access   10    153              1383
rho_mc   90    23               1266
rfail    5     181              845
macro    1     781              781
rbl      3     221              632
model    40    75               629
write_mc 60    4                179
powerup  20    16               162
leakage  1     7                7
snm      150   under 1          not printed
======== ===== ================ ==============

The whole .ci/run took 37.9 minutes of wall time and 239.9 CPU minutes of
user time (1.3 of system time) on 8 cores, over the plan's 30 minutes and
195 CPU minutes, and about the 120 minutes at which CI stops a run on 2
cores of this machine. The .ci/run before the strobe state lost its latch
took 23.9 minutes and 147.2 CPU minutes on an earlier day. The strobe
state's change adds the power-up bench (162 s) and 5 s of leakage bench,
and the rest of the rise is the machine's: on it the earlier commit's
benches run as slowly as this one's, access at tt taking 223 CPU seconds
on the earlier commit and 219 on this one, and write_mc at sf 3.3 s a run
on the earlier commit against 2.05 s a run in its own CI run. The planted
faults took 356 s of wall time in regfile.toml, where the decoder fault
reruns the model bench at all five corners, and 15 s in core.toml. The
flow run takes about 1 CPU minute, and the logic benches a few seconds.

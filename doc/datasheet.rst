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
the strobe turns off, so it draws no standby current of its own.

The strobe comes from a replica read bitline drawn in the column's pitch and
loaded like a real one. Five replica units of a third of a read stack each
discharge it in normal mode, and a detector with a trip near 0.4 VDD sets
STROBE_DET, which clears the read state and sets the strobe state. In margin
mode (MS high) three whole read stacks more discharge the replica, so the
window shrinks and a read port weakened by a resistive open fails read-0.

A write starts at the falling edge of CLK. The write driver pulls one write
bitline low through a stack whose data device is gated by the write pulse,
and its cross-coupled pull-ups hold the other high. Both write bitlines are
restored to VDD from the first rising edge without a write, so in standby no
cell sees opposite data on its bitlines.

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
DOUT0-15   out    16     read data, valid from one read's access time to the next
VDD        supply 1      array and periphery, 1.08 to 1.32 V
VDDL       supply 1      control logic, same voltage as VDD
VSS        supply 1      ground
========== ====== ====== ==================================================

BIST_START and BIST_PASS belong to the March C engine, which is not built
yet.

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

Access time runs from CLK crossing VDD/2 to DOUT15 crossing VDD/2, for
read-0 after read-1 and read-1 after read-0 of cell (15,15), and the later
of the two is quoted. Hold is the earliest DOUT change after CLK of the four
reads. The window ratios rho_n and rho_m are the time from the far-end read
wordline to the strobe over the time from it to the sense output (a healthy
bitline at the sense trip). The table gives the access bench on rf_slice,
whose column 15 and replica are the extraction of the drawn blocks, in the
run of section 10. The last three columns are stage crossings of the read-0
after CLK.

====== ====== ====== ===== ===== ===== ======= ========== =======
Corner T (C)  Access Hold  rho_n rho_m RWL     STROBE_DET STROBE
              (ns)   (ns)              (ns)    (ns)       (ns)
====== ====== ====== ===== ===== ===== ======= ========== =======
tt     -40    2.10   1.62  2.65  1.72  0.55    1.50       1.65
tt     85     2.18   1.69  2.73  1.75  0.56    1.56       1.72
ss     -40    3.63   2.73  2.54  1.58  0.88    2.61       2.85
ss     85     3.53   2.71  2.57  1.64  0.87    2.51       2.76
ff     -40    1.38   1.08  2.79  1.80  0.36    1.00       1.10
ff     85     1.55   1.18  3.00  1.82  0.39    1.14       1.25
sf     -40    2.87   2.13  2.70  1.64  0.68    2.08       2.27
sf     85     2.81   2.11  2.76  1.69  0.68    2.03       2.22
fs     -40    1.66   1.32  2.62  1.76  0.45    1.18       1.31
fs     85     1.82   1.43  2.69  1.78  0.48    1.30       1.43
====== ====== ====== ===== ===== ===== ======= ========== =======

Every read returned the right data. The specification's 3.0 ns is met at
every corner but ss, where the extracted core reads in 3.53 to 3.63 ns, and
the row stays open in signoff/pending. On the schematic with the first wire
estimates the same bench gave 2.40 ns at ss. The drawn cell is 10.39 um by
3.24 um, so its read bitline carries 9.9 fF of wire against the 4.8 fF
estimated, each node of the sense and output latches 6 to 9 fF, and the
replica wordlines and predecode line the wire of a 166 um by 52 um array
(section 8). STROBE and PCH_B carry 2.7 fF of wire across each lumped
column of the slice. At ss the window from the far read wordline to
STROBE_DET is 1.64 to 1.72 ns, STROBE_DET to STROBE 0.24 ns through the NOR
and inv_8, and STROBE to DOUT 0.61 to 0.62 ns. The 2.0 ns stretch is missed
at ss, sf, tt and fs.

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
tt     0      0      32    1      1      2.93             3.0
tt     1      0      32    1      1      2.93             3.0
ss     0      0      32    1      1      1.78             2.5
ss     1      0      32    1      1      1.78             2.5
ff     0      0      32    1      1      3.28             4.6
ff     1      0      32    1      1      3.28             4.4
sf     0      0      32    1      1      2.69             3.0
sf     1      0      32    1      1      2.69             3.0
fs     0      0      32    1      1      3.03             3.8
fs     1      0      32    1      1      3.03             3.8
====== ====== ====== ===== ====== ====== ================ ==========

The other figures are listed below. Each names its bench, and all come from
the run of section 10 unless the table says otherwise.

====================================== ========== ================================= ==================
Figure                                 Corner     Value                             Limit
====================================== ========== ================================= ==================
Failing resistance, margin over normal tt         0.477 (24.8 / 52.0 kohm)          0.5 max
Failing resistance, margin over normal ss         0.432 (34.1 / 78.9 kohm)          0.5 max
Failing resistance, margin over normal ff         0.442 (22.4 / 50.7 kohm)          0.5 max
Failing resistance, margin over normal sf         0.450 (30.6 / 67.9 kohm)          0.5 max
Failing resistance, margin over normal fs         0.479 (22.7 / 47.4 kohm)          0.5 max
RBL above trip at the strobe           ff         489 mV (trip 848 mV)              200 mV min
RBL above trip at the strobe           fs         547 mV (trip 788 mV)              200 mV min
Hold SNM, mean minus 3 sigma           ff (worst) 380 mV (30 samples)               150 mV min
rho_m, mean minus 3 sigma              tt         1.66 (30 samples)                 1.28 min, own row
rho_m, mean minus 3 sigma              ss         1.52 (30 samples)                 1.28 min, own row
rho_m, mean minus 3 sigma              sf         1.50 (30 samples)                 1.28 min, own row
Write margin, mean minus 3 sigma       ss         315 ps (30 samples)               100 ps min, own row
Write margin, mean minus 3 sigma       sf         507 ps (30 samples)               100 ps min, own row
Standby leakage per bit                ff         2.17 nA (open, section 7)         2.0 nA max
Whole macro, wrong bits                tt         0 in 32 words                     0 max
Supply current on VDD                  tt         0.213 mA                          0.6 mA max
====================================== ========== ================================= ==================

The hold noise margin bench simulates rf_cell's schematic alone, and rfail
times the wired schematic copy of the column against the extracted replica.
Every other figure takes the extraction of the drawn column and replica.
rfail and rho_mc carry rf_control's five read-state cells alone, with the
other fifteen columns' STROBE, PCH_B and read wordline loads lumped as in
the slice. The failing resistance ratio rose from 0.31 to 0.37 to 0.43 to
0.48 once those loads matched the slice (doc/failures.rst, entry 37): it is
met at every corner, but over the plan's 0.4.

6. Read bitline and sense trip
================================================================================

The rbl bench drives rf_slice through rf_control and rf_decoder, reads a 0
from row 14 and then the 1 of row 15 in each mode with fifteen leaking
cells, and quotes the lower bitline at the strobe above the trip of a copy
of the sense stage on a slow ramp. The trip is 848 mV at ff and 788 mV at
fs, and the bitline stands 489 mV and 547 mV above it. The old row-14
wordline stays below 0.1 mV while the new address settles.

The rfail bench builds the critical column from the leaf cells with wire
estimates taken from the drawn pitch (rf_bitcol_wired, row 15 behind a
series resistance), because the drawn column is simulated from its flat
extraction and has no place for a resistance. Its bitline charge, taken
from the precharge's own supply during the restore, gives 21.1 to 21.4 fF
over the corners. core.toml's core_column bench measures the extracted
column's read bitline the same way, from the column's supply charge while
its precharge restores the bitline after a read 0, and gives 22.9 to
23.1 fF at tt, ss and ff. The extraction of the drawn column carries 9.9 fF
of wire on its read bitline, against 9.75 fF (fifteen 0.65 fF segments) in
the wired copy.

7. Leakage
================================================================================

The leakage bench writes 0 into every cell of one column through the write
port, sets the sense latches with a strobe, restores both write bitlines and
measures the column's supply current over sixteen once it has settled, at
ff, 1.32 V, 85 C. A cell storing 0 is the worst case, with VDD across one
access device and its read stack's lower device on. The table gives the
figures of the run of section 10 on the extracted column.

=================================== =========
Figure                              Value
=================================== =========
Per bit, whole column               2.17 nA
One cell storing 0                  1.71 nA
Sense stage and precharge, a column 7.4 nA
Write driver, apart from the column 3.34 nA
=================================== =========

The specification's 2.0 nA per bit is missed and the row stays open. The
cell alone is 1.71 nA, because the lv NMOS leak more when lengthened (failure
23) and their current per unit of leakage does not improve with width, so
a cell with the 1.5 pull-down ratio stays above about 1.55 nA at minimum
length. Three attempts are recorded in doc/failures.rst (entries 23 and 31)
and in the pending list. A schematic run of the leakage bench outside
sign-off with the sense PMOS at 3.0 um by 0.45 um and every latch PMOS at
l=0.18 um gave 1.99 nA, at the price of 5 fF more gate on the read bitline,
which the access row cannot afford.

8. Drawn core
================================================================================

The drawn core is one column (rf_bitcol: sixteen rf_cell, rf_precharge,
rf_sense) and its replica (rf_replica), drawn side by side by
layout/draw_core.tcl in Magic from the kit's device generators. The replica
rows copy the cell rows' pitch, device orientation and wire layers.
signoff/core.toml judges both blocks: zero errors in the kit's KLayout DRC
deck, an LVS match, one row on each block alone at tt, ss and ff, and the
project's own layout rules.

.. image:: core_layout.png
   :width: 160px

The picture shows the column on the left and the replica on the right. The
table gives the drawn figures.

=================================== ==================
Figure                              Value
=================================== ==================
Bit cell                            10.39 um x 3.24 um
rf_bitcol area                      762 um2
rf_replica area                     1503 um2
Read bitline wire                   9.9 fF
Read wordline wire, one column      2.6 fF
Write wordline wire, one column     3.3 fF
Write bitlines                      11.8 and 12.5 fF
Replica bitline wire                16.5 fF
Column RWL15 to SO, read 0          661 ps at ss (limit 780 ps)
Replica RD_EN to STROBE_DET         1986 ps at ss (limit 2390 ps)
Largest distance to a substrate tie 9.64 um (limit 20 um)
Wide-metal spacing violations       0
=================================== ==================

The wire figures come from the extraction of the drawn blocks. The two
timing rows are core.toml's own, with limits at the ss figure plus 20 %.
layout/rules.py measures LU.b as the largest distance from any point of N+
active outside NWell to the nearest contacted substrate tie, and the
wide-metal spacing rules of Metal1 to Metal5 and TopMetal2. It reports two
cases that the kit's deck passes: an N+ strip of which only a part lies
beyond 20 um, and two wide Metal1 lines closer than 0.22 um to each other.

9. Crossings
================================================================================

`make crossings` runs the short benches once at the crossings that the
supply and temperature ranges allow, outside CI. The table gives its run on
the commit that keeps the checker and the macro at a 100 ps step cap, with
the column and replica extracted as in sign-off.

============ ===== ========== ========== ============ =========== ===================
Crossing     SNM   Leakage    RBL margin Write margin Restore gap Access -40 / 85 C
             (mV)  (nA/bit)   (mV)       (ps)         (ps)        (ns)
============ ===== ========== ========== ============ =========== ===================
ss_cold      485   0.017      430        436          2403        3.63 / 3.53
ff_hot_low   370   1.88       410        730          2861        2.15 / 2.18
ff_cold_high 482   0.116      529        895          3685        1.38 / 1.55
fs_cold_high 497   0.054      579        846          3482        1.66 / 1.82
ss_bcs       436   0.088      423        408          2003        3.62 / 3.51
ff_wcs       418   2.17       489        869          3357        1.39 / 1.56
============ ===== ========== ========== ============ =========== ===================

Every block worked at every crossing, and every read and write returned
the right data. Three runs miss a locked row and so exit with an error:
access at ss_cold and ss_bcs (3.63 and 3.62 ns against 3.0 ns, as at ss),
and leakage at ff with the wcs passives (2.17 nA, as at ff). Both stand in
signoff/pending. The access figures at the -40 C crossings repeat the
locked corners of the same process, because the access row sets the
temperature itself.

10. Runs and CPU time
================================================================================

Every figure of sections 4 to 8, unless a table says otherwise, comes from
one run of .ci/run on a clean clone of the commit that keeps the checker and
the macro at a 100 ps step cap (after the commit that drives STROBE from an
inv_8), with an empty HOME, which ran `signoff run` on signoff/core.toml and
signoff/regfile.toml. The verdicts were SIGNOFF PASS for core.toml and
SIGNOFF OPEN for regfile.toml, with every miss on the pending list. signoff
labels a figure "schematic" whenever any block of its bench is simulated
from its schematic, as rf_control, rf_decoder and rf_write_driver always
are, so its tables call the extracted column's figures schematic too. The
table gives each bench's MOS device count (of the flattened netlist, a
lumped load counted once), its runs, the most accepted time points of one
run, and ngspice's analysis and elapsed times, from ngspice's own
accounting in that run.

======== ======== ===== ========= ======================= ==============
Bench    Devices  Runs  Accepted  Analysis, longest (s)   All runs (s)
======== ======== ===== ========= ======================= ==============
access   2505     10    1420      122                     944
checker  2505     10    6745      579                     5507
macro    4215     1     6105      997                     1005
rbl      2529     2     2900      147                     303
rfail    565      5     318       129 elapsed (tt)        593 elapsed
leakage  182      1     5044      13                      13
snm      8        150   DC sweep  under 1                 not printed
rho_mc   565      90    1832      29                      1561
write_mc 351      60    226       4.8                     148
======== ======== ===== ========= ======================= ==============

rfail's analysis time covers its last trial only, so its row gives
ngspice's elapsed time for the whole deck, 16 trials a corner. The whole
.ci/run took 29.0 minutes of wall time and 173 CPU minutes (user time) on 8
cores, within the plan's 30 minutes and 195 CPU minutes. The checker (92
minutes), rho_mc (26) and the macro (17) carry most of it. The macro's one
run starts about 11 minutes into regfile.toml's sign-off, after the
access and checker runs, and ends last, so it sets the wall time. The run before it, on the
commit that drives STROBE from an inv_8 with a 50 ps step cap in the
checker and the macro, took 31.8 minutes and 190 CPU minutes: the checker
took 6 % more Newton iterations than at 100 ps and the macro 8 % more.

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
next read's strobe.

The strobe comes from a replica read bitline loaded like a real one. Four
replica units of a third of a read stack each discharge it in normal mode,
and a detector with a trip near 0.4 VDD sets STROBE_DET, which clears the
read state and sets the strobe state. The read window is therefore about
2.3 to 2.9 times the time a healthy cell needs to reach the sense trip. In
margin mode (MS high) one whole read stack and one third-stack unit more
discharge the replica and
the window shrinks to 1.5 to 1.8 times that time, so a read port weakened by
a resistive open fails read-0.

2. Pins
================================================================================

The core rf_macro has the pins below. Inputs are sampled at the rising edge
of CLK.

========== ===== ====== ==================================================
Pin        Dir   Width  Function
========== ===== ====== ==================================================
CLK        in    1      clock, rising edge, 100 MHz nominal
RA0-RA3    in    4      read address
WA0-WA3    in    4      write address
WD0-WD15   in    16     write data
WE         in    1      write enable, active high
MS         in    1      margin select, high shortens the read window
DOUT0-15   out   16     read data, valid from one read's access time to the next
VDD        supply       array and periphery, 1.08 to 1.32 V
VDDL       supply       control logic, same voltage as VDD
VSS        supply       ground
========== ===== ====== ==================================================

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
read-1 after read-0 and read-0 after read-1 of cell (15,15), and the later
of the two is quoted. Hold is the earliest DOUT change after CLK of the four
reads, so DOUT keeps its value at least this long after the next rising
edge. The window ratios rho_n and rho_m are the time from the far-end read
wordline to the strobe over the time from it to the sense output (a healthy
bitline at the sense trip). The table gives the access bench on rf_slice
(schematic, estimated wire loads) in the sign-off run of section 8.

====== ====== =========== ========= ===== ===== ======
Corner T (C)  Access (ns) Hold (ns) rho_n rho_m Errors
====== ====== =========== ========= ===== ===== ======
tt     -40    1.41        1.20      2.43  1.65  0
tt     85     1.46        1.24      2.50  1.68  0
ss     -40    2.40        2.00      2.31  1.51  0
ss     85     2.33        1.96      2.28  1.53  0
ff     -40    0.95        0.81      2.62  1.75  0
ff     85     1.07        0.87      2.87  1.82  0
sf     -40    1.90        1.57      2.42  1.55  0
sf     85     1.86        1.54      2.47  1.59  0
fs     -40    1.13        0.98      2.46  1.73  0
fs     85     1.24        1.05      2.55  1.74  0
====== ====== =========== ========= ===== ===== ======

The access bench also prints the stage crossings of the read-0 after CLK,
from the registered address through PCH_B, RD_EN, the far read wordline,
STROBE_DET and STROBE to DOUT. At ss the far read wordline rises about
0.95 ns after CLK, against the plan's 0.90 ns for register and decode, and
the read window is longer than planned because of the low sense trip
(section 6). The 3.0 ns limit holds with 0.60 ns to spare (2.40 ns at ss,
-40 C), and the 2.0 ns stretch is missed at ss.

5. Function, margin and power
================================================================================

Each checker run writes the checkerboard through rf_slice, reads it while
writing its inverse, then reads the inverse, 48 cycles at 100 MHz with both
ports busy in every cycle. It compares 47 words (every bit of row 15 and bit
15 of the other words, which are the real cells of the slice). Cell (15,15)
is read once as 0 and once as 1 in each run. The write-end figures are the
time from the far write wordline falling to the next change of the
registered write address, and the peak of the written cell's 0 node after
WR_EN falls.

====== ====== ====== ===== ====== ====== ============= ==========
Corner Margin Errors Words Read 0 Read 1 WWL lead (ns) 0 node (mV)
====== ====== ====== ===== ====== ====== ============= ==========
tt     0      0      47    1      1      3.09          1.2
tt     1      0      47    1      1      3.10          1.0
ss     0      0      47    1      1      2.02          1.0
ss     1      0      47    1      1      2.01          1.0
ff     0      0      47    1      1      3.45          1.6
ff     1      0      47    1      1      3.45          1.6
sf     0      0      47    1      1      2.78          1.2
sf     1      0      47    1      1      2.79          1.0
fs     0      0      47    1      1      3.23          0.9
fs     1      0      47    1      1      3.23          0.9
====== ====== ====== ===== ====== ====== ============= ==========

The other figures are listed below, each from the sign-off run of section 8
on the schematic.

====================================== ========== ================================ =================
Figure                                 Corner     Value                            Limit            
====================================== ========== ================================ =================
Failing resistance, margin over normal tt         0.404 (13.7 / 33.9 kohm)         0.5 max
Failing resistance, margin over normal ss         0.187 (9.7 / 51.7 kohm)          0.5 max
Failing resistance, margin over normal ff         0.381 (13.6 / 35.6 kohm)         0.5 max
Failing resistance, margin over normal sf         0.304 (14.7 / 48.4 kohm)         0.5 max
Failing resistance, margin over normal fs         0.404 (12.3 / 30.5 kohm)         0.5 max
RBL above trip at the strobe           ff         538 mV (trip 801 mV)             200 mV min
RBL above trip at the strobe           fs         594 mV (trip 746 mV)             200 mV min
Hold SNM, mean minus 3 sigma           ff (worst) 380 mV (30 samples)              150 mV min
rho_m, mean minus 3 sigma              tt         1.455 (mean 1.649, sigma 0.064)  1.28 min, own row
rho_m, mean minus 3 sigma              ss         1.289 (mean 1.522, sigma 0.078)  1.28 min, own row
rho_m, mean minus 3 sigma              sf         1.283 (mean 1.557, sigma 0.091)  1.28 min, own row
Standby leakage per bit                ff         2.35 nA (open)                   2.0 nA max
Whole macro, wrong bits                tt         0 in 32 words                    0 max
Supply current on VDD                  tt         0.122 mA (VDDL 0.113 mA)         0.6 mA max
====================================== ========== ================================ =================

6. Read bitline and sense trip
================================================================================

The skewed sense inverter trips at 0.56 to 0.60 VDD over the five corners
(a DC sweep of the inverter alone on the schematic, outside sign-off), and
at 801 mV (ff) and 746 mV (fs) in the rbl bench, not at the 0.7 VDD the
plan assumed. A higher trip needs a wider PMOS, whose
off-current alone would exceed the column's leakage budget. The lower trip
leaves more margin above it for a read-1 with fifteen leaking cells. The rbl
bench drives rf_slice through rf_control and rf_decoder, reads a 0 from row
14 and then the 1 of row 15 in each mode, and quotes the lower bitline at
the strobe. The old row-14 wordline stays below 0.1 mV while the new address
settles.

7. Leakage
================================================================================

The leakage bench holds every cell of one column at 0 while the write driver
holds the write bitlines at 1, so both access devices and the read stack of
every cell leak. The figure is the column's ground current over sixteen, so
it includes the access leakage that the held write bitlines feed into the
cells. Operating-point runs of one rf_cell at ff, 85 C, 1.32 V (schematic,
outside sign-off) give 2.14 nA for the cell alone in this state (0.12 nA
pull-up, 0.62 nA pull-down, 0.43 nA for each access device, 0.42 nA read
stack), which exceeds the specification's 2 nA per bit before any periphery
is added, and 0.95 to 1.28 nA for cells that store the same data as the
held write bitlines. The row stays open. Write bitlines held both high in
standby would take one access leakage out of every cell, about 0.4 nA per
bit, but need a restore that starts only after the write wordline has
fallen, which is a change of the plan. The write driver's own hold current
is outside the column and is not counted. The leakage bench prints it as
driver_na, 13.4 nA at ff in the run of section 8.

8. Runs and CPU time
================================================================================

Every figure above, except those of the two schematic runs outside
sign-off that sections 6 and 7 name, comes from one run of
`signoff run signoff/regfile.toml` made by .ci/run on a clean clone of the commit that sets margin mode to one
whole stack and one third-stack unit (spec check 1659 s on 8 cores, verdict
SIGNOFF OPEN with every miss on the pending list), on the schematic with estimated
wire loads. No layout is drawn yet, so no figure comes from an extracted
layout, and no model exists yet. The table gives each bench's device count
(MOS devices of the flattened netlist, a lumped load counted once), its
accepted time points and the ngspice analysis time of one run, from
ngspice's own accounting in the same run. The snm and rho_mc decks print no
accounting, so their times per sample come from runs of the same decks by
hand outside sign-off.

======== ======== ===== ============== ========================
Bench    Devices  Runs  Accepted       Analysis (s, longest)   
======== ======== ===== ============== ========================
access   2262     10    4458           174
checker  2262     10    8906           623
macro    3972     1     5542           764
rbl      2285     2     2898           111
rfail    1367     5     402 per trial  19 per trial, 24 trials
leakage  163      1     4026           6
snm      8        150   DC sweep       under 1 s per sample
rho_mc   502      90    not recorded   21 to 25 s per sample
======== ======== ===== ============== ========================

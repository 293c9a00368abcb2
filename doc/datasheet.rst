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
2.2 to 2.8 times the time a healthy cell needs to reach the sense trip. In
margin mode (MS high) one whole read stack more discharges the replica and
the window shrinks to 1.6 to 1.9 times that time, so a read port weakened by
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

ACCESS_TABLE

The stage crossings of the read-0 at ss, 85 C are 0.27 ns to the registered
address, 0.47 ns to PCH_B, 0.61 ns to RD_EN, 0.95 ns to the far read
wordline, 1.82 ns to STROBE_DET, 1.97 ns to STROBE and 2.27 ns to DOUT
(same run). The plan's 1.8 ns budget is exceeded by the clock-to-wordline
path (0.95 ns against 0.90 ns) and by the read window, which the low sense
trip (section 6) lengthens. The 3.0 ns limit holds with 0.65 ns to spare,
and the 2.0 ns stretch is missed at ss.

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

CHECKER_TABLE

The other figures are listed below, each from the sign-off run of section 8
on the schematic.

OTHER_TABLE

6. Read bitline and sense trip
================================================================================

The skewed sense inverter trips at 0.56 to 0.61 VDD over the corners, not at
the 0.7 VDD the plan assumed. A higher trip needs a wider PMOS, whose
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
cells. At ff, 85 C, 1.32 V the cell alone draws 2.14 nA in this state (0.12
nA pull-up, 0.62 nA pull-down, 0.43 nA for each access device, 0.42 nA read
stack), which exceeds the specification's 2 nA per bit before any periphery
is added. Cells that store the same data as the held write bitlines draw
0.95 to 1.28 nA. The row stays open. Write bitlines held both high in
standby would take one access leakage out of every cell, about 0.4 nA per
bit, but need a restore that starts only after the write wordline has
fallen, which is a change of the plan. The write driver's own hold current
(8 to 13 nA per column at ff) is outside the column and is not counted.

8. Runs and CPU time
================================================================================

Every figure above comes from one run of `signoff run signoff/regfile.toml`
made by .ci/run on a clean clone (RUN_DATE), on the schematic with estimated
wire loads. No layout is drawn yet, so no figure comes from an extracted
layout, and no model exists yet. The table gives each bench's device count
(MOS devices of the flattened netlist, a lumped load counted once), its
accepted time points and the ngspice analysis time of one run, from
ngspice's own accounting in the same run.

CPU_TABLE

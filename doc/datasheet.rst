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
2.4 to 2.9 times the time a healthy cell needs to reach the sense trip. In
margin mode (MS high) two whole read stacks more discharge the replica and
the window shrinks to 1.3 to 1.5 times that time, so a read port weakened by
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

RESULTS_SECTIONS

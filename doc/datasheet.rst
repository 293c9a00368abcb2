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
loaded like a real one. Two replica units, of a half and a quarter of a read
stack, discharge it in normal mode, and a detector with a trip near 0.4 VDD
sets a two-gate strobe state beside it, which raises STROBE and, through
STROBE_DET, clears the read state. In margin mode (MS high) a copy of the
two units discharges the replica as well, so the window shrinks and a read
port weakened by a resistive open fails read-0. The next read's RD_EN
clears the strobe state ahead of its wordline.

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
within 2.4 % (section 10).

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
DOUT0-15   out    16     read data, valid from one read's access time to the next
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

Access time runs from CLK crossing VDD/2 to DOUT15 crossing VDD/2, for
read-0 after read-1 and read-1 after read-0 of cell (15,15), and the later
of the two is quoted. Hold is the earliest DOUT change after CLK of the four
reads. The window ratios rho_n and rho_m are the time from the far-end read
wordline to the strobe over the time from it to the sense output (a healthy
bitline at the sense trip). The table gives the access bench on rf_slice,
whose column 15 and replica are the extraction of the drawn blocks, in the
run of section 13. The last three columns are stage crossings of the read-0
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
(section 9). STROBE and PCH_B carry 2.7 fF of wire across each lumped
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
the run of section 13 unless the table says otherwise.

====================================== ========== ================================= ==================
Figure                                 Corner     Value                             Limit
====================================== ========== ================================= ==================
RBL above trip at the strobe           ff         489 mV (trip 848 mV)              200 mV min
RBL above trip at the strobe           fs         547 mV (trip 788 mV)              200 mV min
Hold SNM, mean minus 3 sigma           ff (worst) 380 mV (30 samples)               150 mV min
rho_m, mean minus 3 sigma              tt         1.67 (30 samples)                 1.28 min, own row
rho_m, mean minus 3 sigma              ss         1.52 (30 samples)                 1.28 min, own row
rho_m, mean minus 3 sigma              sf         1.51 (30 samples)                 1.28 min, own row
Write margin, mean minus 3 sigma       ss         315 ps (30 samples)               100 ps min, own row
Write margin, mean minus 3 sigma       sf         507 ps (30 samples)               100 ps min, own row
Standby leakage per bit                ff         2.17 nA (open, section 8)         2.0 nA max
Whole macro, wrong bits                tt         0 in 16 words                     0 max
Supply current on VDD                  tt         0.203 mA                          0.6 mA max
====================================== ========== ================================= ==================

The hold noise margin bench simulates rf_cell's schematic alone, and rfail
times the wired schematic copy of the column against the extracted replica.
Every other figure takes the extraction of the drawn column and replica.
rho_mc carries rf_control's five read-state cells alone, with the other
fifteen columns' STROBE, PCH_B and read wordline loads lumped as in the
slice. The failing-resistance ratio is in section 7.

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

The plot below shows the read-0 of cell (15,15) in each mode from the
access bench at tt, 85 C, in the run of section 13: the far read wordline,
the read bitline, the replica bitline and the strobe, with the column and
replica extracted.

.. image:: bitlines_tt.png
   :width: 480px

7. Margin-mode screen
================================================================================

The rfail bench finds the smallest series resistance in row 15's read stack
that fails read-0 in each mode, by a bracket from its own healthy read and
a bisection, on the critical column built from the leaf cells with wire
estimates (rf_bitcol_wired) against the extracted replica. The model bench
gives the same figure from the model's equations (section 10). The table
gives both from the run of section 13, and the plot below shows the ratios.

====== ========== ========== ======= ========== ========== =======
Corner rfail      rfail      rfail   Model      Model      Model
       normal     margin     ratio   normal     margin     ratio
       (kohm)     (kohm)             (kohm)     (kohm)
====== ========== ========== ======= ========== ========== =======
tt     52.0       24.8       0.477   63.1       25.2       0.400
ss     78.9       34.1       0.432   88.1       32.4       0.368
ff     50.7       22.4       0.442   55.9       20.6       0.368
sf     67.9       30.6       0.450   99.6       33.8       0.339
fs     47.4       22.7       0.479   50.0       20.7       0.413
====== ========== ========== ======= ========== ========== =======

.. image:: fail_ratio.png
   :width: 480px

The specification's 0.5 is met at every corner on transistors, over the
plan's 0.4. The model puts the margin-mode resistance within 11 % of the
transistors' and the normal-mode one 5 to 47 % high, because its stack is
an RC to the sense trip while the transistor stack stays near saturation
for most of the discharge, so its ratio reads 0.06 to 0.11 low.

`make defect` runs the read-port opens of the 8T cell paper (8T SRAM
Defective Cell with Open Defects, sections III and IV) in the far cell of
the critical column at tt, outside CI, after W1-W1-W0 and W0-W0-W0 writes on
consecutive cycles, read in the next cycle (short gap) or six cycles later
(long gap), in both modes. Its 208 runs took 76 CPU minutes, and
doc/defect_table.rst lists every run. The findings are these.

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
0.29 fF (`make gate_open`, model at its tt defaults). The table compares the
smallest failing resistance of each case.

============ ===== ============= ============= ============= =============
Sequence     Gap   Transistors   Transistors   Model         Model
                   margin (Mohm) normal (Mohm) margin (Mohm) normal (Mohm)
============ ===== ============= ============= ============= =============
W1-W1-W0-R0  short 17            24            24            100
W1-W1-W0-R0  long  200           280           280           400
W0-W0-W0-R0  short 100           200           200           200
W0-W0-W0-R0  long  280           400           400           1000
============ ===== ============= ============= ============= =============

The model fails each case at the same value of the sweep as the
transistors or at one or two values above it. Its failing gate voltages,
0.69 V in margin mode and 0.56 V in normal mode at tt, lie 0.03 to 0.11 V
under the transistors' bounds, so the model is lenient towards a gate
open. Both show the same screen. Margin mode fails opens that normal mode
passes, the smallest after W1-W1-W0-R0 at the short gap (17 Mohm on
transistors, 24 Mohm in the model), and W0-W0-W0-R0 or the long gap needs
an open five to twenty times larger to fail.

8. Leakage
================================================================================

The leakage bench writes 0 into every cell of one column through the write
port, sets the sense latches with a strobe, restores both write bitlines and
measures the column's supply current over sixteen once it has settled, at
ff, 1.32 V, 85 C. A cell storing 0 is the worst case, with VDD across one
access device and its read stack's lower device on. The table gives the
figures of the run of section 13 on the extracted column.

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

9. Drawn core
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

10. Timed model
================================================================================

rtl/rf_model.sv is a timed real-number model of the macro in SystemVerilog,
with the pins of section 2. It registers the inputs at the rising edge,
writes at the falling edge, and times each read from the equations below,
in which every quantity is a parameter of the model.

::

    t_RWL    = T_RD_EN + T_DECODE                          far cell's read wordline
    t_DET    = T_RD_EN + T_REPLICA_WL + C_REPLICA (VDD - V_DETECT) / I_r
    t_STROBE = t_DET + T_STROBE                            I_r = I_NORMAL, or I_MARGIN with MS high
    R_stack  = (VDD - V_SW) / (I_STACK ln(VDD / V_SW))
    t_SO     = t_RWL + (R_stack / d + R_series) C_RBL ln(VDD / V_SW) + T_INV
    d        = ((V_G - V_T) / (VDD - V_T))^ALPHA           RD gate at V_G, plus V_BOOST for an open gate
    DOUT     = t_STROBE + T_DOUT_FALL or T_DOUT_RISE       read 0 only if t_SO <= t_STROBE

A healthy cell has R_series = 0 and its RD gate at VDD, so t_SO - t_RWL is
the column's sense time. A weak read port is a series resistance R_series,
and an RD gate open is a gate that relaxes towards QB with a time constant
tau after each write, V_G(t) = QB + (V_G(t0) - QB) exp(-(t - t0) / tau). A
read-0 that misses the strobe returns the precharged 1. The smallest
R_series that fails read-0 follows from t_SO = t_STROBE, and its ratio in
the two modes is the model's own failing-resistance ratio.

The model bench (scripts/model_bench.tcl, signoff's bench model) finds the
parameters at each corner from eight block runs, each block driven with the
10 to 90 % edge that its driver makes in the run before it and loaded with
the gates and wire that the macro hangs on it. The table below lists them.

=========================== ===================================== ==========================================
Block run                   Netlist                               Parameters
=========================== ===================================== ==========================================
rf_control, read start      schematic, with the decoder's and     T_RD_EN, RD_EN edge
                            replica's enable gates lumped
rf_decoder                  schematic, RWL15 with sixteen read    T_DECODE, RWL edge
                            stacks and its wire
rf_replica, each mode       extraction of the drawn replica       T_REPLICA_WL, C_REPLICA, V_DETECT,
                                                                  I_NORMAL, I_MARGIN, STROBE_DET edge
rf_control, strobe          schematic, with sixteen sense stages  T_STROBE, STROBE edge
                            and the wire lumped
rf_bitcol                   extraction of the drawn column        C_RBL, T_INV, T_DOUT_FALL, T_DOUT_RISE
rf_sense                    schematic of the column's sense       V_SW
                            stage, on a slow bitline ramp
read stack                  two sg13_lv_nmos, RD gate at VDD,     I_STACK, V_T, ALPHA, V_BOOST
                            0.75 VDD and 0.5 VDD; one more with
                            its gate behind 1 Gohm from 0.6 VDD
=========================== ===================================== ==========================================

The capacitances are the supply charge of each precharge restore over the
bitline's swing. The replica's figure holds the detector's and keepers' own
charge as well, so I_NORMAL and I_MARGIN are effective currents and only
their product with C_REPLICA times the strobe. V_DETECT is the replica
bitline at which STROBE_DET crosses VDD/2, so it includes the detector's
delay. T_INV is the column's sense time (RWL to SO) less the stack's RC
discharge to V_SW at its full current. V_T and ALPHA fit the read stack
between 0.5 VDD and VDD on its gate and are not device thresholds.
V_BOOST is the rise of a gate behind an open when RDaux turns on and the
stack's middle node couples it up, 0.3 ns after the wordline.

The transistor reference is one read each way on the extracted column and
replica, with rf_control's read-state cells and the read decoder (row 14
storing 1, row 15 storing 0, then row 14 again), in normal mode at the
corner's own temperature. The model then reads the same words in Icarus,
and the bench prints the error of the later read. The table gives the
parameters and the comparison from the run of section 13.

============ ===== ======= ======= ======= ======= =======
Parameter    Unit  tt      ss      ff      sf      fs
============ ===== ======= ======= ======= ======= =======
T_RD_EN      ns    0.299   0.461   0.214   0.366   0.262
T_DECODE     ns    0.235   0.381   0.164   0.291   0.209
T_REPLICA_WL ns    0.350   0.565   0.247   0.443   0.307
C_RBL        fF    22.8    28.8    23.0    24.2    22.8
V_SW         V     0.747   0.698   0.860   0.709   0.803
I_STACK      uA    46.9    24.6    68.0    29.1    62.6
T_INV        ns    0.196   0.279   0.129   0.277   0.162
C_REPLICA    fF    88.8    76.6    96.1    85.3    89.8
V_DETECT     V     0.273   0.208   0.365   0.264   0.298
I_NORMAL     uA    96.8    46.1    140.2   53.9    131.2
I_MARGIN     uA    186.3   89.3    298.6   112.3   249.9
T_STROBE     ns    0.130   0.204   0.096   0.158   0.118
T_DOUT_FALL  ns    0.367   0.591   0.264   0.471   0.316
T_DOUT_RISE  ns    0.439   0.739   0.290   0.576   0.364
V_T          V     0.554   0.497   0.605   0.507   0.606
ALPHA              0.957   1.277   0.592   1.474   0.657
V_BOOST      V     0.142   0.128   0.154   0.126   0.157
============ ===== ======= ======= ======= ======= =======

The model's access is the later of its two reads, and the error is taken
against the later of the transistors' two reads at the same corner.

====== ============== ========== =========
Corner Transistors    Model      Error
       (ns)           (ns)       (%)
====== ============== ========== =========
tt     2.095          2.069      1.26
ss     3.474          3.418      1.63
ff     1.535          1.501      2.17
sf     2.829          2.833      0.17
fs     1.793          1.751      2.34
====== ============== ========== =========

The model meets the specification's 15 % at every corner, and the 5 % aim.
The planted fault tests/faults/decoder_enable_fanout.patch gives the four
predecode enable devices of rf_decoder m=24, which loads RD_EN with about
twenty times the decoder input that the model's rf_control block drives.
The transistor read then comes 0.37 to 0.93 ns later while the model's
access stays, and the decoder's own delay moves, so model_access fails at
every corner (19.6 to 23.5 %, run outside sign-off on a patched copy, and
caught in the run of section 13).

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
gives the cases, with the model's failing resistances of 25.0 kohm (margin
mode) and 62.8 kohm (normal mode) and its margin-mode failing gate voltage
of 0.692 V. The testbench takes each gate open's time constant from a sweep
of 1 ns to 1 us through the sequence at the cycle time, as the one with the
widest gate margin on both sides of that voltage.

================== ================================================ ======
Case               Defect and checks                                Result
================== ================================================ ======
healthy            no defect; pins held during BIST_START, pins     pass
                   follow the sequence, returned at edge 212,
                   BIST_PASS low during the test and high after,
                   user write and read after the test
weak read port     39.7 kohm in the read stack, between the two     pass
                   failing resistances; normal-mode user read
                   correct, margin-mode user read fails bit 15,
                   test fails
gate open, long 1  RD gate open, tau 91.8 ns; first miscompare in   pass
                   element 8 (W0-W0-W0-R0), 281 mV beyond the
                   failing gate voltage
gate open, short 1 RD gate open, tau 13.0 ns; first miscompare in   pass
                   element 6 (W1-W1-W0-R0), March C- passes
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
delay runs from 1.0 ns (the earliest DOUT change, 1.08 ns at ff) to 3.7 ns
(the slowest access on the extracted core), and the macro pins have 1.0 ns
of output delay for the macro's input registers.

`make cosim` runs elements 6 to 8 of the engine in Icarus through ngspice's
d_cosim against the transistor slice (rf_slice, its column 15 and replica
extracted) at tt, with every address pin of the slice tied to word 15, the
critical word. A wrapper (rtl/rf_bist_cosim.sv) starts the engine at
element 6 half a cycle after its reset, and the engine's RTL is unchanged.
Run outside sign-off at tt, the engine finished at 1176 ns after 32
compares with BIST_PASS high, in 2,038 CPU seconds. Both elements read only
0, so that run cannot catch a bit stuck at 0.

The table gives the figures of the logic from the run of section 13. The
engine maps to 192 cells after synthesis in the flow.

========================== ===================== ============ ===========
Bench                      Figure                Limit        Result
========================== ===================== ============ ===========
bist, around the model     failed checks         0 max        0
reset, in Icarus           unknown outputs       0 max        0
flow, routed               DRC, antenna and      0 max        0
                           unrouted violations
flow, slow Liberty, 1.05   worst setup slack     0 min        5.343 ns
flow, fast Liberty, 0.95   worst hold slack      0 min        0.185 ns
========================== ===================== ============ ===========

12. Crossings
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

13. Runs and CPU time
================================================================================

Every figure of sections 4 to 11, unless a table says otherwise, comes from
one run of .ci/run on a clean clone of the commit that runs rho_mc at a
20 ps step, with an empty HOME, which ran the tests and `signoff run` on
signoff/core.toml and signoff/regfile.toml. The verdicts were SIGNOFF PASS
for core.toml and SIGNOFF OPEN for regfile.toml, with only access and
leakage missed, both on the pending list, and every planted fault caught.
The transistor figures of that run equal those of the run before it, on the
commit that gives the model the sense stage's switching trip, except the
supply current (0.213 mA before the macro bench was shortened) and rho_m
(within 0.6 %, before rho_mc's step changed). signoff labels a figure
"schematic" whenever any block of its bench is simulated from its
schematic, as rf_control, rf_decoder and rf_write_driver always are, so
its tables call the extracted column's figures schematic too. The table
gives each bench's runs and ngspice's elapsed time, the longest run and all
runs together, from ngspice's own accounting in that run. The model's time
is that of its eight decks at each corner.

======== ===== ================ ==============
Bench    Runs  Longest run (s)  All runs (s)
======== ===== ================ ==============
checker  10    685              6489
rho_mc   90    20               1172
access   10    138              1157
macro    1     659              659
rfail    5     128              582
rbl      2     170              324
model    5     56               261
write_mc 60    7                183
leakage  1     10               10
snm      150   under 1          not printed
======== ===== ================ ==============

The whole .ci/run took 27.5 minutes of wall time and 192.2 CPU minutes
(user time) on 8 cores, within the plan's 30 minutes and 195 CPU minutes.
The planted faults took 153 s of wall time in regfile.toml, where the
decoder fault reruns the model bench at all five corners, and 26 s in
core.toml. The flow run takes about 2 CPU minutes, and the logic benches a
few seconds. The run before it, with the macro at 34 cycles and rho_mc at
a 10 ps step, took 36.6 minutes and 213.6 CPU minutes (doc/failures.rst,
entry 48).

================================================================================
rf_bist datasheet
================================================================================

1. Description
================================================================================

rf_bist is the March C self-test engine of viridian-regfile together with the
muxes that hand the macro's pins to it. While a test runs, the engine drives
RA, WA, WD, WE and MS itself, with MS high, so every read of the test is made
in margin mode and a weak read port fails on the tester. At the end of the
test it returns the pins to the user side and reports the result on
BIST_PASS.

The engine is synthesisable SystemVerilog (rtl/rf_bist.sv) with one clock,
CLK, on its rising edge, and no latch. Yosys maps it to 146 cells of the
kit's standard-cell library at 1.20 V, 25 C (synth, dfflibmap and abc), 13
of them flip-flops.

No register has a power-on reset. A BIST_START pulse is therefore required
after power-up, and until then the macro pins, BIST_DONE and BIST_PASS are
unknown.

2. Pins
================================================================================

rf_bist has the pins below. BIST_START and DOUT are sampled at the rising
edge of CLK. The user-side inputs reach the macro pins through a mux alone,
and the macro samples them.

============ ====== ====== ===================================================
Pin          Dir    Width  Function
============ ====== ====== ===================================================
CLK          in     1      clock, rising edge, 100 MHz nominal
BIST_START   in     1      synchronous reset of the engine, high for at least
                           one rising edge, and its fall starts the test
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
BIST_DONE    out    1      high once the pins are returned, from edge 212
                           after BIST_START falls until BIST_START rises
BIST_PASS    out    1      high after a test that found no error, low during
                           a test and after a failure, valid while BIST_DONE
                           is high
============ ====== ====== ===================================================

3. Test timing
================================================================================

While BIST_START is high, the engine holds the macro pins with WE low and MS
high. BIST_START must be high for at least one rising edge of CLK. Edges are
counted from the first rising edge that samples BIST_START low, which is
edge 1, and the count is fixed. BIST_PASS stays valid until BIST_START rises
again, and a BIST_START pulse during a test restarts it.

The table below gives the edges of a test. At 100 MHz a test takes 2.12 us.

=================================================== ====
Event                                               Edge
=================================================== ====
BIST_START sampled low                              1
first test operation sampled by the macro           2
last test operation sampled by the macro            211
pins returned, BIST_DONE high, BIST_PASS valid      212
first user operation sampled by the macro           213
=================================================== ====

4. Test sequence
================================================================================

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
after it flipped from 1 to 0, after two cycles at 1 (8T SRAM Defective Cell
with Open Defects, section III B, write history W1-W1-W0), so a gate with a
time constant of one or two cycles is still below its failing voltage at the
read. Element 7
leaves each word at 1 for 16 to 46 cycles before element 8 flips it to 0
and reads it 2.5 cycles later. That catches a gate with a time constant of
several cycles, which the two cycles at 1 of element 6 leave charged.

5. Compare
================================================================================

The macro reads at the edge after the engine issues a read, and DOUT holds
that word from its access time to the next read's access time. The engine
therefore compares the whole 16-bit word against all zeros or all ones at
the following edge. This needs the macro's earliest DOUT change after an
edge to exceed the flip-flop hold time and the clock insertion delay
(Design review of the architecture, finding 3).

A compare is enabled only by a read of the test. The macro's DOUT is unknown
until its first read, and it never reaches the fail flag while no compare is
due. An unknown DOUT at a compare makes BIST_PASS unknown rather than high.

6. Verification
================================================================================

The testbench rtl/tb_rf_bist.sv runs rf_bist around the timed model rf_model
at its default typical parameters and 100 MHz, one case after another with a
BIST_START pulse between them. Every cycle of each test it compares the
macro pins with the sequence of section 4, and it reads the element of the
first miscompare from the engine. It prints failures, the number of failed
checks. The read-port defects are placed on word 7, bit 15, where every read
of March C- comes 15 cycles or more after the word's last write.

The cases are listed below.

================== ================================================ ======
Case               Defect and checks                                Result
================== ================================================ ======
healthy            no defect, pins held during BIST_START, pins     pass
                   follow the sequence, returned at edge 212,
                   BIST_PASS low during the test and high after,
                   user write and read after the test
weak read port     series resistance at the geometric mean of the   pass
                   margin-mode and normal-mode failing resistances,
                   normal-mode user read correct, margin-mode user
                   read fails bit 15, test fails
gate open, long 1  RD gate open, first miscompare in element 8      pass
gate open, short 1 RD gate open, first miscompare in element 6      pass
stuck cell         word 12, bit 4 stuck at 0, test fails, first     pass
                   miscompare in element 2
================== ================================================ ======

For each gate open, the testbench sweeps the time constant from 1 ns to
1 us, walks the cell's gate through the sequence at the cycle time, and
takes the time constant that leaves the widest gate voltage, against the
model's margin-mode gate_fail_v, on the passing and the failing side.

The defect values that the testbench took from the model at the typical
corner are listed below. The gate margin is the least distance of the gate
voltage at a read-0 from gate_fail_v (0.921 V in margin mode).

================== ========== ===================================================
Defect             Value      Model figure
================== ========== ===================================================
series resistance  14.4 kohm  read-0 fails above 9.1 kohm in margin mode and
                              above 22.9 kohm in normal mode
gate open, long 1  91.8 ns    gate margin 52 mV
gate open, short 1 8.3 ns     gate margin 279 mV
================== ========== ===================================================

The reset test rtl/tb_rf_bist_reset.sv starts with every register unknown,
applies a BIST_START pulse of three cycles, and counts every output bit of
rf_bist that is unknown or floating at a rising edge over the whole test and
24 user cycles after it. It prints unknowns.

The table below gives the figures of both benches, run with signoff sim at
the typical corner (logic simulation in Icarus, which no corner bears on).

============== =================== ========== ======
Bench          Figure              Limit      Result
============== =================== ========== ======
bist           failures            0 max      0
reset          unknowns            0 max      0
============== =================== ========== ======

The planted fault tests/faults/bist_r1w0_down_order.patch runs element 4 up
instead of down. A healthy macro still passes the test, and the testbench's
sequence check fails (failures = 1).

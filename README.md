# viridian-regfile

viridian-regfile is a 16-word by 16-bit register file macro with one read port
and one write port, built from 8T cells in IHP SG13G2 with sg13_lv devices at
1.2 V (1.08 to 1.32 V, -40 to 85 C). It holds the per-port descriptor tables
of an optical-link switch chip. Every clock cycle reads one word while the
clock is high and writes another while it is low.

The read port is single ended. A replica read bitline, loaded like a real one
and discharged by a few replica read stacks, times the strobe that closes the
sense latch, so the read window tracks process, supply and temperature with
no trim. A margin-select pin switches in more replica stacks. The strobe then
fires earlier, and a read port weakened by a resistive open or a floating gate
fails read-0 on the tester instead of in the field.

## Quick start

```
make signoff    # builds the layout, netlists and benches, runs signoff on both configurations
make test       # the project's own tests, ending in "N passed, N failed"
make layout     # draws the column and the replica with Magic into build/layout
make picture    # redraws doc/core_layout.png from that layout
make rules      # the project's own LU.b and wide-metal spacing check on the drawn core
make crossings  # short benches at the crossings of the supply and temperature ranges, outside CI
make model      # the timed model against the transistors at one corner (CORNER=tt)
make bist       # the March C engine around the model in Icarus (make reset for its reset test)
make flow       # the March C engine through the kit's stock OpenROAD flow
make cosim      # the engine's history elements on the transistor slice through d_cosim, outside CI
make plots      # redraws the datasheet's plots from the last sign-off run, with gnuplot
make defect     # read-port open defects of the far cell at tt, outside CI (doc/defect_table.rst)
make gate_open  # the model's RD gate open on the defect bench's sequences
make leakage_split  # the cell's and sense stage's standby current by device at ff, outside CI
```

Both targets install what they use on a fresh machine (Tcl and Icarus
Verilog from Debian's packages) and stop if ngspice, signoff, magic, yosys,
openroad or Python's klayout module is missing. The project needs these tools:

| Tool    | Use                                                              |
|---------|------------------------------------------------------------------|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice | transistor-level simulation, with the PDK's PSP models (OSDI)    |
| tclsh   | netlist and bench generators, measurement scripts and tests      |
| magic   | draws the bit column and the replica with the PDK's device generators |
| python3 | the layout rule script (layout/rules.py), with the klayout and numpy modules; `PYTHON_EXE` names it, /opt/eda/bin/python3 by default |
| iverilog | the timed model, the March C engine's testbench and its reset test (Icarus Verilog, from Debian's packages when missing) |
| yosys, openroad | synthesis and the stock OpenROAD flow of the March C engine (flow/, with the flow in `FLOW_HOME`, /opt/orfs/flow by default) |
| gnuplot | the datasheet's plots (`make plots`, not run by CI; Debian's gnuplot-nox) |

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in signoff/pending, which lists every
row, block and fault that is not met or not built yet. `.ci/run` runs the
tests, rebuilds the generated files, runs `signoff run` on each configuration
in signoff/ and prints the pending list.

While working, one bench runs at one corner with
`make sim BENCH=access CORNER=tt` (or `signoff sim signoff/regfile.toml access --corner tt`).

## Block diagram

```
 CLK RA WA WD WE MS BIST_START                               BIST_PASS
  |   |  |  |  |  |     |                                        ^
 +v---v--v--v--v--v-----v----------------------------------------+----+
 | rf_bist: March C engine and pin muxes                              |
 +---+-------------------------------------------------------^--------+
     | CLK RA WA WD WE MS                                    | DOUT
 +---v-------------------------------------------------------+--------+
 | rf_control: input registers, read state, WR_EN, write restore      |
 +---+-----------+-------------+-----------------+--------+-----------+
     | RAQ,RD_EN | WAQ,WR_EN   | RD_EN,MSQ,PCH_B | WDQ    | PCH_B
 +---v------+ +--v-------+ +---v-------------+   |        |
 |rf_decoder| |rf_decoder| | rf_replica      |   |        |
 |  (read)  | | (write)  | | replica RBL,    |---+--> STROBE_DET
 +---+------+ +--+-------+ | detector, strobe|   |        |  to rf_control
     | RWL[15:0] | WWL     +---+-------------+   |        |
     |           |             | STROBE          |        |
 +---v-----------v-------------v-----------------v--------v-----------+
 | 16 x rf_bitcol: 16 x rf_cell, rf_precharge, rf_sense               |
 | 16 x rf_write_driver                                               |
 +-------------------------------------------------------+------------+
                                                         v DOUT[15:0]
```

The macro with its self-test engine has the pins below. Inputs are sampled
at the rising edge of CLK. The SPICE core rf_macro has the same pins less
BIST_START and BIST_PASS, written as scalars (RA0 to RA3, WD0 to WD15,
DOUT0 to DOUT15).

| Pin        | Dir    | Width | Function                                             |
|------------|--------|-------|------------------------------------------------------|
| CLK        | in     | 1     | clock, rising edge, 100 MHz nominal                  |
| RA         | in     | 4     | read address                                         |
| WA         | in     | 4     | write address                                        |
| WD         | in     | 16    | write data                                           |
| WE         | in     | 1     | write enable, active high                            |
| MS         | in     | 1     | margin select, high shortens the read window         |
| BIST_START | in     | 1     | high resets the March C engine, its fall starts the test |
| DOUT       | out    | 16    | read data, valid from one read's access time to the next |
| BIST_PASS  | out    | 1     | high after a test that found no error, low during a test and after a failure |
| VDD        | supply |       | array and analog periphery, 1.08 to 1.32 V           |
| VDDL       | supply |       | control logic, same voltage as VDD                   |
| VSS        | supply |       | ground                                               |

## Structure

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| cells/     | one hand-written SPICE subcircuit per leaf block                  |
| rtl/       | the timed model rf_model.sv, the March C engine rf_bist.sv and their testbenches |
| flow/      | the engine's OpenROAD configuration, constraints and run script   |
| netlists/  | rf_bitcol, rf_bitcol_wired, rf_bitcol_open, rf_edgecol, rf_macro and rf_slice, typed out by scripts/gen_levels.tcl |
| layout/    | draw_core.tcl, which draws the cell tile and arrays it into rf_bitcol and rf_replica in Magic, and rules.py, the own layout rule check |
| benches/   | ngspice testbenches; the cycle-based ones are typed out by scripts/gen_benches.tcl |
| scripts/   | generators, the hold noise margin post script, the crossings and defect drivers and the layout picture |
| signoff/   | regfile.toml (every transistor row), core.toml (the drawn blocks), the locked limits and the pending list |
| tests/     | tests of the project's own measurement code                       |
| doc/       | datasheet, design review table and design failures                |

The leaf blocks are listed in the table below.

| Block           | Function                                                        |
|-----------------|-----------------------------------------------------------------|
| rf_cell         | 8T cell: cross-coupled pair, two write access NMOS, RDaux over RD read stack |
| rf_precharge    | read bitline precharge PMOS and keeper gated by the sense output |
| rf_sense        | skewed sense inverter under a strobe-gated header, clocked-inverter latch closed by the strobe, output stage opened by it driving DOUT |
| rf_write_driver | cross-coupled write driver with write-gated data and a restore of both bitlines to VDD |
| rf_decoder      | static NAND-NOR 4-to-16 decoder with wordline drivers           |
| rf_replica      | replica bitline, normal and margin units, keepers, low-trip detector, strobe state and STROBE driver |
| rf_control      | kit standard cells: registers, read state, write pulse, write bitline restore |

## Results

The table below gives each row of the specification with its worst figure
over the corners, from the `signoff run` that .ci/run made on a clean clone
of the commit that takes the model's R_ON default from the tt run
(37.9 minutes, 239.9 CPU minutes on 8 cores, over the plan's 195 CPU minutes
on a machine that ran the same benches of an earlier commit as slowly,
datasheet section 13). The column and the replica are simulated from the
extraction of their drawn layout, and every other block from its schematic.
doc/datasheet.rst has the figures per corner and names the runs.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| Read access, clock to DOUT | 3.0 ns max | 2.87 ns (ss, -40 C) | met, extracted column and replica |
| Checkerboard, normal and margin mode | 0 wrong bits | 0 in every run | met |
| Words compared per checker run | 32 min | 32 | met |
| Whole macro, unique pattern, tt | 0 wrong bits | 0 | met |
| Hold SNM, mean minus 3 sigma | 150 mV min | 375 mV (ff) | met (schematic cell) |
| RBL above sense trip at strobe | 200 mV min | 534 mV (ff) | met, extracted column |
| Failing resistance, margin/normal | 0.5 max | 0.461 (sf) | met; the planned 0.45 is missed by 0.011 |
| Standby leakage per bit | 2.0 nA max | 1.82 nA (ff) | met, extracted column, worst of the power-up state and the states after a read |
| Supply current, tt, 100 MHz | 0.6 mA max | 0.201 mA | met |
| Model access against transistors | 15 % max | 0.78 % (ss) | met, model against the extracted column |
| March C bench around the model | 0 failed checks | 0 | met |
| March C reset test in Icarus | 0 unknowns | 0 | met |
| Routed engine: violations | 0 | 0 | met |
| Routed engine: setup slack, slow, 5 % derate | 0 ns min | 6.114 ns | met |
| Routed engine: hold slack, fast, 5 % derate | 0 ns min | 0.187 ns | met |
| Access, stretch | 2.0 ns max | 2.87 ns (ss) | missed, gates nothing |
| Leakage, stretch | 0.5 nA max | 1.82 nA | missed, gates nothing |

The project's own rows: rho_m's mean minus 3 sigma 1.331 at ss (1.33 min),
the far-cell write margin 601 ps at ss (100 ps min), the read bitline above
the trip at sf 424 mV (200 mV min), the model's failing-resistance ratio
against its transistor reference 0.049 at ff (0.05 max), the leakage
before the first read 1.78 nA per bit (2.0 nA max), and the power-up to
idle at every corner, both temperatures and two supply ramps, all met.

In the same run the drawn core (signoff/core.toml) passes the kit's DRC
deck and LVS, its two rows and the project's own LU.b and wide-metal
spacing rows. The cell tile is 4.81 um by 2.25 um (10.82 um2), and that
run prints the column's area as 277.7 um2 and the replica's as 451.3 um2.

## Status

The whole register file runs as transistors, with its column and replica
drawn compactly and extracted, and the timed model, the March C engine and
its flow are built, with all four planted faults caught. Every row of the
specification is met at every corner, and so is every row of the
project's own. signoff/pending holds what is still open: the replica's
area against the column's, the plan's wire budgets of the compact core,
and the margin ratio's 0.011 over the planned 0.45.

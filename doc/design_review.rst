================================================================================
Design review of the plan
================================================================================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by reading and calculation and
reported only faults that they could show. The table below gives each
finding, its severity, the fix and the bench or run that covers it. A second
reading of the plan added the four cases of section 2.

1. Findings of the first review
================================================================================

The first review found eleven faults.

+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| No | Failing case                              | Sev.   | Fix                                     | Covered by                               |
+====+===========================================+========+=========================================+==========================================+
| 1  | Replica equal to a real bitline fires the | high   | Low-trip detector and replica units     | access prints rho_n and rho_m at every   |
|    | strobe before a healthy read-0 reaches    |        | weaker than a read stack. Built as a    | corner and both temperatures; checker in |
|    | the sense trip.                           |        | half- and a quarter-stack unit, the     | both modes; rfail                        |
|    |                                           |        | same again added by MS.                 |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 2  | A self-resetting strobe reopens the latch | high   | Read state cleared by STROBE_DET,       | access and checker sample DOUT 0.2 ns    |
|    | and passes the restored 1 to DOUT.        |        | strobe state held until the next read,  | before the next rising edge              |
|    |                                           |        | sense latch and output latch in series. |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 3  | No designed hold on DOUT at the next      | medium | DOUT changes only at the strobe, so it  | access prints t_hold_ns (earliest DOUT   |
|    | rising edge.                              |        | holds for the minimum access time. The  | change after CLK); the model's DOUT      |
|    |                                           |        | engine compares at the next edge, and   | timing in the bist bench; flow times     |
|    |                                           |        | the flow takes 1.0 ns as DOUT's least   | hold at the fast corner                  |
|    |                                           |        | input delay.                            |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 4  | A keeper that only loses to one stack     | medium | Keeper 0.15/2.0 um, under 10 % of one   | access prints rho_n and rho_m at sf and  |
|    | breaks replica tracking at sf.            |        | stack at sf, -40 C; one replica keeper  | fs; checker in margin mode at sf         |
|    |                                           |        | a mode, matched to its mode's units.    |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 5  | Write bitlines restored high while WWL is | medium | Write driver holds the last data. The   | checker prints wwl_margin_ns,            |
|    | still on disturbs the written cell.       |        | restore starts at the first rising edge | restore_margin_ns and node0_peak_mv at   |
|    |                                           |        | without a write, about 3 ns after the   | every corner, after back-to-back writes  |
|    |                                           |        | far WWL falls.                          | to one row                               |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 6  | Margin-mode checkerboard might never read | low    | Each checker run writes the pattern,    | checker prints read0_cell_15_15 and      |
|    | 0 from cell (15,15).                      |        | reads it while writing the inverse,     | read1_cell_15_15                         |
|    |                                           |        | then reads the inverse.                 |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 7  | March C misses RD gate opens of 4 to      | medium | The engine adds W1-W1-W0-R0 on each     | bist bench: gate opens that only the     |
|    | 30 MOhm; a floating gate settles by gmin. |        | word, and W0-W0-W0-R0 after a w1        | added elements catch, on word 7; defect  |
|    |                                           |        | background. The defect bench sets the   | bench at tt, outside CI: margin mode     |
|    |                                           |        | floating gate by its coupling and       | fails 17 MOhm after W1-W1-W0-R0, which   |
|    |                                           |        | sweeps its initial charge.              | W0-W0-W0-R0 masks, and a floating gate   |
|    |                                           |        |                                         | fails both modes                         |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 8  | CI CPU time over budget.                  | medium | Checker split by mode, 48 cycles;       | each bench's CPU time is in the          |
|    |                                           |        | rfail brackets its search; defect bench | datasheet; CI timed once                 |
|    |                                           |        | outside CI.                             |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 9  | Access split cannot hold at ss.           | low    | Budgets of 0.40, 0.50, 0.60 and 0.30 ns | access prints its stage crossings at     |
|    |                                           |        |                                         | every corner and both temperatures       |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 10 | RBL margin budget unreachable at fs with  | low    | Budget 300 mV at ff, 250 mV at fs. The  | rbl prints v_trip_mv, v_rbl_mv and       |
|    | a 0.7 VDD trip.                           |        | built trip is 0.56 to 0.60 VDD, which   | margin_mv at ff and fs                   |
|    |                                           |        | leaves more headroom.                   |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 11 | Mismatch of one read stack against the    | medium | A mismatch run of the read window, held | rho_mc bench and the project's row       |
|    | replica's averaged units.                 |        | by a row of the project's own. Margin   | margin_window, 30 fixed-seed samples at  |
|    |                                           |        | mode adds three quarters of a stack.    | tt, ss and sf                            |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+

2. Cases of the second reading
================================================================================

The second reading gave four cases, found by reading only.

+----+-------------------------------------------+-----------------------------------------------+------------------------------------------+
| No | Failing case                              | Status and fix                                | Covered by                               |
+====+===========================================+===============================================+==========================================+
| 1  | After power-up the self-test engine can   | Built as described. A BIST_START pulse is     | reset test (reset.unknowns); bist bench  |
|    | own the array with BIST_START low and     | required after power-up. The pins return to   | checks the pins' return at edge 212 and  |
|    | overwrite user data.                      | the user at edge 212 after BIST_START falls,  | BIST_PASS through user cycles after it   |
|    |                                           | and BIST_PASS is valid from then until the    |                                          |
|    |                                           | next BIST_START.                              |                                          |
+----+-------------------------------------------+-----------------------------------------------+------------------------------------------+
| 2  | The old read wordline pulses while the    | Handled. RD_EN trails the registered address  | rbl reads a 1 after a 0 at another       |
|    | address settles and eats the bitline      | by a buffer and an AND gate, and the rbl      | address through control and decoder and  |
|    | margin.                                   | bench drives the slice through rf_control and | prints rwl_glitch_mv                     |
|    |                                           | rf_decoder.                                   |                                          |
+----+-------------------------------------------+-----------------------------------------------+------------------------------------------+
| 3  | The self-test never runs W0-W0-W0-R0, so  | Built. After a w1 background the engine       | bist bench: an RD gate open of 91.8 ns   |
|    | a gate open masked by a 1-to-0 write      | writes 0, 0, 0 and reads 0 on consecutive     | that only W0-W0-W0-R0 catches, on word   |
|    | passes.                                   | cycles on each word.                          | 7, bit 15                                |
+----+-------------------------------------------+-----------------------------------------------+------------------------------------------+
| 4  | Margin mode sized on nominal devices can  | Fixed. The mismatch run showed rho_m of 1.36, | rho_mc bench and the project's row       |
|    | fail good macros under mismatch.          | sigma 0.09, at ss and sf against a failure    | margin_window, 30 fixed-seed samples at  |
|    |                                           | edge near 1.2. Margin mode now adds one whole | tt, ss and sf                            |
|    |                                           | stack and a third-stack unit, not two.        |                                          |
+----+-------------------------------------------+-----------------------------------------------+------------------------------------------+

3. Review of the changes after the first circuit
================================================================================

The plan was changed after the first circuit: write bitlines restored to VDD
in standby, a stage budget toward the 2.0 ns stretch, the drawn core and its
extraction, and a CPU budget. A further review of those changes found the
five faults below.

+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| No | Failing case                              | Sev.   | Fix                                     | Covered by                               |
+====+===========================================+========+=========================================+==========================================+
| 12 | Cutting the replica window to 0.85 ns at  | high   | The replica window is held where rho_n  | access prints the stage crossings and    |
|    | ss breaks rho_n, the resistance ratio and |        | and rho_m need it. The cut comes from   | rho_n and rho_m at every corner and both |
|    | the mismatch row together.                |        | the logic: RD_EN is one buffer behind   | temperatures; rfail; rho_mc with the     |
|    |                                           |        | the read state instead of a buffer and  | row margin_window                        |
|    |                                           |        | an AND gate.                            |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 13 | A drawn block is simulated flat, so a     | high   | rfail builds its column from the leaf   | rfail prints c_rbl_ff of its own column, |
|    | resistance inside the critical read port  |        | cells with estimated wires taken from   | core_column that of the extracted one;   |
|    | and a patch to a drawn leaf reach no      |        | the drawn pitch (rf_bitcol_wired, row   | the cell fault on hold_snm and the       |
|    | bench.                                    |        | 15 behind rweak). The circuit faults    | layout fault on drc, the decoder fault   |
|    |                                           |        | are aimed at rf_cell's own bench (snm)  | on model_access, in CI                   |
|    |                                           |        | and at the undrawn decoder (model).     |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 14 | The restore alone leaves a cell storing 0 | medium | Lengthening the cell's NMOS was tried   | leakage at ff on the extracted column,   |
|    | at about 1.71 nA, close to the limit with |        | and raised their leakage (failure 23),  | every cell written to 0 first, prints    |
|    | the periphery.                            |        | so the NMOS stay at minimum length and  | per_bit_na and cell_na                   |
|    |                                           |        | the cut is taken in the periphery.      |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 15 | The restore puts VDD across the write     | medium | The data devices are driven by NOR      | leakage prints driver_na beside the      |
|    | driver's pull-down stack behind one off   |        | gates of the data and WR_EN, so an idle | column's current                         |
|    | device.                                   |        | stack has both devices off.             |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 16 | The CPU budget has no room for the model, | medium | A 35-cycle checker, access from initial | CPU time per bench from ngspice's        |
|    | the faults and the extraction.            |        | words, an rfail bracket from its own    | accounting in the CI run, in the         |
|    |                                           |        | healthy read, rfail and a margin-only   | datasheet                                |
|    |                                           |        | rho_mc on rf_control's read state       |                                          |
|    |                                           |        | alone, and faults on short benches.     |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+

4. Review of the changes after the first drawn core
================================================================================

The plan was changed after the first drawn core missed access at ss and
standby leakage: one compact cell tile, one NMOS width in the storage strip,
a higher sense trip, the strobe state beside the detector and new budgets.
A further review of those changes found the five faults below.

+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| No | Failing case                              | Sev.   | Fix                                     | Covered by                               |
+====+===========================================+========+=========================================+==========================================+
| 17 | A shorter cell sense time leaves the      | high   | The strobe state is a NOR gate in       | access prints stage_trip_ns,             |
|    | strobe path's gate delay to set both      |        | rf_replica, set by the detector and     | stage_strobe_det_ns and                  |
|    | windows, and the ratio rises to about     |        | cleared by RD_EN, with its own 12/6 um  | stage_strobe_ns at every corner and both |
|    | 0.51.                                     |        | STROBE driver. Detector to STROBE takes | temperatures; rfail and rho_mc at every  |
|    |                                           |        | 0.31 ns at ss, -40 C (0.29 ns at 85 C), | corner they run                          |
|    |                                           |        | and the replica was resized from it.    |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 18 | The cell's leakage budget needs the       | medium | Storage strip drawn at 0.18 um, every   | leakage at ff on the extracted column;   |
|    | narrowest strip, and a longer NMOS in the |        | off device of rf_sense a PMOS of        | make leakage_split for the split by      |
|    | sense stage leaks more.                   |        | l=0.25 um or more or a stacked NMOS at  | device, outside CI                       |
|    |                                           |        | minimum length.                         |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 19 | A compact tile shortens the wordlines,    | medium | Tile 4.81 um wide and 2.25 um tall. The | core_column prints the drawn column's    |
|    | not the read bitline.                     |        | read bitline still carries 10.6 fF of   | read time, rfail its bitline capacitance |
|    |                                           |        | wire, so the read stack was widened to  | (c_rbl_ff); access prints the stage      |
|    |                                           |        | 0.30 um to meet access (see the design  | crossings at ss                          |
|    |                                           |        | failures).                              |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 20 | Pull-up gates cannot sit in line with the | low    | The VSS diffusion between the           | DRC and LVS of the drawn column in       |
|    | pull-down gates.                          |        | pull-downs is widened to 0.94 um gate   | core.toml                                |
|    |                                           |        | spacing, and each pull-up joins its     |                                          |
|    |                                           |        | pull-down by straight poly.             |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| 21 | The trip cap sits at the wrong corner.    | low    | The trip did not rise: it stays near    | rbl prints trip_pct at ff, fs and sf,    |
|    |                                           |        | 0.6 VDD at every corner, highest at sf  | and the project's row rbl_margin_sf      |
|    |                                           |        | in the rbl bench. The margin at sf,     | holds the margin at sf                   |
|    |                                           |        | -40 C, 1.08 V is held by an own row.    |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+

5. Review of the standby states
================================================================================

The leakage row taken in the state that a part powers up in gave the case
below.

+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+
| No | Failing case                              | Sev.   | Fix                                     | Covered by                               |
+====+===========================================+========+=========================================+==========================================+
| 22 | A part powered up unclocked can hold the  | high   | STATE is RD_EN inverted, so STROBE is   | leakage_powerup at ff, powerup_idle at   |
|    | strobe state clear, with the sense header |        | high whenever no read runs.             | every corner                             |
|    | on (2.62 nA per bit at ff).               |        |                                         |                                          |
+----+-------------------------------------------+--------+-----------------------------------------+------------------------------------------+

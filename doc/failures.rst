================================================================================
Design failures
================================================================================

Each entry gives the failure as it was met, its cause and the fix. Runs are
named by bench and corner.

1. Sense trip stuck near 0.55 VDD
   A skewed inverter with a 1.0 um PMOS over a 0.15 um NMOS tripped at
   0.54 VDD at tt, well short of the planned 0.7 VDD. The lv PMOS is weak
   and the trip saturates as the NMOS turns on above its threshold, so even
   a tenfold ratio reaches only 0.6 VDD. Fix: two stacked 0.15 um NMOS under
   a 1.0 um PMOS, trip 0.57 VDD at tt and 0.56 to 0.60 VDD over the corners.
   A higher trip would need a PMOS whose off-current alone exceeds the
   leakage budget of the column. The larger sense drop is carried by the
   replica ratios below.

2. Detector too slow to time the strobe
   The first detector (0.15/1.0 um PMOS over a 1.0 um NMOS, trip near Vtn)
   took 0.53 ns at tt to rise after the replica bitline crossed 0.3 VDD, so
   the fixed strobe path was 2.7 times the healthy bitline's fall time and
   margin mode shortened the window by only 20 %. Fix: a 0.3 um PMOS over a
   1.0 um NMOS (trip 0.40 to 0.48 VDD) followed by two inverters skewed for
   the strobe edge.

3. Margin mode too weak with equal replica units
   With half-stack units (two normal, two more for margin) the replica took
   4.5 times the healthy bitline time in normal mode and 3.6 times in margin
   mode (dev bench of the column and replica at tt). The fixed strobe path
   does not scale with the bitline, so equal steps in units cannot shorten
   the window enough. Fix: four third-stack units in normal mode and three
   whole stacks added by MS.

4. First replica gave rho_m of 1.27 at -40 C
   In the slice (access bench, tt at -40 C) the control's strobe path proved
   faster than the dev stand-in, and five whole margin stacks left only 27 %
   above the sense trip. Fix: three whole margin stacks. The slow corner then
   gave rho_m of 1.27 (access bench, ss), because the replica wordline rose
   ahead of the decoder's. Fix: the replica's wordline path copies the
   decoder's enable path device for device, and two whole margin stacks.

5. Transient time step capped by the print step
   The first benches used a 5 to 10 ps print step, which ngspice also takes
   as the largest time step, and gear integration at reltol 1e-4. The slice
   took 84 s for its first 12 ns. Fix: a 50 to 100 ps print step and the
   default trapezoidal integration at reltol 1e-3, 25 s for the same run.

6. First-cut pull-down too weak
   The 0.20 um pull-down carried only 1.02 (sf, -40 C) to 1.11 (ff) times
   the current of the 0.15 um access device, because of the kit's
   narrow-width effect. Fix: 0.36 um pull-down, 1.58 times at sf, -40 C.

7. Ratio fix raised the cell leakage
   The wider pull-down pushed the cell's worst-case leakage to 2.44 nA at
   ff. Fix: 0.18 um access devices (0.43 nA off against 0.52 nA at 0.15 um,
   same write current at ss) and a 0.50 um long pull-up. Result 2.14 nA for
   a cell storing 0 against opposite write data.

8. SNM post script missed a crossing at ss, -40 C
   Three of thirty seeds gave two crossings because the cold stable point
   lay within 1 uV of the sweep end. Fix: a 0.1 mV zero tolerance, crossings
   within 5 mV merged, and a 10 mV rule before a single crossing is taken as
   a cell with one stable state.

9. Operating point fails at ss, -40 C
   Gmin stepping, source stepping and the transient operating point all
   failed on the control block with its replica, with NaN on every node. The
   asynchronous loop from the read state through RD_EN, the replica and
   STROBE_DET back to the read state's reset has no unique solution there.
   Fix: every bench that holds rf_control sets a nodeset of 0 on the read
   state.

10. Write pulse too short at ff, -40 C
    Three kit delay cells gave a 0.73 ns write pulse at ff, -40 C, because
    one cell is only 239 ps there against 302 ps at 85 C. Fix: four delay
    cells, 0.97 ns at ff, -40 C and 2.18 ns at ss.

11. Read enable delay larger than needed
    The first read-enable delay used a kit delay cell and trailed the
    registered address by 248 ps at tt against 142 ps for two buffers. Fix:
    one buffer ANDed with the read state, 1.3 times the two-buffer delay at
    every corner and 57 ps earlier at tt.

12. Slow STROBE_DET edge in the control bench
    A single low-trip inverter raised STROBE_DET through its weak PMOS, so
    STROBE followed 261 ps later at tt. Fix: two inverters after the
    detector stage, as rf_replica has them, 110 ps.

13. Wire resistance refused inside a cell
    The sign-off command rejects the kit's Rparasitic inside a listed cell,
    although it accepts cparasitic there and Rparasitic in the levels. The
    replica wordline's 48 ohm was left out, since it delays the far end by
    about 1 ps.

14. Enable to far wordline 381 ps at ss
    A 0.9 um NAND3 and 0.8 um series NOR PMOS drove the predecode line
    across four rows and 5 fF of wire. Fix: NAND3 NMOS 1.8 um, NOR PMOS
    1.5 um over the already-on 2.0 um, first driver 0.8/1.2 um and
    wordline driver 1.6/2.8 um, 315 ps.

15. Enable fall to wordline fall 512 ps at ss
    A 0.4 um enable PMOS raised the heavily loaded predecode line. Fix:
    1.0 um enable PMOS and a 0.5 um NOR NMOS on that line, 395 ps.

16. Old wordline fired when the enable followed an A2 or A3 change closely
    With less than about 76 ps between address and enable at ss, the old
    wordline rose fully, because the high predecode deselected slowly
    through a 0.6 um PMOS. Fix: 1.2 um, so a lag of 30 ps (ss) and 32 ps
    (ff) suffices. RD_EN trails the registered address by 137 to 302 ps.

17. Far write bitline rose after the far write wordline at ss
    0.4 um cross-coupled pull-ups fought 1.0 um stacks, and the far WBL rose
    405 ps after WR_EN against 332 ps for WWL. Fix: 0.8 um pull-ups and
    1.6 um stacks, WBL at 315 ps ahead of WWL at 355 ps.

18. Sparse factorisation stalled at ss, -40 C
    The access bench at ss, -40 C spent 1587 s of its 1768 s in matrix
    factorisation, against 130 s in all at sf, -40 C, because the default
    sparse solver's pivoting degrades on the cold circuit's tiny
    conductances. Fix: the KLU solver for every bench, 27 s against 545 s
    for the first 25 ns.

19. Time step collapse on the clock at fs
    The checker at fs in normal mode stopped at 126 ns with "timestep too
    small" on the clock net, with KLU and with the default solver alike,
    under trapezoidal integration. Fix: gear integration for every bench,
    which ran the same deck to the end with no error in 594 s.

20. Margin mode failed healthy ports under mismatch at ss and sf
    With two whole margin stacks, rho_m was 1.36 at ss and sf with a sigma
    of 0.08 to 0.09 over 30 fixed-seed samples (rho_mc bench), and the
    sense latch needs SO about 60 to 110 ps ahead of the strobe, which puts
    the failure edge near rho_m = 1.2. One sample in thirty misread at each
    corner, so most macros would have failed the margin-mode self-test.
    Fix: one whole margin stack. The mismatch row margin_window now holds
    mean minus 3 sigma of rho_m at 1.28 or more at tt, ss and sf.

21. One whole margin stack let too large a resistance pass
    With only one whole stack in margin mode, the failing read-stack
    resistance in margin mode was 0.54 of its normal-mode value at fs
    (rfail bench, CI run of the one-stack design), above the
    specification's 0.5. Fix: one whole stack and one third-stack unit,
    0.40 at fs and tt, with mean minus 3 sigma of rho_m at 1.28 at sf.

22. Time step collapse in one rfail trial at ff
    In the CI run of the one-stack design, one of the 24 trials of the rfail
    bench at ff stopped 1.2 ns after its operating point with "timestep too
    small" on the clock net, which voided the run. Cause: the idle write
    driver's cross-coupled bitline latch had no drive, and the operating
    point, reached by gmin stepping, left both write bitlines at its balance
    point (0.708 V at ff, printed by an operating point of the rfail deck
    run outside sign-off). The latch then resolves at a time set by
    numerical noise, in a fast edge on the whole write bitline. Fix: the
    write bitline restore holds both bitlines at VDD whenever no write is in
    progress, so the operating point has one solution, and every register's
    slave latch has a nodeset in the cycle benches.

23. Longer cell NMOS leaked more
    Lengthening the pull-down and access devices to cut the cell's leakage,
    as the plan proposed, raised it instead. At ff, 85 C a 0.36 um lv NMOS
    leaks 0.62 nA at l=0.13 um and 6.0 nA at l=0.50 um, because the halo
    implant's reverse short-channel effect lowers the threshold of a longer
    device more than the length cuts the current. Fix: the cell's NMOS stay
    at minimum length, and the write bitline restore with gated write data
    meets the leakage row.

24. rfail's first bracket missed by a factor of two
    The first bracket estimated the failing resistance from the window less
    the healthy sense time over the bitline's RC constant. The healthy read
    stack discharges faster than a resistor of the same time constant, so
    the estimate came out 1.9 times low in both modes and every search
    needed an extra trial (rfail at tt, 18 trials). Fix: the estimate takes
    the whole window, as the plan's formula does, and the bracket spans a
    factor of two each way, 16 trials a corner.

25. Initial conditions missed the drawn column
    Once rf_bitcol was simulated from its extraction, every .ic on a cell
    node of the column stopped ngspice with a syntax error, because the flat
    extraction names the net xcell15_q where the schematic has
    xcell15.q. Fix: the generated benches name the drawn column's cell nets
    as the extraction does.

26. Layout script drew over an old cell
    Magic loaded the .mag left by an earlier run and drew the new layout
    over it, which shorted every write wordline to the substrate in LVS.
    Fix: the script deletes the old .mag and .gds files first.

27. Replica row 0 shorted PCH_B to VSS
    The replica's first row had one more track than the cell row, and its
    top track overlapped the periphery's top track. Fix: the periphery hangs
    from the lower of the two floors.

28. Long risers coupled the replica's wordlines
    Adjacent risers of RWLM, ENB and RWLN coupled 16 to 23 fF into each
    other. Fix: two free columns between long risers.

29. Sparse first layout slowed the read path
    The first drawn cell measured 11.45 um by 3.66 um. Its read bitline
    carried 10.4 fF of wire against the 4.8 fF estimate, each sense latch
    node 9 to 12 fF and each read wordline 2.7 fF per column, so access at
    tt rose from 1.36 ns on the schematic to 2.42 ns extracted (access
    bench, tt, 85 C). The replica bitline carried 17.2 fF against the real
    bitline's 10.4 fF, which widened the window until the failing
    resistance ratio reached 0.56 at ff (rfail bench). Fix: a compacted
    cell and periphery (entry 30), wider latches (entry 31) and a retimed
    replica (entry 32). The access row stays open (entry 33).

30. The compaction stopped at 10.4 um by 3.2 um
    The layout script places the kit's generated devices in one line a row
    with Metal2 tracks above and below, and the cross-coupling of Q and QB
    takes four of those tracks, so the cell shrank only from 11.45 um by
    3.66 um to 10.39 um by 3.24 um. The widest sense row needs 9.2 um,
    which also sets a floor on the pitch. Diffusion can only be shared
    between devices of equal width, because the generator ends the contact
    region at the narrow device's gate (Gat.d, Cnt.e). Access at tt fell from
    2.42 ns to 2.29 ns. A smaller cell needs its cross-coupling drawn on
    Metal1 by the script instead of on tracks.

31. Strobe to DOUT took 0.9 to 1.1 ns at ss
    The sense and output latches were sized for short wires (0.15 um
    devices), and on the drawn column each of their nodes carries 6 to 9 fF
    of wire (access bench, ss). Fix: the latch inverters and the output
    pass gate three times wider, and the latch feedback PMOS at l=0.18 um
    so that the widening costs no leakage. Strobe to DOUT fell to 0.71 to
    0.87 ns at ss. At the same time the sense pull-up moved under a header
    that the strobe turns off, which took the wide sense PMOS's 4.3 nA out
    of the standby current (leakage bench, ff: 2.33 to 2.17 nA per bit).

32. More replica current barely moved the window
    Five third-stack units in place of four, with two whole margin stacks,
    moved STROBE_DET by under 50 ps at ss (access bench). On the drawn
    replica the window is set mostly by the replica wordline path, whose
    drawn predecode line and meander are slower than the real decoder by
    0.13 ns at tt, and by the detector chain, 0.31 ns at tt from the replica
    bitline at 0.4 VDD to STROBE_DET (a run of the access deck at tt
    outside sign-off with the replica's nets probed). Neither scales with
    the unit current. Margin mode now adds three whole stacks, to bring the
    failing resistance ratio back under 0.5.

33. Access missed at ss on the extracted core
    With the drawn column and replica, access at ss reads 3.67 ns at 85 C
    and 3.78 ns at -40 C against the specification's 3.0 ns (access bench).
    Three attempts are recorded: the RD_EN guard cut to one buffer (1.41 to
    1.34 ns at tt on the schematic), the compaction of the layout (entry 30,
    2.42 to 2.29 ns at tt extracted), and the wider latches with the
    retimed replica (entries 31 and 32, 3.85 to 3.67 ns at ss). The rest of
    the gap is wire that the sparse cell puts on every net of the read
    path, and the row stays in signoff/pending until a compact cell is
    drawn.

34. No operating point for rfail at sf
    With the drawn replica and the restored write driver, the rfail deck at
    sf, -40 C found no operating point with KLU: dynamic and true gmin
    stepping and source stepping failed, and the transient operating point
    stopped with "timestep too small". Operating points of the deck run
    outside sign-off failed the same way with the replica, the write driver
    or the initial conditions taken out, and converged at once with the
    sparse solver. Fix: the rfail deck sets the sparse solver for itself.

35. Far-cell write too slow at ss on the drawn column
    The write mismatch bench gave 75 ps of margin (mean minus 3 sigma) at
    ss with the shortest write pulse of 0.96 ns, against the own row's
    100 ps, because the drawn write bitlines carry 12 fF each and the write
    wordline 3.3 fF per column. Fix: a fifth delay cell in the write pulse,
    1.20 ns at ff, -40 C, the shortest corner; the margin at ss is now
    315 ps.

36. Time step collapse in the checker at fs
    One CI run stopped the margin-mode checker at fs 0.92 ns after its
    operating point with "timestep too small" on the clock net, like entry
    22. Cause: the checker set no cell, and the operating point, reached by
    gmin stepping, left every real cell of the slice at its balance point
    (0.48 V on both nodes at fs, printed by an operating point of the deck
    run outside sign-off), from which the cells resolve in fast edges. Fix:
    every real cell of the slice and the macro starts from an initial
    condition.

37. STROBE and PCH_B loads left out of the benches
    The slice carried no wire on STROBE and PCH_B across its fifteen
    lumped columns, and rho_mc.sp and rfail.sp still loaded STROBE with the
    gates of a sense stage from before its 2.0 um header, and their read
    wordlines with 4 fF where the slice has 43 fF. With the sense gates of
    today and 2.7 fF of wire a column (the read wordline's estimate),
    rho_mc at tt read a margin window of 842 to 869 ps against 696 to 728
    ps, because the nand2_2 that drove STROBE took 0.15 ns more, and rfail
    gave a failing resistance ratio of 0.495 at tt against the limit of
    0.5. Fix: STROBE comes from an inv_8 behind a NOR of READB and
    STROBE_DET (two stages from STROBE_DET as before, four times the
    pull-up), the slice's columns carry the wire, and rho_mc and rfail
    load STROBE, PCH_B and the read wordlines as the slice does. rfail
    then reads 0.43 to 0.48 at the five corners (schematic run outside
    sign-off, one corner at a time), met but over the plan's 0.4.

38. rfail spent its time in operating points
    rfail took 3,353 s of the CI run against the plan's 1,500 s. Each of
    its 16 trials a corner reloads the deck, and with the whole of
    rf_control the operating point needed gmin and source stepping at ss,
    sf and fs (19 s a trial at ss beside 23 s of transient, deck run
    outside sign-off). No register but the read state times a read. Fix: rfail drives the decoder's address
    directly and carries only the read-state cells of rf_control, as
    rho_mc does. Its operating point then converges in dynamic gmin
    stepping, and a corner takes 98 to 109 s.

39. KLU stalls rfail after the strobe change
    With the NOR and inv_8 in the strobe path, KLU took over 20 Newton
    iterations a time point in rfail and held the step near 1 ps: a single
    trial did not reach 4 ns in 100 s at tt. The sparse solver ran the
    same trial in 6 s with 4.7 iterations a point (deck run outside
    sign-off). Fix: rfail sets the sparse solver, which now also finds its
    operating point at sf (entry 34).

40. Model timed the strobe from the far wordline
    The model first took the read window from the far cell's RWL, as the
    timing equations of the architecture do, with the replica wordline
    assumed to rise with it. The drawn replica's wordline rises 115 ps
    after RWL15 at tt (350 ps against 235 ps from RD_EN), so the model read
    8.7 % early at tt and put the margin-mode window 0.12 ns short, which
    gave a failing-resistance ratio of 0.29 (model bench at tt, run outside
    sign-off). Fix: the replica block's own wordline delay is a model
    parameter, and the window from the far RWL carries the difference. The
    model then reads 0.2 to 2.3 % from the transistors at the five corners.

41. Replica capacitance read from a fight
    The replica block first restored its bitline from 5 ns with RD_EN
    falling at 4.9 ns, so the replica units were still on while the
    precharge pulled up, and the supply charge gave 145 fF at tt in normal
    mode and 180 fF in margin mode. Fix: the precharge starts at 6 ns,
    once both replica wordlines are low. The figure, 84 to 96 fF over the
    corners, still holds the detector's and keepers' own charge, so the
    model's replica currents are effective values, and only their product
    with the capacitance times the strobe.

42. Block benches started from an unknown state
    At ff the control block's READ came out of the operating point set,
    so RD_EN never rose after the clock edge, and at ss the column block's
    output latch held DOUT low from the operating point, so the read-0
    that times DOUT's fall had nothing to fall from. Fix: a STROBE_DET
    pulse at the start clears READ in both control benches, and a strobe
    with the bitline precharged sets DOUT high before the column reads.

43. Decoder fault missed at sf
    The planted decoder fault first repeated the predecode enable devices
    sixteen times. The model then read 17.2, 17.0 and 16.1 % early at tt,
    ss and ff but 14.2 % at sf, under the 15 % that the row allows, so the
    fault was not caught at every corner. Fix: m=24, which the model misses
    by 22.8, 22.5, 21.1, 19.6 and 23.5 % at tt, ss, ff, sf and fs (model
    bench on a patched copy, run outside sign-off).

44. Reset test passed too early
    The first reset test looked for unknown registers two clock edges after
    BIST_START rose. By then Icarus had taken an unknown element code to the
    default branch of its case statement and set the compare flag to a
    known 0, so the test could not see a missing reset. Fix: the test also
    checks at 1 ns, before the first edge, and every register of the
    sequencer is reset explicitly. With the reset of the fail flag removed,
    the test counts 24 unknowns.

45. d_cosim engine that never moved
    The engine in Icarus through d_cosim left its outputs at their first
    values with no error, because the wrapper had no timescale. Fix: the
    wrapper sets a timescale of 1 ns and 1 ps and is compiled ahead of the
    engine.
    The XSPICE device also lowers trtol from 7 to 1 for the whole circuit,
    which made the run 2.8 s a nanosecond (about 55 minutes); the deck sets
    xtrtol=7 and runs at 1.7 s a nanosecond.

46. Clean flow reports read as missing
    The router's DRC report and the antenna report are empty files when
    there is no violation, so a parser that wanted a count in them failed
    on a clean run. Fix: DRC is counted from its violation entries,
    antennas from the ANT-0002 line of the log, and unrouted nets by the
    flow script's own count, while a missing or garbled report still
    fails.

47. The design review's 10 Mohm gate open passes the transistors
    The design review planned the self-test's bench with a 10 Mohm open at
    the RD gate of word 7, which March C- would pass and the W1-W1-W0-R0
    element fail. On transistors at tt that open passes both modes at every
    gap (make defect): the gate, 0.29 fF behind 10 Mohm, reaches 911 mV
    within the 4.9 ns before the read, and margin mode fails only below
    about 722 mV. Fix: the bench takes its gate opens from the model by
    their time constant, 13.0 ns for the W1-W1-W0-R0 case (about 45 Mohm
    at 0.29 fF), and the defect bench gives the transistor range in which
    margin mode alone fails, 17 to 20 Mohm.

48. CI over its CPU budget with the model and the logic
    With the model bench, its fault, the logic benches and the flow, the
    clean-clone CI run took 213.6 CPU minutes and 36.6 minutes of wall
    time against the plan's 195 and 30. The model bench added 309 s and
    its fault about 330 s, but the same transistor benches also took 10
    to 24 % longer than in the previous day's run (checker 6,253 s against
    5,507 s, rho_mc 1,931 s against 1,561 s, on unchanged decks). The
    macro's one run, 1,186 s, started 12 minutes into the sign-off and set
    the wall time. Fix: the macro writes every word and reads back the one
    written the cycle before, both ports busy, and takes the supply current
    over those cycles (186 ns against 346 ns, 656 s at tt), and rho_mc
    runs at a 20 ps step to 16.2 ns, which read mean minus 3 sigma of rho_m
    at ss 0.2 % above the 10 ps run in 289 s against 600 s (30 samples,
    run outside sign-off). A 6 ns first cycle in rho_mc and rfail was
    tried as well and dropped, because the replica had not recovered by
    then at ss: rfail's normal-mode window came out 0.17 ns shorter and its
    ratio 0.471 against 0.432. A 200 ps step cap in the checker took as
    many Newton iterations as 100 ps (30,763 against 30,252 at ss) and was
    dropped too.

49. Sense trip could not be raised toward 0.7 VDD
    With three or four stacked 0.15 um NMOS, or a 3 um sense PMOS, the trip
    reached at most 0.62 VDD at tt, because the sense PMOS is only just
    above threshold at the trip, and the added gates on the bitline
    stretched RWL to SO at ss from 605 to 624-634 ps (scratch deck with the
    estimated wires). Fix: none. The input devices keep their sizes and
    the trip stays at 0.58 to 0.62 VDD, highest at sf in the rbl bench.

50. Sense stage leaked 7 to 12 nA a column once settled
    The 2 um header at l=0.13 um and the short latch and driver devices
    left single off devices with VDD across them: 7.2 nA with DOUT high and
    12.5 nA with DOUT low at ff (scratch deck, 10 us settle). Fix: every
    device off in standby is a PMOS of l=0.25 um or more or one of two
    stacked NMOS, and the latches are clocked inverters; 2.6 nA a column.

51. Leakage window closed before the stacks settled
    Stacked off nodes take microseconds to reach their standby bias. One
    candidate stage read 5.4 nA at 60 ns and 3.0 nA at 10 us (scratch deck,
    ff), and the bench averaged 80 to 100 ns with DOUT high only. Fix: two
    5 us windows, DOUT high and then DOUT low, and the worse is taken.

52. Strobe state cleared after the wordline
    The first strobe state in rf_replica, an AOI latch cleared through the
    replica's predecode line, let STROBE fall 0.2 ns after the replica
    wordline at ss, -40 C, and set STROBE 0.53 ns after the detector (replica
    deck run outside sign-off). Fix: two NOR gates cleared by RD_EN through
    a 2 um NMOS, with 4 um set and clear devices, so STROBE falls 28 to 83
    ps ahead of the far wordline.

53. Detector slow on the replica bitline's tail
    Near the detector's trip the replica bitline fell at 0.2 to 0.4 V/ns at
    ss, -40 C, so the first stage took 0.39 ns to reach half supply after
    the bitline passed its DC trip. Fix: a 3.0/1.0 um first stage, and the
    trip is taken where D1 crosses half supply.

54. Margin-mode ratio over 0.4 with third-stack units
    Normal units of a half and a third stack gave (rho_m - 1)/(rho_n - 1)
    of 0.40 to 0.44 at ff, fs, tt and sf at -40 C (access bench, schematic
    with the estimated wires). Fix: normal units of a half and a quarter
    stack, the same again added by MS.

55. Replica keepers too long for the column
    The replica's keepers, one per unit, came to l=4 and l=8 um at 0.15 um
    width, longer than the 4.81 um column. Fix: one keeper a mode of
    0.15/2.5 um, which carries the W/L of the half and quarter keepers in
    parallel within 7 %, and one 0.6 um switch for the margin keeper.

56. The compact tile did not shorten the sense time
    The first compact draw (read stack 0.20 um) read RWL to SO in 0.79 ns
    and access in 3.24 ns at ss, -40 C (access bench, extracted), no better
    than the first drawn core's 0.77 ns. Its read bitline still carries
    10.6 fF of wire over 36 um, about 0.52 fF a row, most of it to VSS, the
    read wordlines that cross it and VDD, and the weaker sense header costs
    6 %. Fix: RDaux and RD at 0.30 um in the cell, the replica's stacks and
    its gate loads, 0.67 ns and 2.91 ns, for 0.13 nA more per cell at ff.

57. Margin mode failed healthy reads at the fast corners on the extracted core
    With the drawn replica, margin-mode read-0 and read-1 of cell (15,15)
    failed at tt, 85 C, ff and fs (access bench, extracted). The local
    strobe inverter's 0.2/0.35 um PMOS took 0.3 ns to raise STB after
    STROBE fell, and the sense latch's 0.3/0.5 um reset path took as long
    to raise M, so the latch was still resolving when a 0.14 ns margin-mode
    window closed it. Fix: STB's pull-up 0.6/0.25 um, the reset path
    0.6 um with l=0.25 um, both well under the leakage budget.

58. Access 3.00 ns at ss, -40 C after the strobe fix
    The larger STROBE load and the 14 fF on DOUT held STROBE to DOUT at
    0.45 ns for read-0 and 0.53 ns for read-1 (access bench, extracted).
    Fix: the output stage's devices 1.5 times wider and STB's pull-down
    0.5 um; access 2.87 ns.

59. Model's failing resistance taken from the healthy read
    The model treated a weak port as an RC through a stack resistance taken
    from its saturated current plus the healthy sense delay, and put the
    failing resistances 1.6 to 2.2 times too high on the extracted column.
    Behind a series resistance the stack runs linear, the keeper takes 15 to
    20 % of the port's current near the trip, and the sense stage and latch
    need 0.4 to 0.56 ns after the trip at tt. Fix: C_TRIP, R_ON, T_CAPTURE
    and S_CAPTURE from two weak reads of the column, G_KEEP from the keeper.

60. Weak-port trials depended on the previous read
    After a passing read-0 a trial passed at a resistance about 8 % above
    one that failed after a read-1, because the latch still held a 1 and
    kicked SO when it opened. Fix: an open-port read precedes every trial,
    as rfail's read of row 14 does.

61. Decks written for the extraction stopped on schematics
    --schematic runs of the slice, rho_mc and model decks stopped with
    ".ic syntax error", because their .ic lines named the drawn column's
    flat nets. Fix: the model bench names the cell nodes as the netlist
    does; the slice decks stay on the extraction's names.

62. Replica larger than the column
    The replica comes to 451 um2 against the column's 278 um2. Its 112
    devices (the two wordline paths that copy the decoder's, the strobe
    state and its 12/6 um driver, the detector and keepers) fill thirteen
    periphery rows on the column's 0.5 um grid. Fix: none; the budget is
    missed and stays recorded in the datasheet.

63. Model's margin-mode failing resistance 26 % high at ss
    The model's ratio came 0.10 over the transistors' at ss, 0.095 at sf
    and 0.078 at tt (model bench, extracted column and replica). Its
    margin-mode window took the normal mode's replica wordline lag and
    STROBE_DET to STROBE delay, but the margin mode's wordline came 27 ps
    and its strobe 46 ps sooner at ss, so the window was 81 ps long, and a
    window of which the cell's sense takes most magnifies that in the
    failing resistance. Fix: each mode's window from its own lag and
    strobe delay, and I_MARGIN taken over what is left of the margin
    window; the difference is 0.019 at ss, 0.014 at tt.

64. Margin-mode ratio 0.451 at sf
    margin_ratio reads 0.424 to 0.451 (rfail, extracted column), under the
    specification's 0.5 but 0.001 over the 0.45 that the margin screen is
    planned to keep. At sf, margin_window's mean minus 3 sigma is 1.338
    against its 1.33, so the margin window can't shorten; only a longer
    normal window lowers the ratio, about 2 ps for each 0.001 by
    (W_m - T_c)/(W_n - T_c) with the model bench's sf windows, and the
    units come in half and quarter stacks. A normal-mode replica keeper
    a fifth stronger (l=2.1 um), which stays on in both modes, moved both
    failing resistances 1 % down and the ratio to 0.455 (rfail at sf,
    extracted); why the normal window did not lengthen was not traced.
    Fix: none yet; the keeper is back at
    l=2.5 um and the row stays in the list of what is open.

65. Model's margin-mode failing resistance 20 % low at fs and ff
    With each mode's window from its own lag and strobe delay, the model's
    windows meet the transistor reference's within 1 % at every corner,
    and its ratio comes within 0.019 at tt, ss and sf, but 0.0495 under at
    ff and 0.058 under at fs (model bench, extracted column and replica).
    There its margin-mode failing resistance is 6.9 to 7.0 kohm against
    the transistors' 8.6 to 8.8 kohm. The column's weak reads, from which
    the port is fitted, need the strobe 25 to 30 ps later than the
    reference's reads at the same resistance (capture 0.505 ns at
    8.41 kohm against a pass at 8.66 kohm in a 0.482 ns window at fs),
    and near the stack's own 11 kohm that offset is a fifth of the margin
    resistance and a twelfth of the normal one. The cause of the offset
    was not traced. Fix: none yet; the row stays open.

66. Model bench stopped at ff on a weak-port trial
    The transistor reference stopped with "timestep too small" on the
    clock node in one trial's resume at ff, and the measures that followed
    failed. Fix: the reference deck's current tolerance at 0.1 pA; the
    trials that ran before read the same.

67. Wire budgets of the compact core missed
    The extracted read bitline charges 22.5 to 23.5 fF against the plan's
    18 fF (core_column at tt, ss and ff), with 10.6 fF of coupling: 3.1 fF
    to VSS, 3.0 fF to the crossing read wordlines and 1.8 fF to VDD, and
    the 0.30 um read stack's junctions on top. A read wordline carries
    1.14 fF a column against 1.0 fF, and the replica wordlines 30.3 and
    33.8 fF against 16 fF, 17.8 fF of it between their two Metal4 risers,
    which run side by side along the replica. The detector to STROBE takes
    0.31 ns at ss, -40 C against 0.30 ns (access bench, extracted). Fix:
    none yet; access and leakage are met without them, and they stay in
    the list of what is open.

68. The engine's DOUT input delay left at the first drawn core's
    flow/constraint.sdc still bounded DOUT's hold at 1.0 ns after the
    edge, while the compact core first moves DOUT 0.86 ns after it at ff,
    -40 C (access bench, extracted), so the hold check assumed more than
    the macro gives. Fix: DOUT's input delay from 0.85 ns to 2.9 ns; the
    routed engine's hold slack is 0.187 ns and its setup slack 6.114 ns.

69. Standby leakage 2.62 nA per bit with the strobe state clear
    The strobe state in rf_replica was a latch of two NOR gates with no
    reset, and only a read set it. A part that powers up with it clear and
    stays unclocked holds STROBE low, so the sense header is on and the 2 um
    sense PMOS has VDD across it. The leakage bench, with STATE_B started
    high, read 2.62 nA per bit at ff against the specification's 2.0 nA,
    where the state after a read gives 1.82 nA. The bench had raised STROBE
    from a source before both of its windows. The power-up bench, at every
    corner, -40, 25 and 85 C and 10 ns and 1 us ramps, brought that latch up
    set in the 29 runs that finished (tt, -40 C, 10 ns stopped on its time
    step), so a ramp alone did not show the fault, and no run can show which
    way a latch comes up on silicon. Fix: STATE is RD_EN inverted instead of
    RD_EN nor STATE_B, so STROBE is high whenever no read runs and the
    strobe path keeps no state; the leakage bench starts the state clear and
    takes the worst of three windows. The strobe path came 2 to 3 ps faster,
    with STATE_B's wire and two gates gone: margin_window's mean minus 3
    sigma fell from 1.341 to 1.331 at ss (limit 1.33), and rfail's ratio at
    sf rose from 0.451 to 0.461, within the 4.4 % resolution of its search.
    The model bench's fits moved with it, and model_ratio came within 0.05
    at every corner (0.049 at ff), though the capture offset of entry 65 was
    not traced.

70. Leakage bench's write of every row lost at ff, -40 C, 1.32 V
    The leakage bench writes 0 into all sixteen rows and both reference
    cells at once. At the ff_cold_high crossing the cells came out of the
    operating point at 1, and eighteen cells through their access devices
    held WBL at 0.54 V against the driver, so every cell kept its 1 and
    the read-0 read 1 (make crossings, leakage_state 3). The macro writes
    one row at a time, which the checker and write_mc cover. Fix: every
    cell of the bench starts at 0 by .ic, and the write still runs; the
    figures at ff are unchanged.

Design review
=============

The plan was reviewed before any circuit work by three reviewers who had no part in it. Each
looked for one kind of failure (ordinary operation, limits and mode changes, budgets) by hand
calculation from the SG13G2 process specification and the standard-cell Liberty. The findings
below were fixed in the plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Test exists
   * - R1
     - serious
     - Back-to-back writes of word 7 and word 8 at ff and ss. Inputs changed at the clock edge
       while the word line was still open, so word 7 took part of word 8's data. A decoder change
       from 0111 to 1000 could pulse word 0 or 15, and a late key could discharge ``m1``.
     - ``pre`` rises 1 ns before the clock edge. Inputs change only while ``pre`` is high, with
       2 ns of setup and 1 ns of hold. Word line only during evaluate.
     - ``pattern`` writes the words in address order (word 7 then word 8) and, in two cycles, takes
       its inputs 0.3 ns early (0.7 ns after ``pre`` rises), at every corner.
     - yes
   * - R2
     - serious
     - The test sequence flipped bit ``w mod 4`` and similar, always even for even words, so a
       compare device stuck at match passed.
     - Each phase searches both stored values with every bit flipped in turn (32 searches).
     - ``logic`` (tb/hawcam_test_tb.sv): 22 single and 4 double stuck compares forced onto the
       model's bit compares from the testbench, at match and at mismatch, over every bit
       position, even and odd words and all three segments, four of them acting only from the
       second phase. Each must leave ``pass`` low with the lowest failing word of the first
       failing search in ``fail_addr``.
     - yes
   * - R3
     - serious
     - The test mode never ran on transistors. A write driver enabled by ``we`` instead of the
       selected enable wrote nothing in test mode.
     - One selected write enable ``we_sel`` drives all three drivers. Self-test bench on the
       transistor core.
     - ``selftest`` at five corners: the sequencer in co-simulation drives the transistor core
       through its 16 writes and first two own-data searches, and every flag must be right.
       ``selftest_fault`` at tt ties one store node of word 6 to ground, and ``fail_addr`` must
       latch word 6. ``make selftest`` runs the whole sequence at tt outside CI (see the
       README).
     - yes
   * - R4
     - serious
     - CI time. The array was budgeted far below its real simulation cost.
     - CI table rebased, shorter precharge phases outside ``search``, no run over 15 minutes,
       ``search`` split if needed, array cycle time measured first.
     - Array cycle time and the CI wall and processor time, measured and written in the README.
     - yes
   * - R5
     - serious
     - Delay at ss and 1.08 V came to 1.55 to 1.65 ns with the first budget.
     - Wide segment 2 stacks, replica at twice the real discharge, ``evl`` in one strong stage,
       set-reset flag latch, 150 ps of margin. The drawn row's replica reaches half supply 1.86
       to 1.97 times later than the real discharge (see R13).
     - ``delay`` on the extracted row with its drivers at ss, -20 and 85 C.
     - yes
   * - R6
     - serious
     - ``ml_hold`` with 16 searches against one word used only one stack of every ``cam_xor``.
     - 32 searches, every bit against a stored word and against its complement.
     - ``ml_hold``
     - yes
   * - R7
     - minor
     - A flag latch closing after ``pch_n`` fell let a case 6 word latch a false match.
     - ``evl`` falls first and closes each row's latch through that row's ``evl_b``, then
       ``pch_n`` precharges. (Until the energy work a ``lat`` trunk closed the latches and
       ``en3`` was forced low from ``evl``; ``en3`` now falls once ``rep`` is precharged, after
       the flag is latched.)
     - ``word_cases`` and ``pattern`` at every corner read every flag at the end of the following
       precharge, after the latch has closed and the match line has been precharged again.
     - yes
   * - R8
     - minor
     - ``sl_driver`` forced the search lines low on ``we`` and not on the selected enable.
     - ``we_sel`` drives every driver.
     - ``selftest`` at five corners holds ``we`` high, with a write of 0x0F0F to word 9 and the
       key 0x33CC on the functional pins, while the sequencer runs on the transistor core.
       ``logic`` does the same with random functional inputs around the model.
     - yes
   * - R9
     - minor
     - Bitline precharge gated by ``pre`` fought the write driver and cost about 0.1 pJ a cycle.
     - Precharge held on through searches and every precharge phase, released only in a write
       cycle's evaluate phase.
     - ``wr_driver`` as built; ``pattern`` (writes) and ``search`` (energy).
     - yes
   * - R10
     - minor
     - ``test_en`` rising inside a flip-flop's recovery time released the sequencer's registers in
       different cycles.
     - Asynchronous reset released through two flip-flops, clock gate on the synchronised enable.
     - ``logic``: ``test_en`` rises at 0, 0.1, 5, 9.9, 10, 10.1, 15 and 19.9 ns after a rising
       edge of ``clk``, and is dropped and raised again in mid-sequence with the clock running
       and stopped. Every run must end with ``pass`` high and ``done`` at the expected edge, or one
       edge early where ``test_en`` rises with the edge itself.
     - yes
   * - R11
     - minor
     - Search energy under-counted the precharge and clock nets and the search lines.
     - Energy budget rebased with real loads.
     - ``search`` on the whole core with 15 fF on every match pin.
     - yes
   * - R12
     - minor
     - An analog configuration cannot include the locked limits, and the cap corner moves only the
       kit's capacitors and ``cparasitic``.
     - The drawn row gets its own configuration and limits. Schematic wire loads use
       ``cparasitic``.
     - ``signoff run signoff/hawcam_row.toml``: the drawn row with its own limits (DRC, LVS,
       extraction and ``word_cases`` at tt, ss and ff). The core keeps its feed wires from the
       drivers as ``cparasitic``, and the drawn row brings its own wires through extraction.
     - yes

A second review read the first core's netlists and ran ``word_cases`` again with the segment
nodes saved at tt, ss and sf.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Test exists
   * - R13
     - serious
     - Counted from the fall of ``vg``, the replica reached half supply only 1.25 to 1.3 times
       later than ``nl``, not the 1.6 times that its schematic comment gave. In case 6 at tt,
       ``nl`` was still near 0.37 V when ``en3`` crossed half supply. The lowest match line of
       ``ml_hold`` (1.02 V) is a coupling dip of ``nl``'s fall through the ``nl`` device's gate
       overlap, so it did not show this margin.
     - ``ml_hold`` prints the highest level of ``nl`` when ``en3`` crosses half supply
       (``nl_at_en3_v``) at every corner and sample. ``rep`` runs on Metal3 over the same length
       as ``nl``, on a track of its own, and the replica stack is three devices drawn as the
       ``cam_xor`` stack is drawn. Closed by the en3 detector of R18, whose rep NMOS is 3 um
       wide, so en3 waits until rep is near 0.3 V. See the note below the table.
     - the row ``race`` (``nl_at_en3_v`` at most 0.30 V in the same ``ml_hold`` runs, five
       corners and 20 samples at 1.08 V and 85 C), and the ``race_fast_high_hot`` and
       ``race_sf_high_hot`` crossings (ff and sf, 1.32 V, 85 C, 20 samples)
     - yes
   * - R14
     - minor
     - Sixteen extracted rows make the array benches slower than the schematic core.
     - The core benches simulate the extracted row with each device's fingers merged, the
       search bench runs four decks of sixteen keys with the words already in the cells, and the
       pattern bench one deck a phase. CI time is measured again on a clean clone.
     - CI time in the README
     - yes

The replica margin of R13 was closed by the en3 detector of R18. On the extracted row the replica
reaches half supply 1.86 to 1.97 times later than ``nl`` after ``vg`` falls, in case 6 at each
locked corner's own supply and temperature (a ``word_cases`` deck with the segment nodes saved,
run by ``signoff sim`` on the row of commit 653e16f and not kept). With the detector skewed to
trip high, ``en3`` fired early in ``rep``'s fall, and at ff, 1.32 V and 85 C ``nl`` was at up to
0.408 V when ``en3`` rose, above the 0.35 V threshold of the ``nl`` device there (a
constant-current threshold, 100 nA times W/L at 50 mV drain voltage, from a DC sweep of the
device alone, run once in ngspice outside the benches and not kept). The detector's rep NMOS is
now 3 um wide and trips low, so ``en3`` waits until ``rep`` is near 0.3 V. The highest ``nl``
when ``en3`` rises is at most 0.241 V (sf) at 1.08 V and 85 C over the five corners and 20 samples
(the row ``race`` in the clean-clone CI run at commit dece9b3), 0.255 V at ff, 1.32 V and 85 C and 0.286 V at sf, 1.32 V and 85 C over 20 samples each
(``make crossings`` at commit 68021bc).

A third review read the drawn row against its schematic, with the stage times of the delay
bench, and the plan beyond the specification. Its findings were fixed in the design, except
R28, which is open. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Test exists
   * - R15
     - serious
     - The delay at ss, 1.08 V and -20 C held only without mismatch. Over 20 samples it was 1.398
       to 1.533 ns, against 1.084 ns for the schematic row. In a matching word ``nl`` fell from
       1.08 to 0.71 V before the flag rose, because its Metal3 route coupled 5.1 fF to ``vg``
       and 1.9 fF to ``t0``, which fall in every search that passes segment 1. The ``nl``
       device under ``ml`` then had little overdrive when ``en3`` rose.
     - ``nl`` runs on Metal5 through one via stack a pad, with 1.6 fF left to ``vg``. The sense
       NMOS is 0.3/0.26 um, so its trip has half the spread of a minimum device. The delay
       bench prints the stage times and the lowest ``nl`` before the flag rises. Schematic
       and drawn timing are compared in the failure notes.
     - the row ``delay_slow_mismatch`` (20 samples at ss, 1.08 V, -20 C, every one at most
       1.5 ns), the aims ``delay_slow_aim``, ``delay_slow_mismatch_aim`` and ``nl_matched_aim``
     - yes
   * - R16
     - minor
     - Search energy at tt was 2.61 pJ with no split by block, so the control load could not be
       told from the rows and the search lines.
     - The search decks feed the rows, the search-line drivers, the write and word-line drivers
       and the pre-driver from supplies of their own, and the bench prints each group's energy
       with the total. The evl pull-down of the pre-driver is 4 um instead of 8 um.
     - ``search`` (``energy_row_pj``, ``energy_sl_pj``, ``energy_wr_pj``, ``energy_pre_pj``
       and ``energy_pj``), the aim ``search_energy_aim`` (2.0 pJ), and ``tests/energy.test``
     - yes
   * - R17
     - minor
     - Only the row is drawn. The drivers, the decoder, the pre-driver and the trunks between them
       are schematic with estimated wires, and there is no outline or abstract of the macro.
     - Closed by the drawn core. The search-line and write drivers, the decoder and the
       pre-driver are drawn tiles, and layout/hawcam_core.tcl assembles them with the 16 rows
       into a 154.72 x 157.05 um macro with its LEF abstract. The main configuration simulates
       the drawn row, search-line drivers and pre-driver, and the wires between the blocks take
       the capacitance measured on the extracted core.
     - signoff/hawcam_core.toml (DRC and LVS of the core and each driver, extraction, the LEF
       check, ``core_cases`` at tt, ss and ff, ``fault_core_layout``), ``tests/core_wires.test``
     - yes
   * - R18
     - serious
     - Moving ``nl`` away from ``vg`` alone takes away the push that ``vg`` gives ``nl`` in case 6,
       so the race of R13 reopens at 1.32 V (0.406 V at ff, 1.32 V, 85 C with ``nl`` on Metal5
       and the old detector).
     - ``en3`` re-timed before any stage time was set. The detector's rep NMOS grew from
       0.15 to 3 um (1.5 um still gave 0.325 V). ``rep`` keeps its own Metal3 run over the same
       length as ``nl``, with 16.7 fF of wiring against 17.8 fF on ``nl``. A keeper on both ``nl``
       and ``rep`` was tried and dropped (see the failure notes).
     - the row ``race`` in the ``ml_hold`` runs, and the ``race_fast_high_hot`` and
       ``race_sf_high_hot`` crossings over 20 samples
     - yes
   * - R19
     - serious
     - The first stage budget cut ``en2`` to ``en3`` while the race needed ``en3`` later, and took
       the ``ml`` stage from a wider ``nl`` device or an ``en3`` device next to ``ml``, both of
       which break case 6.
     - ``nl`` device kept at the top of the stack at 2 um. ``en3`` later by 60 ps for the race.
       The sense NMOS sized for mismatch. A wider ``en3`` device gave no gain on the extracted
       row and was not kept.
     - ``delay`` stage times over 20 samples, ``ml_hold`` at five corners
     - yes
   * - R20
     - serious
     - With an AOI22 chain gate in the ternary cell, both search lines low in a write make every
       NAND-segment cell conduct, so every word of the ternary core would flag a match in a
       write.
     - In the plan: the chain gate is an AO22 on the stores' complement nodes, low whenever
       both search lines are low. The ternary variant is not built yet.
     - none yet
     - no
   * - R21
     - serious
     - A ternary energy limit of 3 pJ with random masks is out of reach, because a masked bit in
       segment 1 lets about a third of the words pass to segment 2.
     - In the plan: energy limited at a stated mix of exact and masked entries, random masks
       reported only. The ternary variant is not built yet.
     - none yet
     - no
   * - R22
     - serious
     - Drawing the core and listing every drawn block in the main configuration would take CI
       past 30 minutes and 200 processor minutes, because every extracted device slows the
       five-corner array decks.
     - Only the search path (row, search-line drivers, pre-driver) is listed drawn in the main
       configuration. The write path is judged drawn by the core's own short row. The search
       bench runs four decks instead of eight and the configurations run side by side. The CI
       cost table in the README gives each bench's processor time before and after. With the
       drawn core alone the processor time was over its budget (CI e521acd, 224.1 minutes);
       after the energy work, whose rows have fewer devices, it was under it in CI c3ae749.
     - Held in CI c3ae749 (160.9 processor minutes and 21.0 minutes of wall time on 8 cores,
       against 200 and 30). Not held in CI 6b06c0f, on the same benches on a slower machine
       (235.9 and 30.8 minutes, README, Simulation cost)
     - yes
   * - R23
     - serious
     - The controls cannot reach their target while their wires alone take about 0.43 pJ (lat,
       evl and pch_n in every row and their trunks), and ``evl``'s footers and ``lat``'s set
       device sit on the delay path, 19 ps from 1.40 ns.
     - The flag latch closes on each row's own ``evl_b``; the ``lat`` trunk, its pre-driver
       stage and each row's ``lat`` inverter are gone. The latch's pull-down and its keeper take
       no clock, and ``evl`` no longer runs to the latch, so one row loads ``evl`` with 8.47 fF
       at tt against 11.21 fF and 6.65 fF on ``lat`` before. The en3 detector is an inverter on
       ``rep``, which takes the NOR's 4 um gate off ``evl_b``. Not built: the write path's gates
       off ``evl`` in search cycles and the ``pch_n`` stages at a larger fan-out (README, Energy
       on the drawn core).
     - ``search`` energy by group, ``model`` at every corner (``energy_corners``), ``delay`` over
       20 samples, ``pattern`` and ``word_cases`` at every corner, where each flag is read at the
       end of the following precharge
     - yes
   * - R24
     - serious
     - Weaker precharge devices leave ``rep`` and ``nl`` short at ss and -20 C within the 3 ns
       precharge of the benches, which moves the race and the delay.
     - No precharge device was made weaker. ``rep`` keeps its precharge on ``pch_n``: precharged
       from ``evl`` it charged through the replica into ``vg`` (failure notes).
     - ``word_cases``, ``ml_hold`` and ``delay`` at ss
     - yes
   * - R25
     - serious
     - Narrower compare devices save little and cost the delay or the race.
     - The compare devices stay at 1 um.
     - ``race`` over 20 samples at five corners, ``delay`` over 20 samples
     - yes
   * - R26
     - serious
     - The segment 3 footer sat on ``evl``, so ``t0`` and ``t1`` discharged in words that had
       already failed segment 1.
     - The footer takes its gate from ``seg1_ok``, a static inverter on ``vg``, which falls only
       in words that passed segment 1. ``vg`` runs to it on Metal3 over the vss rail, since a
       Metal5 run coupled 2.57 fF to ``nl`` (failure notes).
     - ``search`` energy by group, ``word_cases``, ``delay`` over 20 samples
     - yes
   * - R27
     - minor
     - Energy through the input pins was not counted, so a pre-driver change could move load onto
       ``pre`` and lower the printed figure without lowering what the chip pays.
     - The pins are a group of the search energy (the energy that ``pre``, the keys and the write
       inputs take from the bench's sources), counted in the total that ``search_energy`` and its
       aim and stretch rows read, and the model's calibration counts them too.
     - ``search`` energy by group, tests energy-19 to energy-22 and drivers-10 to drivers-12
     - yes
   * - R28
     - serious
     - Merged fingers carry less gate fringe capacitance, so the whole core's delay at ss, 1.08 V
       is 1.614 ns with every finger apart.
     - Open. The README and datasheet state every figure for the merged netlist.
     - none
     - no


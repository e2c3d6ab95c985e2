Design failures
===============

Failures met while the schematic row and its benches were brought up, with their cause and fix.
The figures come from ``signoff sim`` runs of the bench named in each entry (or of ``delay`` for
a delay, ``search`` for a current or an energy) on the schematic as it stood when the failure
was open. Those runs were not kept. Delays are at ss, 1.08 V and -20 C unless stated.

Compare cells
-------------

``cam_xor`` stack too slow
   A single-finger segment 2 stack took 205 ps to pull ``nl`` to mid supply. Two fingers of the
   same width cut the drain capacitance on ``nl`` and brought it to 189 ps.

Store node disturbed by the search line
   With the search-line device at the ``nl`` end of the stack, every search coupled a 115 mV dip
   onto the store node. The data device now sits at the ``nl`` end and the search-line device at
   the ``vg`` end.

Segment 1 chain too slow
   A 0.6 um NAND chain took 305 ps to discharge ``m1``. The chain devices were widened to 1 um.

Segment controller
------------------

``evl`` edge too slow
   ``evl`` rose 308 ps after ``pre`` fell through two inverters sized for area. The pre-driver now
   drives it from one split-gate stage.

``pch_n`` followed ``evl``
   The pull-up of ``pch_n`` sat behind the ``evl`` stage, so ``pch_n`` rose with ``evl`` and the
   precharge overlapped the start of evaluate. The pull-up was moved onto the pin.

``en3`` gate too slow
   An ``en3`` path of three gates (inverter, NAND with ``evl``, inverter) took 0.5 ns after
   ``rep`` crossed mid supply. It was replaced by a NOR of ``rep`` and a local ``evl``
   inverter, which still forces ``en3`` low as soon as ``evl`` falls.

``en3`` wire load
   With the detector beside the footers, ``en3`` crossed the whole of segment 2 (12.8 fF) to the
   sense stack. The detector now sits at the sense end of the replica line, so ``rep`` carries the
   long wire (its own discharge is timed by the replica anyway) and ``en3`` sees about 2 fF.

Replica margin against the real discharge
   The replica stack at 0.36 um gave ``en3`` 2.6 times the real discharge time of ``nl`` and a
   row delay of 1.92 ns. At 0.5 um the ratio is 2.0 and the delay 1.50 ns, at 0.72 um 1.6 and
   1.33 ns. The lowest match line of ``ml_hold`` at ss stayed at 1.03 V for all three widths, and
   at 0.72 um it stayed above 1.02 V over 20 mismatch samples at ss and fs (85 C), so 0.72 um was
   kept. The drawn row replaced this replica (see Drawn row).

Match-line sense
----------------

``en3`` at the bottom of the segment 3 stack
   With ``en3`` on the device next to ground, the segment 3 stack added 240 ps after ``en3`` rose,
   because the internal nodes above it had to discharge first. The stack was reordered.

Charge sharing with ``en3`` at the top
   With the ``en3`` device next to ``ml``, a word whose segment 2 mismatched (``nl`` low) but
   whose segment 3 matched shared ``ml`` onto the precharged nodes below as soon as ``en3`` rose.
   The ``nl`` device now sits at the top and ``en3`` below it, with the two bit stacks under both.

Precharge fighting the segment 3 bit stacks
   With the bit stacks of bits 14 and 15 at the bottom of the stack and their nodes precharged,
   every word whose bit 15 matched the new key drew current from the precharge device through
   its chain device to ground for the whole precharge phase. The core drew up to 1.2 mA while
   precharging and the first search energy came to 16 pJ. A footer on ``evl`` under the two bit
   stacks (``f3``) now opens the path during precharge, at 15 ps of row delay.

Set-reset latch input
   The latch input stack (1.2 um) and the output buffer (3 um) together took 190 ps from ``ml`` to
   ``match``. They were widened to 2.4 um and 4 um.

Write and array timing
----------------------

Word line open into precharge
   The word line closed 1.9 ns after ``pre`` rose, so the next address could write the old data.
   It now closes 0.92 ns after ``pre`` rises, ahead of the first input change at 1 ns.

Bit-line precharge back on during a write
   The bit-line precharge returned while the word line was still high and wrote a 1 into the
   cell being written with a 0. The write now ends four gate stages after ``evl`` falls, before
   the precharge returns.

Netlist generator
-----------------

Lost ports on continuation lines
   xschem continues a long pin list on commented ``*+`` lines, and the netlist script dropped the
   ports of ``wl_driver`` that stood there. It now joins them onto the ``.subckt`` line.

Array left unpowered
   The first whole-core run gave no match flag at all and drew 1 mA at its operating point. The
   rows sat in an array subcircuit of 101 pins, and ngspice 45 renames a node called like a
   parameter (``vdd``) to ``{vdd}`` on an instance line of more than 100 nodes inside a
   subcircuit, so every row hung on a floating supply near 0.25 V. The rows are now placed in
   hawcam_core directly, and the generators refuse an instance line of more than 100 nodes
   inside a subcircuit.

Numbers that are not numbers
   Tcl's ``string is double`` accepts ``nan``, ``inf`` and hexadecimal. The measurement readers
   now accept only decimal numbers, so a garbled waveform file fails.

Drawn row
---------

Failures met while the word row was drawn and its extracted netlist was brought into the
benches. Figures come from ``signoff run signoff/hawcam_row.toml`` or from ``signoff sim`` of the
named bench on the extracted row, run in the working tree while each failure was open, before
commit 653e16f. Those runs were not kept.

Buried layer under every well tie
   Magic writes an n-buried layer (32/0) under any n-well that holds an ``ntap``, and the kit's
   rules then want every N+ diffusion 1 um from that well (NBL.e). The well ties are drawn as
   ``nsd`` with ``nsc`` contacts, which Magic connects to the well without the buried layer.

Tiles stacked at the origin
   ``getcell`` with a ``parent`` reference point placed every tile at x 0, and the overlapping
   tiles came out of Magic with thick oxide and varactors. The tiles are now placed at the box
   with ``getcell TILE child 0 0``.

Via1 without a cut
   A Via1 painted 0.19 um wide, the kit's cut size, came out of Magic with no cut at all, so t1
   between bits 14 and 15 stayed open from its precharge device. Magic wants a painted via of
   at least 0.2 um.

rep beside nl
   With rep on the track next to nl over the whole segment 2, the extracted row put 16 fF
   between them. In case 8 at ss, rep's fall pulled nl to 0.54 V, which left the ``nl`` device
   of the match-line stack nearly off, and the row missed both case 8 flags of word_cases. rep
   now runs on a track of its own at 5.8 um, reached from its pads by Metal4 stubs.

Control lines along every row
   evl and pch_n first reached the sense tile on Metal3 along each row, about 60 fF a row that
   switched every cycle. The search bench on the extracted core gave 2.99 pJ a search, and
   3.07 pJ without the first search of each deck (see below), over the 3 pJ limit, and the delay at ss and -20 C was 1.43 ns with a replica of two devices. The sense
   tile now takes evl and pch_n from Metal4 trunks of its own, which the core joins to the
   controller's trunks once below the array. With that the search energy came to 2.55 pJ and the
   delay to 1.29 ns.

Replica of two devices
   With a replica stack of two devices of the cam_xor stack's size, nl was still at 0.40 V at ff
   (1.08 V, 85 C) when en3 rose, above the 0.35 V threshold of the ``nl`` device there. The
   replica is a stack of three such devices, which leaves nl at 0.30 V there and gives a delay
   of 1.41 ns at ss and -20 C. Before the control lines were moved, three devices had given
   1.59 ns.

Core decks three times slower
   Magic writes every finger as a device of its own, 348 a row against 215 in the schematic,
   and the pattern deck at tt took 17.5 processor minutes against 6.8 on the schematic core.
   The benches simulate the extracted netlist with each device's fingers merged back into one
   (211 a row), and the search decks start with their words in the cells instead of writing
   them, in eight decks of eight keys.

Initial conditions on nodes that were gone
   The core decks set every store node to 0 with ``.ic v(xdut.xrow0.xbit0.d)=0``, the schematic's
   names. In the extracted row that node is ``xbit0_d``, and ngspice ignored every such line with
   a warning, so the array started from its symmetric operating point again. The decks now use
   the extracted names and read one of those nodes back after the transient, which fails the
   run where the node does not exist.

Time step too small at ss and -20 C
   At the slow and cold crossing (``make crossings``), one of the 20 mismatch samples of
   ``ml_hold`` stopped with a time step too small at the ``pre`` pin 244 ns into the run, with
   and without KLU. A 1 Tohm shunt on every node of the row benches lets all 20 samples run
   (``reltol=1e-4`` did too, at twice the run time), and the case stands as the row
   ``ml_hold_cold`` of signoff/hawcam.toml.

Pattern decks past 15 minutes
   In the clean-clone CI run at commit 719bae5 the five pattern decks took 1015 to 1094 s each,
   beside the 120 runs of ``ml_hold`` and the eight search decks. The pattern bench now runs the
   checkerboard and its inverse as two decks side by side, the second starting with the
   checkerboard in the cells, and each took 443 to 458 s at tt beside the search decks.

First search from rest
   A search deck that starts with its words in the cells draws less in its first search (about
   2.0 pJ against 2.5 pJ), which lowered the average. Each deck now opens with a search that is
   not counted.

Margin over mismatch
--------------------

Failures met while the drawn row was sized for mismatch. Figures come from ``signoff sim`` runs
of the named bench on the extracted row, run in the working tree before the commit that closed
each one, at ss, 1.08 V and -20 C unless stated. Those runs were not kept.

Schematic timing 380 ps optimistic, nl starved in a matching word
   The schematic row gave 1.084 ns from ``pre`` to the match flag, the drawn row 1.462 ns, and
   over 20 mismatch samples the drawn row took 1.398 to 1.533 ns. The schematic devices carry no
   junction area and the schematic has no wire, so every node of it is lighter than the drawn
   one. The larger part of the gap was nl's route. On Metal3 at 2.2 um it lay between the vg
   and t0 tracks and coupled 5.06 fF to vg and 1.91 fF to t0, which fall in every search that
   passes segment 1, so in a matching word nl fell from 1.08 to 0.71 V before the flag rose and
   the ``nl`` device under ml had little overdrive left when en3 rose. nl now runs on Metal5,
   reached by one via stack a pad, which leaves 1.62 fF to vg and none worth counting to t0,
   and the lowest nl of the case 8 search is 0.84 V. The rest of nl's fall comes from vg and the
   segment 2 stack nodes inside the cam_xor tiles, which were not redrawn.

Race reopened by nl's new route
   The Metal5 route took away the push that vg's coupling gave nl in case 6, so at ff, 1.32 V
   and 85 C nl stood at 0.406 V when en3 rose, against 0.387 V before. The en3 detector now
   trips low. Its rep NMOS (Mn_nor1) grew from 0.15 to 3 um, so en3 waits until rep is near
   0.3 V. With 1.5 um the highest nl over 20 samples at that crossing was 0.325 V, over the
   0.30 V row. 3 um gives 0.255 V there and costs 60 ps of delay.

Time step too small with a wider evl stage
   The evl stage of the pre-driver grown by half (M1 9 um, M8 15 um, M13 48 um) brought evl 18
   ps earlier at ss and -20 C and the flag 24 ps earlier, but one of the 20 ``ml_hold`` samples
   at ff, 1.08 V and 85 C stopped with a time step too small at the ``pre`` pin 1.03 ns into
   the run. The evl stage keeps its sizes (6, 10 and 32 um), which ran all 20 samples at every
   corner in the CI run at commit dece9b3.

Keeper on nl and rep
   A feedback keeper on nl, and the same on rep so that the replica keeps its ratio, held a
   matching nl at 0.97 V with a 0.15/0.13 um keeper, but rep's fall slowed with nl's and en3
   came 120 ps later, so the delay grew to 1.431 ns. With a 0.15/0.5 um keeper nl held 0.93 V
   and the delay was 1.366 ns against 1.358 ns without. Neither was kept. Both runs edited the
   extracted netlist with the evl stage grown by half (see above).

Chain devices at 2 um
   The chain device of cam_xnor drawn at 2 um in two fingers brought the delay from 1.358 to
   1.245 ns (evl stage grown by half), but the search energy at tt rose from 2.61 to 2.73 pJ,
   0.08 pJ in the rows, where the chain nodes of segments 1 and 3 charge in most searches,
   and 0.04 pJ in the search lines, which drive the chain gates through the transmission
   gates. The energy row of the project may not grow, so the chain devices stay at 1 um.

Metal5 rep beside nl
   Drawn on Metal5 beside nl to share its coupling, rep put 1.85 fF onto nl, so rep's fall in
   case 6 would have pulled a matching nl down. rep keeps its own Metal3 run, over the same
   length as nl.

Model and test mode
-------------------

Failures met while the model, the test sequencer and the self-test were brought up. Figures
come from ``signoff sim`` of the named bench in the working tree after commit 85d5ade, while each
failure was open. Those runs were not kept.

Other rows at half their load
   The row benches stood for the other 15 rows with estimated capacitors of 45, 75 and 90 fF on
   ``lat``, ``evl`` and ``pch_n``. The model bench measures the charge that one extracted row
   takes on each line over a full swing, 6.65, 11.21 and 9.51 fF at tt, so the core loads the
   pre-driver with about twice the estimate. Calibrated on the estimates, every flag fall of the
   model came out about 13 % earlier than in the core (``model`` at tt, ss and ff). The model
   bench now loads its row and driver decks with the measured charge at each corner, and the
   row benches take 15 times the tt figures (100, 168 and 143 fF, search lines 51 fF) and the
   core's feed wires. The delay at ss and -20 C rose from 1.434 to 1.462 ns (``delay`` at ss).

Time step too small in ml_hold at ss and 85 C
   With the pre-driver at its measured load, one of the 20 mismatch samples of ``ml_hold`` at ss,
   1.08 V and 85 C stopped 0.9 ns into an evaluate phase with a time step too small (the
   clean-clone CI run at commit 086d118). The same deck ran through without the 1 Tohm shunts,
   with ``reltol=1e-4`` (at twice the run time) or with a 100 ps maximum step (10 % longer).
   ``ml_hold`` now runs with a 100 ps maximum step, and all 120 runs of ``ml_hold`` and
   ``ml_hold_cold`` went through (``signoff sim`` with 20 samples at every corner).

Co-simulation vectors past 32 bits
   ngspice's Icarus link moves each port of the co-simulated module through one 32-bit word, and
   a 44-bit output vector of the sequencer's wrapper gave no output at all. The wrapper drives
   the core through two output vectors (the key and data in one, the controls and results in the
   other).

Cell models as top modules
   Without a named top module, Icarus made every unused cell of the kit's library a top module
   of its own, and the co-simulation link took its ports from the first of them. The self-test
   compiles the wrapper with ``-s selftest_cosim``.

XSPICE tightens the time-step control
   Any XSPICE device makes ngspice lower its truncation-error tolerance from 7 to 1 for the whole
   circuit, and the self-test at tt took 3432 time steps and 534 s. With ``xtrtol=7``, the value
   every other core bench runs with, it takes 1837 steps and 320 s.

Setup of the test inputs at ss
   ``test_sel`` loads every input select of the periphery through its 1 kohm source and settles
   about 2.15 ns after ``pre`` rises at ss. A 4.0 ns precharge left it 1.85 ns of setup, so the
   self-test's precharge is 4.2 ns (one shortened deck at ss, run once and not kept).

A wrong sign hidden by a mean
   The calibration averaged the charge of the two search lines of a bit before checking its sign,
   so a line whose source took charge back passed where its partner was larger. Each line is
   now checked on its own first (``tests/model_calibration.test``).

Infinite values in the calibration
   Tcl's ``string is double`` took ``Inf`` as a number, so an infinite parameter could reach the
   model's file, and the datasheet's energy plot read its record the same way. Both now accept
   plain decimal numbers only, and a negative leakage fails the calibration.

Icarus 13 on expressions over arrays
   ``$isunknown`` of a concatenation that holds an element of a net array returned 1 for known
   values, so every flag of the model stayed unknown, and ``$countones`` of a 16-bit ``a & ~b``
   counted wrong. The model tests each part on its own and counts the rising search lines bit
   by bit.

Drawn core
----------

The failures below were met while the periphery tiles and the core were drawn. The DRC and LVS
figures come from ``signoff run`` of the core's configuration and of a scratch configuration
of each tile alone, on the scripts as they stood, and were not kept.

Write driver taller than planned
   The 34 devices of ``wr_driver`` did not fit two rows of the 7.2 um frame at the 5.0 um pitch.
   A third row on the upper vss rail, with a vdd rail of its own under the top vss rail, makes
   the tile 19.6 um tall, and the two column drivers 34.0 um together. The bit-line stack
   devices (2 um, two fingers in the schematic) are drawn as one finger each, which gives the
   bit lines about twice the drain area of two fingers.

Search-line driver's vss rails apart
   The two vss rails of ``sl_driver`` met only through the substrate, and LVS took them as two
   nets. A Metal2 strap joins them at the tile's right side.

Metal3 endcap at the trunks
   The ``lat``, ``evl`` and ``pch_n`` trunks started exactly at their Via2 on the line in the
   controller's column, and the kit's deck found three Metal3 endcap errors (M3.c1). Each trunk
   now starts on a Metal3 landing pad.

Via2 on the write driver's vdd strap
   The decoder's vdd link lands on the 0.2 um vdd strap of bit 0's write driver, where the Via2
   lacked its Metal2 endcap (V2.c1). A 0.38 um pad came 0.21 um short of the tile's own Metal2
   (M2.b). A 0.2 by 0.38 um patch along the strap gives the endcap.

Leaves' wiring above the core's
   The first wire table stopped at ``slb2``, whose extracted search-line driver and rows carried
   0.06 fF more than the whole core: a tile alone sees fringe at an edge where the core carries
   the same net on. Deficits up to 0.5 fF now count as no wire (``tests/core_wires.test``).

Command benches without the drawn drivers
   With only ``hawcam_row`` named as their cell, the command benches got the row alone from the
   sign-off tool, and the pattern decks stopped on an unknown ``pre_driver``. They now name the
   row, ``sl_driver`` and ``pre_driver``, and include the tool's netlist in place of the
   schematics of all three (``deck::signoff_includes``).

Energy on the drawn core
------------------------

The failures below were met while the segment 3 footer and the flag latch were changed to cut
the search energy. Each figure is from ``signoff sim`` of ``delay`` at ss, 1.08 V, -20 C on the
drawn row's extraction, not kept.

``vg`` run beside ``nl``
   The segment 3 footer's gate inverter takes ``vg`` from bit 13's pad to the sense tile. Drawn
   on Metal5 at 1.0 um, the run coupled 2.57 fF to ``nl``, and ``nl`` of the matching word fell
   to 0.812 V before its flag. ``vg`` now runs on Metal3 over the vss rail at 0.3 um.

Flag latch clocked on both sides by ``evl``
   With the ``lat`` trunk gone, the flag latch's clocked pull-down (2.4 um, two fingers) took its
   gate from ``evl``. Each row then loaded ``evl`` with 15.85 fF (11.21 fF before), and the
   delay grew from 1.373 to 1.397 ns, 12 ps of it in the ``evl`` edge. Since ``sense`` rises only
   while ``en3`` is high, and ``en3`` only while ``evl`` is, the pull-down needs no clock: the
   latch closes on its ``evl_b`` pull-up and on its hold inverter. Without the clocked device a
   row loads ``evl`` with 13.49 fF, ``flag_n`` falls through one device in place of two, and the
   delay is 1.366 ns.

``rep`` precharged from ``evl``
   With ``en3`` taken from ``rep`` alone, the first form also precharged ``rep`` from ``evl``, so
   that ``en3`` fell as soon as ``evl`` did. In a word that passed segment 1, ``rep`` then charged
   through the replica stack into ``vg``, still held low until ``pch_n``: the model bench gave
   3.15 pJ at fs against 3.11 pJ before, with 0.1 pJ more in each passing word. ``rep`` keeps its
   precharge on ``pch_n``, and ``en3`` stays high from the fall of ``evl`` until ``rep`` is
   precharged, in words whose flag is already latched (``signoff sim`` of ``model`` at fs on a
   hand-edited netlist, not kept).

``en3`` pull-up at 4 um
   Without the ``evl_b`` device in series, the 4 um ``rep`` device alone raised ``en3`` 25 ps
   earlier against segment 1: the delay fell to 1.323 ns, but ``nl`` at the ``en3`` rise in case 6
   rose from 0.224 to 0.275 V at ff (``ml_hold`` without mismatch, 1.32 V). At 2 um the pull-up
   is as strong as the two 4 um devices in series were, and the race stays where it was
   (0.230 V; ``signoff sim`` of ``ml_hold`` and ``delay`` on hand-edited netlists, not kept).

Benches
-------

Print step too fine
   A 20 ps print step tripled the simulation time of the array benches and added nothing to
   the figures. The benches print on the simulator's own steps.

Delay crossings interpolated
   With a 500 ps maximum step, the delay bench returned output points 100 to 170 ps apart around
   the flag edge, so the crossing was interpolated across a whole step. The delay bench now runs
   with a 10 ps maximum step.

Time step too small in the core
   The search decks stopped at 1.4 ns with a time step too small at ``pre``, while the 256
   cells left their symmetric operating point (both nodes near 0.57 V) together. Gear
   integration ran through at tt, but the pattern deck still stopped the same way at fs. The core
   decks now start every cell at 0 with ``.ic``, ahead of the writes, and every transient bench
   uses Gear integration.

Core benches over the time budget
   With the default sparse solver the core took 394 s for its first 40 ns at tt, and the first
   CI run took 33 minutes and 207 processor minutes. With ngspice's KLU solver the same 40 ns took
   94 s with identical waveforms, so every transient bench now selects KLU.

Delay deck without its write
   With the word set in the cells by ``.ic`` and the first write left out, the delay deck ran
   8 ns shorter, but the delay at ss, 1.08 V, -20 C came out 12 ps lower (1.357 against
   1.370 ns) and the lowest ``nl`` before the flag 18 mV higher, so the state that the write
   leaves matters to the timed search. The write stays (``signoff sim`` of ``delay`` at ss on the
   drawn core's netlists, not kept).


Flag fall against the mean of the rises
   The model's calibration took the energy of a flag fall as the glitch cycle less the mean of
   the rise cycles. Each cycle's window holds the precharge that follows it, which also charges
   the chain nodes that the next key opens, so the rise cycles at ss lay between 0.335 and
   0.456 pJ with the same word and key, and the case 1 energy came out at -0.013 pJ: the bench
   stopped on a negative energy at ss and sf. The flag fall is now the glitch cycle's evaluate
   phase less that of the rise cycle just before it, with the same word, key and flag rise. The
   case energies of failing words rose from 0.005 to 0.027 pJ at tt, and the model's energy with
   them, which moved it from 11 % under the search bench to 4 % over it (``signoff sim`` of
   ``model`` at every corner and of ``search`` at tt).

Row decks from the symmetric state
   One mismatch sample of ``ml_hold`` at ff stopped with a time step too small at 0.92 ns, while
   the row's 16 cells left their symmetric operating point ahead of the first write. The row
   decks now start every cell at 0 with ``.ic``, as the core decks do.

Time step at the ``en3`` rise
   With the en3 detector's pull-up on ``rep`` alone, one sample of ``ml_hold`` at ss and -20 C
   stopped with a time step too small at the fast ``en3`` rise. The row decks now solve currents
   to 0.1 pA in place of 1 pA, and the sample runs through in about the same time. More Newton
   steps a time point (100 in place of 10) did not help.


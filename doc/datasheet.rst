hawcam datasheet
================

16-word by 16-bit binary content-addressable memory, IHP SG13G2, 1.08 to 1.32 V

Description
-----------

hawcam compares a 16-bit search key with 16 stored words in one cycle and raises one match flag
for each word that equals the key. It is built for the address filter of a receive MAC in a
low-power sub-GHz radio, where each frame's destination or group address is compared with the
stored filter entries. Each word row uses a multi-segment hybrid match line: a 4-bit NAND segment
(bits 3 to 0), a 10-bit NOR segment (bits 13 to 4) and a 2-bit NAND segment (bits 15 and 14). The
NOR segment evaluates only after the first segment has matched, and the last segment only after
a replica timer has seen the NOR line settle, so most mismatching words spend no energy beyond
their first four bits. A built-in test sequencer writes a checkerboard and its inverse, searches
the array and reports the first failing word when the production tester raises ``test_en``.

The macro has one supply for the core and the sequencer and no trim. Every figure below is
untrimmed.

Block diagram
-------------

::

    key[15:0] ───►┌────────────┐ sl/slb[15:0] ┌──────────────────────────────────────┐
    t_key ───────►│ sl_driver  ├─────────────►│ 16 x hawcam_row                      │
                  └────────────┘              │ 4 cam_xnor │ 10 cam_xor │ 2 cam_xnor │
    we,wr_addr ──►┌────────────┐ wl[15:0]     │ seg_ctrl (m1, nl, replica, en3)      │
    t_we,t_addr ─►│ wl_driver  ├─────────────►│ ml_sense (keeper, sense, flag latch) ├──► match[15:0]
                  └────────────┘              │                                      │
    wr_data ─────►┌────────────┐ bl/blb[15:0] │                                      │
    t_data ──────►│ wr_driver  ├─────────────►│                                      │
                  └────────────┘              └──────────────────────────────────────┘
    pre ─────────►┌────────────┐ evl, pch_n to every row, we_sel to the drivers
    test_sel ────►│ pre_driver │
                  └────────────┘
    clk ─────────►┌──────────────────────────┐ t_key, t_we, t_addr, t_data, test_sel
    test_en ─────►│ hawcam_test (sg13g2 cells)├──► pass, fail_addr[3:0], done
    match ───────►└──────────────────────────┘

The core (hawcam_core) holds the 16 word rows, the search-line drivers, the write drivers with
their bit-line precharge, the word-line decoder and the pre-driver, drawn as one hard macro
(see Macro outline and pins). The test sequencer
(hawcam_test) is the only logic, and the input selects in front of the core are transistor-level,
so the functional path crosses no synthesised logic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - ``key[15:0]``
     - in
     - Search key, driven onto the true and complement search lines
   * - ``we``
     - in
     - Write cycle when high (no search in that cycle)
   * - ``wr_addr[3:0]``
     - in
     - Word written in a write cycle
   * - ``wr_data[15:0]``
     - in
     - Data written in a write cycle
   * - ``pre``
     - in
     - High precharges; the falling edge starts evaluation
   * - ``clk``
     - in
     - Cycle clock of the test sequencer, rising 1 ns after ``pre``
   * - ``test_en``
     - in
     - Low holds the sequencer in reset with its clock gated; high runs the test
   * - ``match[15:0]``
     - out
     - Match flags, one a word
   * - ``pass``
     - out
     - High once the test has finished with no failure
   * - ``fail_addr[3:0]``
     - out
     - Lowest failing word of the first failing search
   * - ``done``
     - out
     - Test sequence finished
   * - ``vdd_row``, ``vdd_sl``, ``vdd_wr``, ``vdd_pre``, ``vss``
     - supply
     - 1.08 to 1.32 V, all four tied to one supply with the sequencer's. They feed the rows, the
       search-line drivers, the write and word-line drivers and the pre-driver, and are apart
       only so that each group's energy can be measured

Each ``match`` output is an inverter of a 4 um PMOS and a 1.5 um NMOS, specified into 15 fF (a
flip-flop and about 100 um of wire).

Timing
------

A cycle is 20 ns at 50 M searches/s. Inputs change only while ``pre`` is high, at least 1 ns after
its rising edge, and must be settled 2 ns before its falling edge. Evaluation lasts 5 ns, while
``pre`` is low. In a write cycle the addressed word line is high for the evaluate phase. The
flags are those of the latest search, valid from the flag delay until the next falling edge of
``pre``, when every flag that was high falls. A search that matches the same word twice in a row
shows a short low pulse on its flag after the second falling edge of ``pre``.

::

    time (ns)    0                             10          14             19 20
                 |                             |           |              |  |
    clk       ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________/‾‾‾‾‾
    pre       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾
    inputs    ===X===========================================================X=====
    match     ==============================================\___/==================
                                                           || tFALL
                                                           |----| tPD (case 8)

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 8 30

   * - Parameter
     - Symbol
     - Min
     - Max
     - Unit
     - Condition
   * - Cycle time
     - tCYC
     - 8
     - 
     - ns
     - 20 ns at 50 M searches/s; 8 ns (3 ns precharge) in the array benches
   * - Precharge, ``pre`` high
     - tPRE
     - 3
     - 
     - ns
     - 15 ns in the 20 ns cycle
   * - Evaluate, ``pre`` low
     - tEVAL
     - 5
     - 
     - ns
     - every bench evaluates for 5 ns
   * - Input setup to ``pre`` falling
     - tSU
     - 2
     - 
     - ns
     - 
   * - Input hold after ``pre`` rising
     - tH
     - 1
     - 
     - ns
     - 0.7 ns shown in two cycles of ``pattern``
   * - ``pre`` falling to ``match`` rising, case 8
     - tPD
     - 
     - 1.335
     - ns
     - ss, 1.08 V, -20 C, extracted row with its extracted drivers, fingers merged, 15 fF (1.364 ns in the worst of 20 mismatch samples), CI c3ae749. The whole core gives up to 1.445 ns merged and 1.614 ns with every finger a device of its own, over the limit (see Figures)
   * - same, typical
     - tPD
     - 
     - 0.766
     - ns
     - tt, 1.20 V, 27 C, model calibration, fingers merged, CI c3ae749. The whole core gives 0.76 to 0.83 ns merged and 0.85 to 0.93 ns with every finger a device of its own (see Figures)
   * - ``pre`` falling to ``match`` falling, flag that was high
     - tFALL
     - 
     - 0.607
     - ns
     - ss, 1.08 V, -20 C, model calibration, CI c3ae749
   * - ``clk`` rising after ``pre`` rising
     - tCLK
     - 1
     - 
     - ns
     - the sequencer launches at ``clk``
   * - ``test_en`` rising to ``done``
     - 
     - 132
     - 132
     - cycles
     - ``clk`` edges, one fewer where ``test_en`` rises with the edge

Figures
-------

Every figure of the specification is given with its limit, its value, the view it comes from and the
run that made it. "CI c3ae749" is the clean-clone CI run of ``make check`` at commit c3ae749, whose
three sign-off runs all ended with SIGNOFF PASS. The extracted row is Magic's extraction of the
drawn row (capacitance only), simulated with the drawn and extracted search-line drivers and
pre-driver. The array figures simulate 16 such rows with those drivers, the schematic write and
word-line drivers, and the wires between the blocks measured on the extracted core. The drawn core
is Magic's flat extraction of the whole macro.

Every figure holds for the netlist in which the fingers of each device are merged into one
multi-finger device, where it does not say otherwise. The kit's MOS model gives such a device less
gate fringe capacitance than the same fingers apart. With every finger simulated as a device of its
own, as Magic writes the extraction, the whole core's delay at ss and 1.08 V fails the
specification's 1.5 ns. With every word holding the key, and with ``pre`` and every input driven by
kit buffers, it is 1.614 ns for the first search after a long precharge at -20 C, 1.561 ns at 85 C
and 1.526 ns after an all-mismatch search at -20 C, against at most 1.445 ns with the fingers merged
(runs of the extracted core outside sign-off on the design of CI c3ae749, without the mismatch
samples, not kept).

The schematic view is the xschem cell with kit junction areas. The model view is the real-number
model calibrated at the same corner. The value is the worst over the corners, temperatures and
mismatch samples that the row names.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 16 30

   * - Figure
     - Limit
     - Value
     - Worst at
     - View and run
   * - Wrong flags over the eight segment cases
     - 0
     - 0
     - every corner
     - extracted row, CI c3ae749
   * - Delay from ``pre`` falling to ``match``, 1.08 V
     - 1.5 ns
     - 1.335 ns
     - ss, -20 C (1.314 ns at 85 C)
     - extracted row with extracted drivers, CI c3ae749
   * - Same delay, stretch
     - 0.8 ns
     - 1.335 ns, missed
     - ss, -20 C
     - extracted row with extracted drivers, CI c3ae749
   * - Same delay at ss, -20 C over 20 mismatch samples (project's own row)
     - 1.5 ns
     - 1.312 to 1.364 ns (sigma 14.3 ps)
     - sample 18
     - extracted row with extracted drivers, CI c3ae749
   * - Lowest match line with one mismatched bit, 5 ns evaluate, 1.08 V, 85 C, 20 samples
     - 0.9 V min
     - 1.006 V
     - fs, sample 10
     - extracted row, CI c3ae749
   * - Highest nl when en3 rises in case 6, same runs (project's own row)
     - 0.30 V
     - 0.235 V on the row bench
     - sf, sample 7
     - extracted row, CI c3ae749. The whole core gives 0.278 V at sf (see Timing over mismatch)
   * - Same at ss and -20 C (project's own row)
     - 0.9 V min
     - 1.016 V
     - sample 10
     - extracted row, CI c3ae749
   * - Wrong flags, checkerboard and inverse written and searched, tt
     - 0
     - 0
     - tt
     - 16 extracted rows, drawn search path, CI c3ae749
   * - Same at every corner
     - 0
     - 0
     - every corner
     - 16 extracted rows, drawn search path, CI c3ae749
   * - Hold noise margin of the store, 1.08 V, 20 samples
     - 180 mV min
     - 387 mV
     - ff, sample 12
     - schematic cell, CI c3ae749
   * - Search energy, 64 random keys against random data, pins counted
     - 3.0 pJ
     - 2.15 pJ (2.153)
     - tt
     - 16 extracted rows, drawn search path, CI c3ae749
   * - Same, stretch
     - 1.5 pJ
     - 2.15 pJ, missed
     - tt
     - 16 extracted rows, drawn search path, CI c3ae749
   * - Total power with leakage at 50 M searches/s
     - 300 uW
     - 107.7 uW
     - tt
     - 16 extracted rows, drawn search path, CI c3ae749
   * - Search energy, 4096 random keys against random words, pins counted (project's own row)
     - 3.0 pJ
     - 2.755 pJ
     - fs (2.236 pJ at tt)
     - model, CI c3ae749
   * - Total power at 50 M searches/s, 4096 random keys
     - 
     - 111.8 uW
     - tt
     - model, CI c3ae749
   * - Model search delay against the transistors
     - 15 %
     - 5.78 %
     - ff
     - model against 16 extracted rows, CI c3ae749
   * - Failed checks of the test-mode testbench
     - 0
     - 0
     - 
     - sequencer RTL around the model, CI c3ae749
   * - Unknown test-mode outputs after reset
     - 0
     - 0
     - 
     - sequencer RTL, CI c3ae749
   * - Routing and DRC violations of the sequencer
     - 0
     - 0
     - 
     - routed sequencer, CI c3ae749
   * - Worst setup or hold slack, slow corner, 5 % derate
     - 0 ns min
     - 0.281 ns
     - hold
     - routed sequencer, CI c3ae749
   * - Same, fast corner
     - 0 ns min
     - 0.119 ns
     - hold
     - routed sequencer, CI c3ae749
   * - Wrong flags of the self-test on transistors (project's own)
     - 0
     - 0
     - every corner
     - sequencer with 16 extracted rows, CI c3ae749
   * - Word latched with one cell tied low (project's own)
     - word 6
     - word 6
     - tt
     - sequencer with 16 extracted rows, CI c3ae749
   * - DRC errors and LVS of the drawn row
     - 0, match
     - 0, match
     - 
     - drawn row, CI c3ae749
   * - DRC errors and LVS of the drawn core and of each driver alone
     - 0, match
     - 0, match
     - 
     - drawn core, CI c3ae749
   * - Wrong flags of two back-to-back writes and four searches among case 6 neighbours (project's own)
     - 0
     - 0
     - tt, ss, ff
     - extracted drawn core, CI c3ae749

Supply and temperature
----------------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Parasitics
   * - tt
     - typical
     - 1.20
     - 27
     - nominal
   * - ss
     - slow
     - 1.08
     - -20
     - worst
   * - ff
     - fast
     - 1.32
     - 85
     - best
   * - sf
     - slow NMOS, fast PMOS
     - 1.08
     - -20
     - nominal
   * - fs
     - fast NMOS, slow PMOS
     - 1.32
     - 85
     - nominal

The macro operates from 1.08 to 1.32 V and from -20 to 85 C with no trim. The delay row is also
run at the slow corner at 85 C, and the match-line row at 1.08 V and 85 C at every process
corner. The crossings of the supply and temperature ranges that the corners do not take are
listed in the README (Crossings).

Test mode
---------

While ``test_en`` is low the sequencer is held in reset, its clock is gated and ``test_sel`` is
low, so the core takes the functional inputs. After ``test_en`` rises, the release passes two
flip-flops on ``clk`` and the sequencer takes the core over with ``test_sel``. It writes a
checkerboard (0x5555 in even words, 0xAAAA in odd words), searches with each word's own data,
then with each of the two stored values with each bit flipped in turn, and repeats the three
steps with the inverse. The flags of every search are compared with the expected vector at the
next rising edge of ``clk``. ``done`` rises 132 clock edges after ``test_en`` (two for the release,
128 steps, one capture and one more), with ``pass`` high when no flag was wrong. Otherwise
``fail_addr`` holds the lowest failing word of the first failing search. Every cell sees a
single-bit mismatch against each stored value, in each segment, over the two phases.

``pre`` must keep its cycle while the test runs, and ``test_en`` may rise at any phase of
``clk``. ``pass``, ``fail_addr`` and ``done`` hold until ``test_en`` falls, which resets them.

On the transistor core, with the sequencer in co-simulation, the whole sequence passed at tt
(``make selftest`` at commit b3b3b8f). Its 16 writes and first two searches gave every flag
right at all five corners, and a cell tied to ground in word 6 was reported as word 6 at tt
(CI c3ae749).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test-mode result
     - Meaning
   * - ``done`` high, ``pass`` high
     - every search of both phases gave the expected flags
   * - ``done`` high, ``pass`` low
     - ``fail_addr`` holds the lowest failing word of the first failing search
   * - ``done`` low
     - the sequence is still running, or ``test_en`` is low

Timing over mismatch
--------------------

The delay bench times a case 8 search of the extracted row with its extracted search-line
drivers and pre-driver from the falling edge of ``pre``, at the 50 % crossing of each stage's
node. At ss, 1.08 V and -20 C over 20 mismatch samples (CI c3ae749):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage
     - Nominal
     - Samples
     - Sigma
   * - ``evl`` rises (pre-driver)
     - 0.146 ns
     - 0.145 to 0.149 ns
     - 1.3 ps
   * - ``m1`` falls (segment 1)
     - 0.357 ns
     - 0.350 to 0.368 ns
     - 4.9 ps
   * - ``en3`` rises (segment 2, replica, detector)
     - 1.002 ns
     - 0.973 to 1.031 ns
     - 14.4 ps
   * - ``ml`` falls (match line)
     - 1.160 ns
     - 1.135 to 1.190 ns
     - 14.2 ps
   * - ``match`` rises (sense, latch, output)
     - 1.335 ns
     - 1.312 to 1.364 ns
     - 14.3 ps

On the row bench, which simulates one extracted row with the other 15 rows as capacitors, the
replica race is held by the ``en3`` detector. In a word that mismatches in segment 2, ``nl`` is
at most 0.235 V when ``en3`` rises over the five corners and 20 samples at 1.08 V and 85 C
(CI c3ae749), and at most 0.254 V at ff and 0.281 V at sf at 1.32 V and 85 C over 20 samples
(``make crossings`` of the two race crossings on commit c3ae749), against a threshold of the
``nl`` device of at least 0.35 V.

In the whole extracted core ``nl`` is higher when ``en3`` rises. With a single mismatch at each of
bits 4 to 13 in turn, a case 6 word has ``nl`` at 0.278 V at sf, 1.08 V and 85 C, and at 0.367 V
at sf, 1.32 V and 85 C, above the 0.35 V stated above. The match line holds: it stayed at 1.0 V
or above at 1.08 V and 85 C, and every flag was right (runs outside sign-off on the design of
CI c3ae749, mismatch seed 1 alone, not kept).

Energy
------

Search energy at tt by supply group, from the search bench (64 random keys against random
words on 16 extracted rows with the drawn search path, CI c3ae749). The pins are the energy
that ``pre``, the keys and the write inputs take from the bench's sources, ideal sources behind
1 kohm. The figure is net of the energy that these sources take back at every falling edge,
which a logic driver does not return, so the driving logic pays more. Driven by kit buffers
(sg13g2_buf_2, and sg13g2_buf_4 for ``pre``) at tt, the pins take 0.119 pJ a search, and the
total stays within a tenth of 2.153 pJ (a run of the extracted view outside sign-off on the design
of CI c3ae749, not kept).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Group
     - Energy per search
   * - 16 word rows (``vdd_row``)
     - 0.609 pJ
   * - Search-line drivers (``vdd_sl``)
     - 0.698 pJ
   * - Write drivers, decoder and word-line drivers (``vdd_wr``)
     - 0.003 pJ
   * - Pre-driver with the ``evl`` and ``pch_n`` loads of every row (``vdd_pre``)
     - 0.784 pJ
   * - Input pins, net of the energy returned to the bench's sources
     - 0.059 pJ
   * - Total
     - 2.153 pJ

Per word at tt (model calibration, CI c3ae749): 0.017 to 0.020 pJ for a word that fails the
first segment and 0.356 to 0.560 pJ for one that passes it.

Search energy of the model at each corner, pins counted (CI c3ae749): over 4096 random keys
against random words, and for one stored address searched 64 times, as a receive filter sees
between frames, where no search line switches.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Random keys
     - Repeated key
     - Power, random keys, 50 M searches/s
     - Flag fall delay
   * - tt
     - 2.236 pJ
     - 2.079 pJ
     - 111.8 uW
     - 0.366 ns
   * - ss
     - 1.873 pJ
     - 1.668 pJ
     - 93.7 uW
     - 0.607 ns
   * - ff
     - 2.743 pJ
     - 2.661 pJ
     - 137.1 uW
     - 0.244 ns
   * - sf
     - 1.801 pJ
     - 1.646 pJ
     - 90.0 uW
     - 0.442 ns
   * - fs
     - 2.755 pJ
     - 2.604 pJ
     - 137.7 uW
     - 0.321 ns

Macro outline and pins
----------------------

hawcam_core is a hard macro of 154.72 x 157.05 um (24299 um2), drawn in Magic with Metal1 to
Metal4 and with Metal5 inside the rows. Its abstract is the LEF that Magic writes from the layout
(``make layout`` leaves it in build/layout/hawcam_core.lef): every port on its own metal, the rest
of the metal as obstruction, origin at the lower left corner of the outline. The sign-off tool's
LEF check accepts it (CI c3ae749). Coordinates below are from that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Pins
     - Layer
     - Place
   * - ``key[i]``, ``t_key[i]``, ``wr_data[i]``, ``t_data[i]``
     - Metal4
     - bottom edge, under bit i, 0.2 um wide
   * - ``pre``, ``we``, ``t_we``, ``test_sel``
     - Metal2
     - bottom edge, at x 19.58, 16.01, 17.47 and 12.46 um
   * - ``wr_addr[3:0]``, ``t_addr[3:0]``
     - Metal2
     - left edge, y 13.2 to 41.7 um
   * - ``match[15:0]``
     - Metal3
     - right edge, one at each row, 7.2 um apart
   * - ``vdd_row``, ``vss``
     - Metal4
     - 1 um straps over the array, x 17.9 to 111.4 um
   * - ``vdd_sl``, ``vdd_wr``, ``vss``
     - Metal4
     - 1 um straps under the array, in the replica's and the sense tile's columns
   * - ``vdd_pre``
     - Metal3
     - strap along the bottom edge, x 21.4 to 34.4 um

The bits' columns from the left edge of the array (11.86 um from the outline's left edge) are
5.0 um wide for bits 0 to 3, 14 and 15 and 7.6 um for bits 4 to 13, with the segment
controller's 6.2 um after bit 3, the replica's 10.5 um after bit 8 and the sense tile's
20.16 um after bit 15. A bit's inputs lie 1.0 (``key``), 1.7 (``t_key``), 3.6 (``wr_data``) and
4.3 um (``t_data``) from its column's left edge. The supply pins must all be joined to one supply
by the chip's power grid. They are apart only so that each group's energy can be measured.

Area
----

Area is reported only.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Area
     - Source
   * - hawcam_core, drawn
     - 154.72 x 157.05 um (24299 um2)
     - Magic layout, CI c3ae749
   * - Word row (hawcam_row)
     - 142.86 x 7.2 um (1028.6 um2), 16 in the core
     - Magic layout
   * - Search-line driver (sl_driver)
     - 5.0 x 14.4 um (72 um2), or 7.6 um wide under a cam_xor bit
     - Magic layout
   * - Write driver (wr_driver)
     - 5.0 x 19.6 um (98 um2), or 7.6 um wide
     - Magic layout
   * - Decoder and word-line drivers (wl_driver)
     - 10.86 x 151.2 um (1642 um2)
     - Magic layout
   * - Pre-driver (pre_driver)
     - 26.2 x 7.85 um (206 um2)
     - Magic layout
   * - Test sequencer (hawcam_test)
     - 4886 um2 of cells (325, no fill) in a core of 11634 um2
     - OpenROAD flow

Plots
-----

.. figure:: delay_corners.png

   Delay from the ``pre`` pin to the match pin of a case 8 search at 1.08 V, extracted row with
   its extracted drivers, over the corners and temperature (``make delay-sweep`` at commit c3ae749).

.. figure:: match_line.png

   Match line, NOR line, ``en3`` and flag of the extracted row at tt in a case 6 search (segment 2
   mismatched, the match line holds) and a case 8 search (CI run at commit c3ae749, ``word_cases`` at tt).

.. figure:: butterfly.png

   Hold curves of the store at 1.08 V, tt, mismatch sample 1 (CI run at commit c3ae749, ``snm``).

.. figure:: model_energy.png

   Energy of each of 4096 random-key searches on the model at tt (CI run at commit c3ae749, ``model``).

.. figure:: hawcam_row.png

   The drawn word row, 142.86 x 7.2 um.

.. figure:: hawcam_core.png

   The drawn core, 154.72 x 157.05 um: the decoder at the left, the 16 rows, the search-line and
   write drivers under the bit columns and the pre-driver at the bottom left (``make plots``).

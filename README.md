# hawcam

hawcam is a 16-word by 16-bit binary content-addressable memory (CAM) hard macro for the receive
MAC of a low-power sub-GHz radio on IHP SG13G2 at 1.2 V. Each word compares the search key with
its stored entry on a multi-segment hybrid match line and raises its own match flag. A word row
holds a 4-bit NAND segment of XNOR cells (bits 3 to 0), a 10-bit NOR segment of XOR cells (bits 13
to 4) and a 2-bit NAND segment (bits 15 and 14). A segment controller lets the NOR segment
evaluate only after the first segment matches, and lets the last segment evaluate only after a
replica timer has seen the NOR line settle, so only a word that matches in all three segments
discharges its final match line. The technique follows "Design of Multi-Segment Hybrid Type Content
Addressable Memory in High Performance FinFET Technology" (Indian Journal of Science and
Technology), section 3 and its Table 1 of the eight segment cases.

The whole core (hawcam_core) is drawn in Magic, DRC clean and LVS matched, and handed over as a
hard macro with a LEF abstract. The word row, the search-line drivers and the pre-driver, which
make up the search path, are extracted and simulated drawn in every row and array bench. The
write and word-line drivers stay schematics there, and their drawn form is judged by the drawn
core's own bench. The wires between the blocks take the capacitance measured on the extracted
core. A real-number SystemVerilog model of the core, calibrated at each corner from the row and
driver benches, runs the long random-key records. The test sequencer (hawcam_test) is
synthesisable SystemVerilog on sg13g2_stdcell, checked around the model in Icarus, placed and
routed by the stock OpenROAD flow, and run on the transistor core in ngspice co-simulation.
doc/datasheet.rst gives the macro's figures for integration.

The diagram names the view in which each block is simulated by the main configuration
(signoff/hawcam.toml). Every block is drawn, and the drawn core is simulated whole, extracted,
by its own configuration (signoff/hawcam_core.toml).

```
 key[15:0] ──►┌──────────────┐ sl/slb[15:0] ┌───────────────────────────────────────┐
 t_key ──────►│ sl_driver    ├─────────────►│ 16 x hawcam_row (extracted)           │
              │ (extracted)  │              │ 4 cam_xnor │ 10 cam_xor │ 2 cam_xnor  │
              └──────────────┘              │  seg_ctrl (m1, nl, replica, en3)      │
 we,wr_addr ─►┌──────────────┐ wl[15:0]     │  ml_sense (keeper, sense, flag latch) ├──► match[15:0]
 t_we,t_addr─►│ wl_driver    ├─────────────►│                                       │
              │ (schematic)  │              │                                       │
              └──────────────┘              │                                       │
 wr_data ────►┌──────────────┐ bl/blb[15:0] │                                       │
 t_data ─────►│ wr_driver    ├─────────────►│                                       │
              │ (schematic)  │              └───────────────────────────────────────┘
              └──────────────┘
 pre ────────►┌──────────────┐ evl, pch_n to every row, we_sel to the drivers
 test_sel ───►│ pre_driver   │
              │ (extracted)  │
              └──────────────┘
 wires between the blocks: measured on the extracted core
```

## Ports of hawcam_core

| port | direction | function |
|---|---|---|
| key[15:0] | in | search key, driven onto true and complement search lines |
| we | in | write cycle (no search) when high |
| wr_addr[3:0], wr_data[15:0] | in | word written in a write cycle |
| pre | in | high precharges, the falling edge starts evaluation |
| t_key[15:0], t_we, t_addr[3:0], t_data[15:0] | in | test-mode inputs, used while test_sel is high |
| test_sel | in | selects the test-mode inputs |
| match[15:0] | out | match flags, valid from the evaluate delay until the next evaluate edge |
| vdd_row, vdd_sl, vdd_wr, vdd_pre, vss | supply | 1.08 to 1.32 V, all four tied to one supply. They feed the 16 rows, the search-line drivers, the write and word-line drivers and the pre-driver, so that the energy of each can be measured apart |

hawcam is hawcam_core with hawcam_test, whose own ports are these. Its test-mode outputs drive
the core's t_key, t_we, t_addr, t_data and test_sel, and the core's match flags come back to it.

| port | direction | function |
|---|---|---|
| clk | in | cycle clock, 20 ns at 50 M searches/s, rising 1 ns after `pre` |
| test_en | in | low holds the sequencer in reset with its clock gated, high runs the test |
| pass | out | high once the test has finished with no failure |
| fail_addr[3:0] | out | lowest failing word of the first failing search |
| done | out | test sequence finished |

## Cycle

Inputs change 1 ns after `pre` rises and never while `pre` is low. The falling edge of `pre`
turns the precharge off through `pch_n` and then starts evaluation through `evl`. Evaluation lasts
5 ns. At the rising edge of `pre` the pre-driver lowers `evl` first, whose inverse `evl_b` in
each row closes that row's flag latch, and only then precharges through `pch_n`, so a flag is
never latched from a match line that is being precharged. `en3` stays high until the precharge
has restored `rep`, in words whose flag is already latched. In a write cycle both search lines of every bit are low,
the bit-line precharge is released and the addressed word line is high for the evaluate phase.
The write enable for all three drivers is the selected one (`we_sel`, which is `we` or `t_we` by
`test_sel`).

## The drawn word row

The row is 142.86 um long and 7.2 um high (1028.6 um2). Its tiles are placed edge to edge, left to
right, and share the Metal1 rails (vss at the bottom, vdd at the top over the n-well ties), the
n-well from 3.9 um up, and a band at 1.45 to 1.75 um where the chain pads of the NAND segments
meet across tile edges. The tiles use Metal2 and below. The row draws Metal3 tracks along its
length and joins each tile to them through Metal2 landing pads. nl alone runs on Metal5.

| tile | width (um) | contents |
|---|---|---|
| cam_xnor | 5.0 | 6T store, two transmission gates, chain device (bits 0 to 3, 14, 15) |
| cam_xor | 7.6 | 6T store, two 2-stacks of 0.5 um fingers in one diffusion strip (bits 4 to 13) |
| seg_ctrl | 6.2 | precharge of m1, nl, vg and rep, segment footers, en2 inverter and keeper |
| replica | 10.5 | replica stack and its dummies, between bits 8 and 9 |
| ml_sense | 20.16 | segment 3 stack and its footer's seg1_ok inverter, keeper, sense, flag latch, output buffer, evl_b inverter's devices and en3 detector |

| track (um) | layer | net |
|---|---|---|
| 0.3 | Metal3 | vg from bit 13 to the sense tile's seg1_ok inverter, over the vss rail |
| 1.0 | Metal3 | vg across segment 2, and t1 from bit 14 to the sense tile |
| 1.6 | Metal3 | m1 from bit 0 to the controller, and t0 from bit 14 to the sense tile |
| 2.2 | Metal5 | nl from the controller to the sense tile, one via stack a pad |
| 3.4 | Metal3 | wl over the 16 bits |
| 5.8 | Metal3 | rep, over the same span as nl, reached from its pads at 2.8 by Metal4 stubs |

The replica stack is three devices of the cam_xor stack's size (1 um in two 0.5 um fingers),
drawn in the same orientation and diffusion arrangement as a cam_xor stack, and its dummies use
the same fingers. rep runs on Metal3 over exactly the span of nl on a track of its own, because
side by side the two coupled 16 fF. nl runs on Metal5, clear of the vg and t0 tracks, which fall
in every search that passes segment 1. On Metal3 between them it coupled 5.1 fF to vg and 1.9 fF
to t0, and a matching word's nl fell to 0.71 V before its flag rose at ss and -20 C. On Metal5 nl
keeps 1.6 fF to vg of its 17.8 fF of wiring, and rep 0.3 fF of its 16.7 fF (the extracted row's
coupling capacitors). The two inverters of every store are mirror images. The
control ports evl and pch_n are Metal2 trunks in the controller tile and Metal4 trunks that the
row draws over the sense tile, which the core joins once below the array. Every port is labelled on metal in the top
cell, and nl, rep, en3 and ml carry labels for the benches' probes.

Magic draws the tiles and the row from one script each under layout/, run in batch by `make
layout`. The kit's KLayout deck (through `signoff run signoff/hawcam_row.toml`) finds no DRC
error, and netgen matches the layout against the row netlist, which has no wire loads of its
own. The extracted row holds 251.9 fF of wiring capacitance (signoff's `hawcam_row.wiring_fF`,
from the CI run named below). doc/hawcam_row.png shows the whole row and
doc/hawcam_row_detail.png bits 3 to 5 with the controller, both made by `make plots` from the
built GDS.

## The drawn core

layout/hawcam_core.tcl draws the core by placing the tiles and drawing the straight runs
between them. The 16 rows are stacked at 7.2 um, the odd ones mirrored so that neighbours share
their rails. Under each bit column sits a search-line driver and, under that, a write driver, each
at the width of its bit. The decoder stands 1 um left of the array with one word-line slice a row
and its predecode below, and the pre-driver sits under the drivers of bits 0 to 3 and the
controller's column. In core coordinates, with the array's lower left corner at 0 0:

| block | x (um) | y (um) | tile size (um) |
|---|---|---|---|
| 16 word rows | 0 to 142.86 | 0 to 115.2 | 142.86 x 7.2 each |
| sl_driver, one a bit | under the bit | -14.4 to 0 | 5.0 or 7.6 x 14.4 |
| wr_driver, one a bit | under the bit | -34.0 to -14.4 | 5.0 or 7.6 x 19.6 |
| wl_driver (16 slices and the predecode) | -11.86 to -1.0 | -36.0 to 115.2 | 10.86 x 151.2 |
| pre_driver | 0 to 26.2 | -41.85 to -34.0 | 26.2 x 7.85 |
| macro outline | -11.86 to 142.86 | -41.85 to 115.2 | 154.72 x 157.05 (24299 um2) |

Each tile is one Magic script under layout/, drawn on the row's frame conventions with Metal2
and below. The driver tiles under a cam_xor bit are the same devices as under a cam_xnor bit, on
a 7.6 um frame with their search-line outputs moved to that bit's columns. The write driver needs
three rows of the frame at the 5.0 um pitch, so it is 19.6 um tall.

| run | layer | what it carries |
|---|---|---|
| bit lines through the search-line driver | Metal2 | each write driver's bl and blb up to the array |
| per-bit inputs from the bottom edge | Metal4 | key, t_key, wr_data and t_data of each bit, each to its driver's pad |
| buses along the drivers | Metal3 | test_sel and we_sel to every driver, evl to every write driver and, over the predecode, to the decoder |
| controller's column | Metal2 | evl and pch_n straight up from the pre-driver to the controller's trunks in every row, test_sel and we_sel up to their buses |
| trunks under bits 4 to 15 | Metal3 | evl and pch_n to the sense column, then up its evl and pch_n trunks |
| word lines | Metal3 | across the 1 um gap from each decoder slice to its row's track |
| match flags | Metal3 | from each sense tile to the right edge |
| supply straps | Metal4 | vss and vdd_row over bits 1, 6, 11 and 2, 7, 12 on every shared rail, and vdd_sl, vdd_wr and vss in the replica's and the sense tile's columns under the array |
| pre-driver supply | Metal3 | vdd_pre over the pre-driver's rail at the bottom edge |

The kit's KLayout deck finds no error in the core or in any driver alone, and netgen matches the
core with the whole schematic (build/hawcam_core_schematic.spice, written by gen/core.tcl without
wires). Magic writes the abstract (`lef write -hide`, build/layout/hawcam_core.lef) with every
port on its metal and the rest as obstruction, and the sign-off tool's LEF check accepts it.

| pins | edge | layer |
|---|---|---|
| key[i], t_key[i], wr_data[i], t_data[i] | bottom, under bit i at 1.0, 1.7, 3.6 and 4.3 um from its left edge | Metal4 |
| pre, we, t_we, test_sel | bottom, at x 7.72, 4.15, 5.61 and 0.60 um | Metal2 |
| wr_addr[3:0], t_addr[3:0] | left | Metal2 |
| match[15:0] | right, at each row's sense tile | Metal3 |
| vdd_row, vss | straps over the array | Metal4 |
| vdd_sl, vdd_wr, vss | straps under the array | Metal4 |
| vdd_pre | strap at the bottom edge | Metal3 |

The main configuration lists hawcam_row, sl_driver and pre_driver with their layouts, so every bench
simulates them extracted. Magic writes each finger as a device of its own, and gen/merge_fingers.tcl
joins the fingers that share every net into one multi-finger device before any bench runs. Every
figure in this README holds for that merged netlist where it does not say otherwise, and the merge
is not neutral. The kit's MOS model gives a device of ng fingers 1/ng of the gate fringe capacitance
of the same fingers simulated apart (its cfrw is divided by ng), and the merge makes such devices of
the replica stack, the NOR stacks and the 20-finger dummy groups on rep and vg. With every finger a
device of its own, as Magic writes the extraction, the delay deck (extracted row and drivers) at ss,
1.08 V and -20 C gives 1.492 ns in place of 1.335 ns (en3 at 1.127 ns in place of 1.002 ns). The
whole extracted core, with every word holding the key, and with `pre` and every input driven by kit
buffers, gives 1.614 ns for the first search after a long precharge at -20 C, 1.561 ns at 85 C and
1.526 ns for a search after an all-mismatch search at -20 C, so it fails the specification's 1.5 ns
on that netlist. The same core with the fingers merged gives at most 1.445 ns. At tt the core gives
0.85 to 0.93 ns with the fingers apart and 0.76 to 0.83 ns merged. These runs were made outside
signoff on the design of CI c3ae749, without the mismatch samples, and were not kept.

The core netlist (build/hawcam_core.spice) stays the level above and takes on each net between the
blocks the wiring capacitance of the extracted core, less what the extracted row, search-line driver
and pre-driver already carry on their own ports (meas/core_wires.tcl, build/core_wires.txt, made by
`make netlists`). The row benches load their pre-driver and search lines with the same wires. Before
the core was drawn these wires were estimated at 0.2 fF/um. The measured figures are those of CI
c3ae749 (build/core_wires.txt):

| net | estimated (fF) | measured (fF) | where the wire runs |
|---|---|---|---|
| evl | 28.0 | 60.1 | controller's column, trunk to the sense column, and the bus to the 16 write drivers and the decoder |
| pch_n | 28.0 | 17.3 | controller's column and trunk |
| lat | 24.0 | 16.8, until the flag latch moved onto each row's evl_b | controller's column and trunk, now removed |
| we_sel, test_sel | none | 58.7, 79.4 | buses along the drivers |
| sl, slb (each bit) | 2.0 | 0.54 to 0.82, 0 to 0.18 | the driver abuts the array |
| bl, blb (each bit) | 2.0 | 4.9 to 6.3 | through the search-line driver |
| wl (each row) | 1.0 | 2.5 to 3.0 | decoder slice and the gap |
| key, t_key, wr_data, t_data | none | 2.5 to 4.4 | Metal4 from the bottom edge |

The write path's evl bus is most of evl's wire, and the delay did not grow with it (see Results).
The core's own configuration (signoff/hawcam_core.toml, kind analog, with its own limits at the
tt, ss and ff corners of the locked file) runs DRC and LVS of the core and of each driver alone,
extracts the core flat, checks the abstract, and runs `core_cases` on the extracted core with
each device's fingers merged: word 7 and then word 8 written back to back, each over its
complement, and four searches, two of which find one of them between two words in case 6, so
that coupling between neighbouring rows acts on the matching word, and two of which find those
neighbours themselves, which shows that the cells held what the deck set. Its figure is the count
of wrong flags at the three corners. doc/hawcam_core.png shows the drawn core (`make plots`).

## Real-number model

model/hawcam_core.sv models hawcam_core with the core's own ports. It holds the 16 words and, at
each falling edge of `pre`, finds the case of every word from the matches of its three segments.
A flag that was high falls after the calibrated fall delay of the word's case, and a case 8 flag
then rises after the calibrated rise delay, as the transparent flag latch does. A write stores
the addressed word and drops every flag. The energy of a search is the sum of the 16 words'
per-case energies, the energy of each search line that rises, the energy of the controls for
one cycle and the leakage since the previous search. The figures of one corner are read at start
from a parameter file (`+hawcam_params=FILE`), and a missing, unknown or garbled entry stops the
simulation.

The `model` bench (gen/run_model.tcl) calibrates the model at each corner and checks it against
the transistors:

1. A load deck measures the charge that one extracted row takes on each control line and search
   line over a full swing.
2. A row deck runs the extracted row through the eight cases with its pre-driver and search-line
   drivers, loaded with 15 times that charge and the core's feed wires, for the delays from the
   `pre` pin to the match pin and the per-case energies.
3. A drivers deck gives the controls' energy per cycle, the energy of a search line and the
   leakage.
4. The model runs in Icarus on the searches of a short transistor run of the whole core (words
   set by `.ic`, one warm-up search and three searches in which flags rise in some words and fall
   in others). The core run is not used for calibration. `delay_error_pct` is the worst relative
   error of any flag edge, from meas/model_error.tcl.
5. The model searches 4096 random keys against 16 random words and prints its mean energy per
   search and its power at 50 M searches/s, and writes every search's energy for the datasheet.

The model books no energy for a flag that falls (0.018 pJ a flag at tt, the calibration's flag
fall read from the row deck of CI c3ae749 by meas/model_calibration.tcl outside the bench), and
it gives a case 8 flag that was already high the same rise delay as one that was low (0.7590
against a mean of 0.7658 ns at tt in that run).

The calibration takes that flag fall as the glitch cycle's evaluate phase less that of the rise
cycle just before it, which has the same word, key and flag rise. Each cycle's energy window
holds the precharge that follows it, and that precharge also charges the chain nodes that the
next key opens, so the eight rise cycles of one deck lie up to 0.1 pJ apart at ss. Taken
against their mean, as first written, the flag fall came out larger than a whole case 1 cycle at
ss (see doc/failures.rst).

The figures below come from CI c3ae749, with the drawn and extracted search-line drivers and
pre-driver and the wires measured on the extracted core. The rise and fall delays are the
calibrated ones, from the `pre` pin to the match pin with 15 fF, at each corner's own supply and
temperature. The transistor search energy at tt is 2.153 pJ (`search`, 64 keys).

| corner | one row's load on evl, pch_n (fF) | flag rise (ns) | flag fall (ns) | delay error | model energy per search | model power at 50 M searches/s |
|---|---|---|---|---|---|---|
| tt | 8.47, 9.42 | 0.766 | 0.366 | 4.12 % | 2.236 pJ | 111.8 uW |
| ss | 8.12, 9.04 | 1.273 | 0.607 | 4.34 % | 1.873 pJ | 93.7 uW |
| ff | 8.79, 9.60 | 0.549 | 0.244 | 5.78 % | 2.743 pJ | 137.1 uW |
| sf | 8.28, 9.38 | 1.026 | 0.442 | 3.86 % | 1.801 pJ | 90.0 uW |
| fs | 8.61, 9.37 | 0.653 | 0.321 | 4.90 % | 2.755 pJ | 137.7 uW |

The worst error is always a rise, because the rise delay of a row depends a little on the state
its match line was left in by the previous search (0.758 to 0.784 ns at tt in the same run), and
the model uses their mean. The model also prints `repeat_energy_pj`, the energy of one stored
address searched 64 times (see Energy on the drawn core).

## Test sequencer

rtl/hawcam_test.sv is the only logic of the macro. `test_en` low resets it asynchronously, and its
release passes two flip-flops on `clk`. An sg13g2_lgcp_1 clock gate stops the sequencer's clock
while the synchronised enable is low, and `test_sel` is a register output. After the release the
sequencer runs two phases, the checkerboard (0x5555 in even words, 0xAAAA in odd words) and then
its inverse. Each phase writes the 16 words, searches with each word's own data, and then searches
with each of the two stored values with bit `b` flipped, for `b` from 0 to 15. The flags of a
search are captured at the next rising edge of `clk` and compared with the expected vector
(0x5555 or 0xAAAA for an own-data search, 0 for a flipped one). The first failing search latches
its lowest failing word in `fail_addr`. `done` rises at the 130th edge of the gated clock (128
launches, the last capture and one more edge), with `pass` when nothing failed.

| step of a phase | count | t_we | key or data | expected flags |
|---|---|---|---|---|
| write word w | 16 | 1 | 0x5555 or 0xAAAA by parity (inverted in the second phase) | none |
| own-data search of word w | 16 | 0 | the value of word w | 0x5555 (even w) or 0xAAAA (odd w) |
| flipped search | 32 | 0 | the even value with bit b flipped, then the odd value | 0x0000 |

The `logic` bench (tb/hawcam_test_tb.sv, run by gen/run_logic.tcl) runs the sequencer around the
model in Icarus with `clk` and `pre` on the 20 ns cycle, and checks every edge: the key, address,
data and write enable of each step, the flags, `done`, `pass` and `fail_addr`. Its cases are a
clean run, the functional inputs busy with `we` high and random key, address and data, `test_en`
rising at eight phases of `clk` and dropped in mid-sequence with the clock running and stopped,
and 26 runs with stuck compares forced onto the model's bit compares from the testbench (22 single
and 4 double, at match and at mismatch, over every bit position, even and odd words, the three
segments and both phases). Each faulty run must end with `pass` low and the word that the
testbench's own reference of the sequence names in `fail_addr`. The reset test checks every
output for an unknown bit after reset, with the clock running and with it stopped, and at every
edge of every run.

The `flow` bench (gen/run_flow.tcl, flow/) runs the stock OpenROAD flow of the ihp-sg13g2
platform on the sequencer at a 20 ns clock with CORNERS = slow fast, a 5 % derate on cells and
nets, a hold margin of 0.1 ns, plain fill before detailed routing and tracks on the cells' grid.
The outputs to the core must settle 2 ns before the falling edge of `pre` (output delay 8 ns),
and the flags arrive 14 to 17 ns after the clock edge that launched their search. `test_en` is
asynchronous, with a false path to the first synchroniser stage only. The routed design is timed
again with one corner loaded at a time, on the flow's parasitics. The flow's own `make lvs` is
not called, because it fails as installed.

| figure (CI run at commit b3b3b8f) | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 1.843 ns | 2.513 ns |
| worst hold slack | 0.281 ns | 0.119 ns |

The router ends with no DRC violation and the final design has no antenna violation. The
worst setup path runs from `match` to `fail_addr`. Synthesis gives 245 cells. The routed design
holds 325 cells without fill (4886 um2, 42 % of its core area of 11634 um2). Synthesis merges the
equal registers of `t_data` and the expected vector.

## Test mode on transistors

The `selftest` bench (gen/run_selftest.tcl, tb/selftest_cosim.sv) runs hawcam_test in ngspice's
d_cosim with Icarus, on the transistor core with the extracted rows. `clk`, `pre` and `test_en`
come from the bench through 1 kohm with 0.1 ns edges, each test-mode output reaches its core pin
from a bridge with 0.1 ns edges through 1 kohm, and the match pins carry 15 fF and return to the
sequencer through bridges at half supply. The functional pins are held busy (`we` high, a write
of 0x0F0F to word 9 and the key 0x33CC) while `test_sel` is high. Every cell starts from `.ic` at
the opposite of its first write. The cycle is 9.2 ns, with a 4.2 ns precharge that leaves 2 ns
of setup after `test_sel`, the slowest input at ss, has settled. Any XSPICE device makes ngspice
tighten its truncation-error tolerance (trtol) from 7 to 1 for the whole circuit, so the deck
sets `xtrtol=7`, the value the other core benches run with.

In CI the bench runs the first phase's 16 writes and its first two own-data searches at every
corner and counts the wrong flags where the sequencer captures them, and a failure latched by the
sequencer on the clean core. `selftest_fault` runs the same sequence at tt with a copy of the row,
made in the run folder, in which bit 2 of word 6 has its store node tied to ground through
100 ohm, and `fail_addr` must show word 6 after the first own-data search.

`make selftest` runs the whole 130-cycle sequence at tt outside CI. Run at commit b3b3b8f
(functional pins busy as above), it ended with `pass` 1, `done` 1 and `fail_addr` 0, with no wrong
flag at any of the 128 captures, after 32.5 minutes of wall time on one thread beside the
crossings below. The co-simulated sequencer on transistors thus writes both phases, searches
every own value and every flipped bit, and passes on a clean core.

## Results

Every figure below comes from the clean-clone CI run of `make check` at commit c3ae749 (CI c3ae749),
in which `signoff run` of signoff/hawcam.toml, signoff/hawcam_row.toml and signoff/hawcam_core.toml
all ended with SIGNOFF PASS. The rows that the specification sets on the extracted row simulate the
drawn row, extracted by Magic with capacitance only and with each device's fingers merged into one,
with the drawn and extracted search-line drivers and pre-driver. That merge lowers the gate fringe
capacitance, and with every finger a device of its own the whole core's delay at ss and 1.08 V fails
the 1.5 ns row (see The drawn core). The array rows simulate 16 such rows with those drivers, the
schematic write and word-line drivers and the wires measured on the extracted core. The core's own
row simulates the whole drawn core, extracted flat. The worst value over the corners, temperatures
and mismatch samples of each row is given.

| row | limit | figure | worst at | view |
|---|---|---|---|---|
| wrong flags over the eight segment cases (row, 5 corners) | at most 0 | 0 | every corner | extracted row |
| same, the row's own configuration (tt, ss, ff) | at most 0 | 0 | every corner | extracted row |
| delay from evaluate edge to match flag at 1.08 V | at most 1.5 ns | 1.335 ns | ss, -20 C (1.314 ns at 85 C) | extracted row with extracted drivers |
| same delay, stretch | at most 0.8 ns | 1.335 ns, missed | ss, -20 C | extracted row with extracted drivers |
| same delay at ss, 1.08 V, -20 C in every one of 20 mismatch samples (project's own, `delay_slow_mismatch`) | at most 1.5 ns | 1.364 ns | sample 18 | extracted row with extracted drivers |
| same, worst sample (project's aim) | at most 1.4 ns | 1.364 ns, met | sample 18 | extracted row with extracted drivers |
| same, without mismatch (project's aim) | at most 1.3 ns | 1.335 ns, missed | ss, -20 C | extracted row with extracted drivers |
| lowest nl of the matching word before its flag rises, ss, -20 C (project's aim) | at least 0.95 V | 0.899 V, missed | ss, -20 C | extracted row with extracted drivers |
| lowest final match line, one mismatched bit, 5 ns evaluate (5 corners, 20 samples, 85 C, 1.08 V) | at least 0.9 V | 1.006 V | fs, sample 10 | extracted row with extracted pre-driver |
| highest nl when en3 rises in case 6, same runs (project's own, `race`) | at most 0.30 V | 0.235 V on the row bench (0.278 V in the whole core at sf, outside signoff, see below) | sf, sample 7 | extracted row with extracted pre-driver |
| same row at ss and -20 C (`ml_hold_cold`, 20 samples) | at least 0.9 V | 1.016 V | sample 10 | extracted row with extracted pre-driver |
| wrong flags of the checkerboard and its inverse, tt | at most 0 | 0 | tt | 16 extracted rows, drivers as the diagram names them |
| same, every corner | at most 0 | 0 | every corner | 16 extracted rows, drivers as the diagram names them |
| hold noise margin at 1.08 V (5 corners, 20 samples) | at least 180 mV | 387 mV | ff, sample 12 | schematic cell |
| search energy, 64 random keys against random data, pins counted | at most 3 pJ | 2.153 pJ | tt | 16 extracted rows, drivers as the diagram names them |
| same, project's aim | at most 2.0 pJ | 2.153 pJ, missed | tt | same |
| same, stretch | at most 1.5 pJ | 2.153 pJ, missed | tt | same |
| total power with leakage at 50 M searches/s | at most 300 uW | 107.7 uW | tt | same |
| model's search energy, 4096 random keys against random words, pins counted, every corner (project's own, `energy_corners`) | at most 3.0 pJ | 2.755 pJ | fs | model calibrated on 16 extracted rows |
| drawn row DRC errors and LVS | 0 and a match | 0 and a match | | drawn row |
| drawn core DRC errors and LVS, and each driver alone | 0 and a match | 0 and a match | | drawn core and drivers |
| drawn core's abstract against its layout (LEF check) | accepted | accepted | | LEF written by Magic |
| wrong flags of two back-to-back writes and four searches among case 6 neighbours (project's own, `core_cases`, tt, ss, ff) | at most 0 | 0 | every corner | extracted drawn core |
| core area and wiring (reported) | | 24299 um2, 5337 fF | | drawn core |
| model search delay against the transistors (5 corners) | at most 15 % | 5.78 % | ff | model against 16 extracted rows |
| failed checks of the test-mode bench | 0 | 0 | | sequencer RTL around the model |
| unknown test-mode outputs after reset | 0 | 0 | | sequencer RTL |
| routing and DRC violations of the sequencer | 0 | 0 | | routed sequencer |
| worst setup or hold slack at the slow corner, 5 % derate | at least 0 ns | 0.281 ns (hold) | | routed sequencer |
| same at the fast corner | at least 0 ns | 0.119 ns (hold) | | routed sequencer |
| wrong flags of the self-test on transistors (project's own, 5 corners) | 0 | 0 | every corner | sequencer with 16 extracted rows |
| word latched by the self-test with a broken cell (project's own, tt) | word 6 | word 6 | tt | sequencer with 16 extracted rows |

The drawn core left the delay at ss, 1.08 V, -20 C at 1.370 ns nominal and 1.401 ns in the worst
of 20 samples (CI ae08cb8). The energy work below brought it to 1.335 and 1.364 ns, so the aim of
1.40 ns over mismatch is now met and that of 1.30 ns nominal is missed by 35 ps. The row benches
load the pre-driver with the other rows and the measured wire, but not with the write path's
23 um of gate on `evl` (16 write drivers and the decoder's `en_n` gate). With 25 fF more on
`evl` the nominal delay was 6 ps higher (one ngspice run of the delay deck of CI ae08cb8 at ss,
-20 C outside signoff, not kept; not run again since).

The stretch rows and the project's aims gate nothing. signoff/pending holds no row and no part
of the design.

`ml_hold` also prints the highest level of nl at the moment en3 crosses half supply in every
case 6 search, where nl must already have turned the match-line stack's nl device off. Over the
20 samples of the same run it is 0.200 V at tt, 0.183 V at ss, 0.207 V at ff, 0.235 V at sf and
0.173 V at fs (0.149 V at ss and -20 C), against constant-current thresholds of that device
(100 nA times W/L at 50 mV drain voltage, from a DC sweep of the device alone at 85 C, run once
in ngspice outside the benches and not kept) of 0.41, 0.48, 0.35, 0.44 and 0.38 V. The row
`race` holds it to 0.30 V, 50 mV under the lowest of them, and reads it from the same runs.

These are figures of the row bench, which simulates one row with the other 15 as capacitors. In the
whole extracted core nl is higher when en3 rises. With a single NOR mismatch at each of bits 4 to 13
in turn over consecutive searches, a case 6 word has nl at 0.278 V at sf, 1.08 V and 85 C, and at
0.367 V at sf, 1.32 V and 85 C, above 0.35 V, the lowest of those thresholds (mismatch seed 1 in
both, not run over the other samples). The match line stayed at 1.0 V or above at 1.08 V and 85 C,
and every flag was right. With every finger a device of its own the same cases give 0.272 V and
0.313 V (0.322 V without mismatch). These runs were made outside signoff on the design of CI c3ae749
and were not kept.

### Margin over mismatch

The delay bench prints the time of each stage from the falling edge of `pre`, at the 50 % crossing
of each node, and the lowest nl of the matching word before its flag rises. At ss, 1.08 V and
-20 C, on the extracted row with its extracted search-line drivers and pre-driver, in CI c3ae749:

| stage | node and edge | nominal (ns) | 20 samples (ns) | sigma (ps) |
|---|---|---|---|---|
| pre-driver | evl rises | 0.146 | 0.145 to 0.149 | 1.3 |
| segment 1 | m1 falls | 0.357 | 0.350 to 0.368 | 4.9 |
| segment 2, replica and en3 detector | en3 rises | 1.002 | 0.973 to 1.031 | 14.4 |
| match line | ml falls | 1.160 | 1.135 to 1.190 | 14.2 |
| sense, flag latch and output | match rises | 1.335 | 1.312 to 1.364 | 14.3 |
| lowest nl before the flag | | 0.899 V | 0.897 to 0.901 V | 0.9 mV |

When the core was drawn the same bench gave 0.153, 0.350, 0.975, 1.158 and 1.370 ns nominal,
1.338 to 1.401 ns over the samples and nl down to 0.840 V (CI ae08cb8). The evl edge is 7 ps
sooner, because each row loads evl with 8.47 fF in place of 11.21 fF. en3 rises 27 ps later,
and the flag rises 175 ps after ml falls in place of 212 ps, because the flag latch's pull-down
is one device in place of two in series and sense drives 0.75 um less gate. nl stays 59 mV
higher. The step came with the en3 detector's change (0.900 V in the runs of its failure notes),
and its cause was not analysed. Before nl left Metal3 the bench
gave 1.462 ns nominal and 1.398 to 1.533 ns over the 20 samples (sigma 35 ps), with nl down to
0.71 V (`signoff sim` on the row of commit e2ac891, not kept). A chain device of 2 um in cam_xnor
brought the nominal delay to 1.245 ns but raised the search energy to 2.73 pJ, and was not kept
(see doc/failures.rst).

### Energy on the drawn core

The search bench feeds four groups of the core from supplies of their own and counts the pins as a
fifth group: the energy that `pre`, the 16 keys and the write inputs take from the bench's sources
over the same searches, each source's current times its own voltage, integrated over every counted
search (meas/energy.tcl). The pins count in the total that `search_energy` and its aim and stretch
rows read. Their figure is net of the energy that these ideal sources behind 1 kohm take back at
every falling edge, which a logic driver does not return, so the driving logic pays more. Driven by
kit buffers (sg13g2_buf_2, and sg13g2_buf_4 for `pre`) at tt, over 64 random keys against random
words, the pins take 0.119 pJ a search (the buffers' supply less that of an identical unloaded set),
and the total stays within a tenth of 2.153 pJ (a run of the extracted view outside signoff on the
design of CI c3ae749, not kept). At tt, before the energy work (`signoff sim` of `search` on commit
99ca66a, the drawn core with the pins counted, not kept) and after it (CI c3ae749):

| group | before (pJ) | after (pJ) |
|---|---|---|
| 16 word rows | 0.810 | 0.609 |
| search-line drivers | 0.701 | 0.698 |
| write drivers, decoder and word-line drivers | 0.002 | 0.003 |
| pre-driver with the evl and pch_n loads of every row (and lat before) | 1.072 | 0.784 |
| pins | 0.059 | 0.059 |
| total | 2.643 | 2.153 |

Three changes took the 0.49 pJ, each drawn again in its tile (DRC zero, LVS matched):

- The segment 3 footer takes its gate from `seg1_ok`, an inverter on `vg` in the sense tile,
  in place of `evl`, so t0 and t1 discharge only in words that passed segment 1.
- The flag latch closes on each row's own `evl_b`. The `lat` trunk, its pre-driver stage and
  each row's `lat` inverter are gone. The latch's pull-down (sense) needs no clock, because sense
  rises only while en3 is high, and en3 only while the row evaluates; its keeper needs none
  either, so `evl` no longer runs to the latch. The latch's pull-up devices are 0.75 um.
- The en3 detector is an inverter on `rep` (2 um pull-up, as strong as the two 4 um devices in
  series that it replaces), which takes 4.3 um of gate off every row's `evl_b`. en3 now stays
  high from the fall of `evl` until `pch_n` has precharged `rep`, after the flag is latched.

Not built, with the reason: the write path's gates off `evl` in search cycles (60.1 fF of
measured wire and 23 um of gate a search, about 0.1 pJ at tt estimated from those capacitances,
which needs a select in the pre-driver and a change in all 16 write drivers and the decoder),
and the `pch_n` stages at a larger fan-out (their 18.5 um of gate, about 0.04 pJ at tt
estimated the same way). The control trunks already run once a row, on Metal4 over the sense
tile, and were not moved. No precharge device was made weaker and
the compare devices stay at 1 um. Tried and left out, in doc/failures.rst: `rep` precharged from
`evl`, and the en3 pull-up at 4 um.

Per word, from the model's calibration at tt in the same run: a word that fails segment 1 takes
0.017 to 0.020 pJ a search (cases 1 to 4), and a word that passes it 0.356 to 0.560 pJ (cases 5
to 8). The search bench's 64 keys against its 16 words give 966 word-searches in cases 1 to 4
and 58 in cases 5 to 8, 0.91 passing words a search. The pre-driver's group is the controls of
all 16 rows: one row loads `evl` with 8.47 fF and `pch_n` with 9.42 fF at tt, and the core adds
60.1 and 17.3 fF of wire.

The model's random-key energy and the energy of one stored address searched 64 times, as a
receive filter sees between frames (no search line switches), at each corner in the same run:

| corner | random keys (pJ) | repeated key (pJ) |
|---|---|---|
| tt | 2.236 | 2.079 |
| ss | 1.873 | 1.668 |
| ff | 2.743 | 2.661 |
| sf | 1.801 | 1.646 |
| fs | 2.755 | 2.604 |

At tt the model gives 2.236 pJ against 2.153 pJ from the transistors (`search`), 3.9 % over.

The search bench starts its four decks with the 16 words already in the cells and does not
count the first search of each deck, which starts from rest. The writes are shown by `pattern`,
which writes the checkerboard and its inverse into the extracted array at every corner.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings of the
specification's supply and temperature ranges that the locked corners do not take, with each
row's own mismatch samples. The core has no resistor or capacitor of its own, only wires, so
there is no crossing of passives against transistors. The figures below come from `make
crossings` run on commit e521acd with the drawn core's bench added to gen/crossings.tcl, on the
extracted row with the extracted search-line drivers and
pre-driver and the wires measured on the drawn core. The replica race is run there over 20
samples at ff and at sf, 1.32 V and 85 C, where the en3 detector fires earliest. The drawn
core's own bench, `core_cases`, runs at the fast and hot crossing. It could not run at the sf
crossing, because the core's configuration has no sf corner (the sign-off tool stopped there),
and the script now runs it at the ff crossing only.

| crossing | process, supply, temperature | hold noise margin (20 samples) | word_cases wrong flags | lowest ml (20 samples) | highest nl when en3 rises (20 samples) | delay (nominal, 20 samples) | pattern wrong flags | self-test wrong flags | drawn core's wrong flags |
|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.08 V, -20 C | 459 mV | 0 | 1.037 V | 0.161 V | 1.370 ns, 1.338 to 1.401 ns | | | |
| fast and hot at low supply | ff, 1.08 V, 85 C | 387 mV | 0 | 1.022 V | 0.223 V | 0.855 ns, 0.838 to 0.883 ns | 0 | 0 | 0 |
| sf at the high and hot ends | sf, 1.32 V, 85 C | 489 mV | 0 | 1.251 V | 0.290 V | 0.696 ns, 0.685 to 0.708 ns | | | |
| fs at the low and cold ends | fs, 1.08 V, -20 C | 425 mV | 0 | 1.031 V | 0.160 V | 1.054 ns, 1.037 to 1.074 ns | | | |
| fast and hot at high supply | ff, 1.32 V, 85 C | | | 1.249 V | 0.255 V | | | | |
| sf at the high and cold ends | sf, 1.32 V, -20 C | | | | | | 0 | 0 | not run |

Every row held at every crossing that ran. The design changes of the energy work (the segment 3
footer, the flag latch on `evl_b` and the en3 detector on `rep`) came after that run, and only the
two race crossings at 1.32 V were run again, on commit c3ae749 with `tclsh gen/crossings.tcl 8
race_fast_high_hot race_sf_high_hot` (2.6 minutes of wall time, 17.4 processor minutes): nl at the
en3 rise is at most 0.254 V at ff and 0.281 V at sf over 20 samples, with the lowest match line
1.228 and 1.233 V. The other crossings were not run on that design. On this row bench nl stays at
least 96 mV under the nl device's threshold at ff, 1.32 V and 85 C (0.35 V), and 159 mV under it at
sf there (0.44 V). In the whole core nl reaches 0.367 V at sf, 1.32 V and 85 C (see Results). Before
the en3 detector was made to trip low, nl stood at up to 0.408 V at ff and 1.32 V (`make crossings`
at commit b3b3b8f), above that threshold. The slow and cold `ml_hold` once stopped in one of its 20
samples with a time step too small at the `pre` pin (commit cef612d). The row benches shunt every
node with 1 Tohm since, and the case stands as the row `ml_hold_cold` of signoff/hawcam.toml. The
whole of `make crossings` took 31 minutes of wall time on 8 cores. Its processor time was not
measured.

## Tools

The project needs the SG13G2 PDK (under `PDK_ROOT`), xschem, ngspice with its XSPICE code models
and the Icarus link (ivlng), Magic, Icarus Verilog, Yosys, OpenROAD and KLayout with the stock
OpenROAD-flow-scripts (under `FLOW_HOME`), Tcl 8.6 and the `signoff` command, which is the
project's sign-off and runs the kit's KLayout DRC deck and netgen for LVS itself. `signoff run
signoff/hawcam.toml` judges every row of the specification, `signoff run
signoff/hawcam_row.toml` the drawn row alone and `signoff run signoff/hawcam_core.toml` the drawn
core with its drivers and its abstract. Only a run whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that every failed item stands in
signoff/pending, which CI prints. The layout pictures need KLayout's Python module (the
interpreter in `PYTHON_EXE`), because KLayout takes no Tcl, and the datasheet's plots need
gnuplot (Debian's gnuplot-nox), which CI does not use. No package named by the specification had
to be replaced.

Icarus 13 compiles the kit's cell models only with `-gno-specify`, and it needs the kit's
sg13g2_udp.v beside sg13g2_stdcell.v. Inside the model it got `$isunknown` of a concatenation
with an array element and `$countones` of a 16-bit `a & ~b` wrong, and the model avoids both.

## Use

```
make demo            # the whole core at tt writing and searching the checkerboard (about 8 minutes)
make layout          # the drawn row, the drawn core, each driver and the core's LEF in build/layout
make extracted       # the drawn blocks extracted, as the benches simulate them
make netlists        # the schematics and the core netlist with its measured wires
make plots           # the layout pictures in doc/ from those GDS files
make crossings       # each block's shortest bench at the crossings, outside CI
make selftest        # the whole test sequence on the transistor core at tt, outside CI (30 minutes)
make delay-sweep     # case 8 delay at every corner and three temperatures, for the datasheet
make datasheet-plots # the datasheet's plots from a signoff run (RUN=) and the delay sweep
make check           # netlists, layout and benches, signoff run on each configuration, the pending list, the tests
```

`make test` runs the tcltest tests of the measurement scripts and of the finger merge alone, and
`signoff sim signoff/hawcam.toml BENCH --corner tt` one bench at one corner. The `logic` and
`flow` benches take no corner.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, one block a file |
| layout/ | Magic scripts of the row's tiles, the row, the drivers' tiles and the core's assembly |
| rtl/ | the test sequencer, synthesisable SystemVerilog |
| model/ | the real-number model of the core and its testbench |
| tb/ | the sequencer's testbench and its co-simulation wrapper |
| flow/ | the OpenROAD flow's design configuration, constraints and hooks |
| gen/ | Tcl generators of the row, array, drivers, core and bench decks, and the command benches, which start their decks side by side through gen/launch.tcl (`HAWCAM_DECKS=N` caps the decks that run at once on a shared machine) |
| meas/ | measurement scripts (flags, delay, lowest match line, noise margin, energy, model calibration and error, flow figures, the core's wires) |
| signoff/ | the three configurations, the specification's limits, the drawn row's and the drawn core's own limits and the pending list |
| tests/ | tcltest tests, their cases, and the planted faults |
| doc/ | the datasheet, the design review table, the design failures, the plots and their scripts |

## Planted faults

| fault | configuration | patch | caught by |
|---|---|---|---|
| the two segment 3 cells take their search lines crossed, in the netlist and the layout's labels alike | hawcam | tests/faults/crossed_search_lines.patch | word_cases |
| the output PMOS of the evl driver is 3.2 um wide instead of 32 um in the schematic and the drawn tile alike, which slows every flag and the model's calibrated rise | hawcam | tests/faults/weak_evl_driver.patch | delay_slow (1.723 ns at ss and -20 C, against 1.335 ns without it) |
| the sequencer loads fail_addr at every failing search, not only at the first | hawcam | tests/faults/last_failure_latched.patch | logic_bench (126 failed checks) |
| the Via1 that takes t1 off the chain pad between bits 14 and 15 is left out | hawcam_row | tests/faults/dropped_t1_via.patch | LVS |
| the core passes only bl up through the search-line drivers, so every column's blb is open between its write driver and the array | hawcam_core | tests/faults/core_blb_open.patch | LVS |

All five were caught in CI c3ae749, which gave the figures in brackets. The crossed search lines
are rebuilt into the row alone, because the drawn core joins its columns by metal and its own
comparison would refuse the patched schematic before any bench ran.

## Simulation cost

The CI cost of each bench, before the core was drawn, after it, and after the energy work. The
command benches' figures are the processor time of their ngspice decks (the shell's `times`
after each deck). The plain decks' figures, and the self-test's, are the sum of each run's wall
time, from the first to the last file of its folder, which includes time spent waiting for a core
while the machine is oversubscribed, so they overstate the processor time. The totals are those
of `make check` (user and system time of `/usr/bin/time`).

| bench | runs | CI ebba3a1, before (min) | CI ae08cb8 (min) | CI e521acd (min) | CI c3ae749 (min) | CI 6b06c0f (min) |
|---|---|---|---|---|---|---|
| ml_hold (`ml_hold`, `race`, `ml_hold_cold`) | 120 | 53.0 | 66.0 | 62.7 | 49.9 | 83.2 |
| pattern | 10 decks | 50.4 | 57.9 | 56.7 | 39.9 | 55.5 |
| selftest and selftest_fault | 6 | 37.7 | 41.8 | 44.9 | 31.0 | 39.8 |
| search | 8 decks, then 4 | 32.2 | 27.6 | 25.6 | 16.6 | 22.9 |
| model | 20 decks | 15.6 | 18.5 | 17.3 | 11.3 | 15.9 |
| delay | 22 | 10.0 | 10.1 | 11.7 | 7.7 | 12.1 |
| word_cases, snm, flow, logic | 107 | 3.9 | 6.1 | 4.9 | 4.1 | 6.3 |
| hawcam_row configuration (DRC, LVS, word_cases at 3 corners, fault) | 3 | 0.9 | 2.4 | 1.7 | 1.4 (word_cases runs) | 2.4 |
| hawcam_core configuration: `core_cases` at 3 corners | 3 | | 13.6 | 13.1 | 9.2 | 15.6 |
| whole `make check`, processor time | | 200.5 | 227.1 | 224.1 | 160.9 | 235.9 |
| whole `make check`, wall time on 8 cores | | 26.8 | 30.0 | 29.4 | 21.0 | 30.8 |

CI ebba3a1 is a clean-clone run of the commit before the core was drawn, made to measure the
benches first (1610.0 s wall, 11970.6 s user and 56.8 s system). CI e521acd is the clean-clone
run of the drawn core (1765.7 s wall, 13387.3 s user and 60.3 s system): green, but over the
budget of 200 processor minutes. CI c3ae749 is the clean-clone run (`CI=true`, empty HOME) of
the energy work (1262.6 s wall, 9601.5 s user and 51.7 s system), green, with the three
configurations SIGNOFF PASS: 160.9 processor minutes and 21.0 minutes of wall time on 8 cores,
39 minutes and 9 minutes under the budget. A second clean-clone run at b441303, which changes
only the documents, gave every figure the same in 172.5 processor minutes and 22.6 minutes of
wall time (1358.8 s wall, 10293.7 s user and 58.4 s system), 7 % more on the same benches.

CI 6b06c0f is a third clean-clone run (`CI=true`, empty HOME), on a commit that changes only
documents and comments since c3ae749. It gave every figure the same, with the three
configurations SIGNOFF PASS, but took 235.9 processor minutes and 30.8 minutes of wall time
(1848.65 s wall, 14079.95 s user and 72.13 s system), over both budgets. Each command bench took
about 1.39 times its processor time of CI c3ae749, far beyond the 10 % that whole-run figures
vary on one commit (192.6 to 211.8 minutes for the same benches before the core was drawn). One
pattern deck of that run (tt, first part) took 348.7 s of processor time when run again alone on
the idle machine, against 329.6 s inside CI, so the rise is the speed of the machine that ran it
and not the load of the run. On a machine of that speed the budget is not held. A 2-core machine
of that speed would need about 118 minutes for the processor time alone, close to the 2 hours at
which CI stops, an estimate from these figures that was not run. No gate was eased, and no deck
was cut for this run.

The benches got cheaper without any deck being cut: every row has fewer devices and nodes (the
`lat` inverter, the en3 detector's NOR input and the latch's clocked pull-down and keeper clock
are gone: 208 devices a row after the finger merge, 211 before), the core decks skip the plain Newton steps of
their operating point (`noopiter`, which gave byte-identical records of a pattern deck at tt),
and the row decks start every cell at 0. How much each of these took was not measured apart.
CI 6b06c0f, on the benches of CI c3ae749, took more than CI e521acd, so much of the drop from
224.1 to 160.9 minutes may be the speed of the machine rather than the benches.

Cheaper decks were tried and not kept, because each moved a figure that the bench reads: the
delay deck without its opening write (12 ps less delay, see doc/failures.rst), the delay deck at
a 25 ps maximum step (half the time, 5.5 ps more delay), ml_hold at a 500 ps maximum step (11 %
less time, the race 6 mV higher), and a charge tolerance ten times the default (a quarter fewer
iterations in a pattern deck, the race 6 mV higher in ml_hold). A longer maximum step in the
pattern decks saved 2 % of their time. Each was one ngspice run of a deck of CI ae08cb8 or of
an earlier `signoff sim`, outside signoff, not kept.

The long command benches come first in signoff/hawcam.toml, so that they start early and the
many short row runs fill the cores at the end. Each command bench runs its decks side by side,
each on one thread in its own folder. The core decks simulate the extracted rows with each
device's fingers merged, 208 devices a row against 345 in Magic's netlist, which makes them about
a quarter faster and also lowers their delay (see The drawn core).

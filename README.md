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

The word row (hawcam_row) is drawn in Magic, DRC clean and LVS matched, and its extracted
netlist stands for every row in the row and array benches. The drivers and the core around the
rows are transistor schematics with estimated feed wires. The test sequencer and the
real-number model are not built yet, and signoff/pending lists them.

```
 key[15:0] ──►┌────────────┐ sl/slb[15:0] ┌───────────────────────────────────────┐
 t_key ──────►│ sl_driver  ├─────────────►│ 16 x hawcam_row (drawn, extracted)    │
              └────────────┘              │ 4 cam_xnor │ 10 cam_xor │ 2 cam_xnor  │
 we,wr_addr ─►┌────────────┐ wl[15:0]     │  seg_ctrl (m1, nl, replica, en3)      │
 t_we,t_addr─►│ wl_driver  ├─────────────►│  ml_sense (keeper, sense, flag latch) ├──► match[15:0]
              └────────────┘              │                                       │
 wr_data ────►┌────────────┐ bl/blb[15:0] │                                       │
 t_data ─────►│ wr_driver  ├─────────────►│                                       │
              └────────────┘              └───────────────────────────────────────┘
 pre ────────►┌────────────┐ lat, evl, pch_n to every row, we_sel to the drivers
 test_sel ───►│ pre_driver │
              └────────────┘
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
| vdd, vss | supply | 1.08 to 1.32 V |

## Cycle

Inputs change 1 ns after `pre` rises and never while `pre` is low. The falling edge of `pre`
turns the precharge off through `pch_n` and then starts evaluation through `evl`. Evaluation lasts
5 ns. At the rising edge of `pre` the pre-driver closes the flag latch (`lat`) first, then forces
`en3` low through `evl`, and only then precharges through `pch_n`, so a flag is never latched from
a match line that is being precharged. In a write cycle both search lines of every bit are low,
the bit-line precharge is released and the addressed word line is high for the evaluate phase.
The write enable for all three drivers is the selected one (`we_sel`, which is `we` or `t_we` by
`test_sel`).

## The drawn word row

The row is 141.8 um long and 7.2 um high (1021 um2). Its tiles are placed edge to edge, left to
right, and share the Metal1 rails (vss at the bottom, vdd at the top over the n-well ties), the
n-well from 3.9 um up, and a band at 1.45 to 1.75 um where the chain pads of the NAND segments
meet across tile edges. The tiles use Metal2 and below. The row draws Metal3 tracks along its
length and joins each tile to them through Metal2 landing pads.

| tile | width (um) | contents |
|---|---|---|
| cam_xnor | 5.0 | 6T store, two transmission gates, chain device (bits 0 to 3, 14, 15) |
| cam_xor | 7.6 | 6T store, two 2-stacks of 0.5 um fingers in one diffusion strip (bits 4 to 13) |
| seg_ctrl | 6.2 | precharge of m1, nl, vg and rep, segment footers, en2 inverter and keeper |
| replica | 10.5 | replica stack and its dummies, between bits 8 and 9 |
| ml_sense | 19.1 | segment 3 stack, keeper, sense, flag latch, output buffer, en3 detector |

| Metal3 track (um) | net |
|---|---|
| 1.0 | vg across segment 2, and t1 from bit 14 to the sense tile |
| 1.6 | m1 from bit 0 to the controller, and t0 from bit 14 to the sense tile |
| 2.2 | nl from the controller to the sense tile |
| 3.4 | wl over the 16 bits |
| 5.8 | rep, over the same span as nl, reached from its pads at 2.8 by Metal4 stubs |

The replica stack is three devices of the cam_xor stack's size (1 um in two 0.5 um fingers),
drawn in the same orientation and diffusion arrangement as a cam_xor stack, and its dummies use
the same fingers. rep runs on Metal3 over exactly the span of nl on a track of its own, because
side by side the two coupled 16 fF. The two inverters of every store are mirror images. The
control ports evl and pch_n are Metal2 trunks in the controller tile and Metal4 trunks that the
row draws over the sense tile, which the core joins once below the array. Every port is labelled on metal in the top
cell, and nl, rep, en3 and ml carry labels for the benches' probes.

Magic draws the tiles and the row from one script each under layout/, run in batch by `make
layout`. The kit's KLayout deck (through `signoff run signoff/hawcam_row.toml`) finds no DRC
error, and netgen matches the layout against the row netlist, which has no wire loads of its
own. The extracted row holds 254.3 fF of wiring capacitance (signoff's `hawcam_row.wiring_fF`,
from the CI run named below). doc/hawcam_row.png shows the whole row and
doc/hawcam_row_detail.png bits 3 to 5 with the controller, both made by `make plots` from the
built GDS.

## Results

Every figure below comes from the clean-clone CI run of `make check` at commit 719bae5 (the run
at cef612d gave the same figures), with
`signoff run signoff/hawcam.toml` (verdict SIGNOFF OPEN) and `signoff run
signoff/hawcam_row.toml` (verdict SIGNOFF PASS). The rows that the specification sets on the
extracted row simulate the drawn row, extracted by Magic with capacitance only and with each
device's fingers merged into one. The array rows simulate 16 such rows with the schematic
drivers. The worst value over the corners, temperatures and mismatch samples of each row is
given.

| row | limit | figure | worst at | view |
|---|---|---|---|---|
| wrong flags over the eight segment cases (row, 5 corners) | at most 0 | 0 | every corner | extracted row |
| same, the row's own configuration (tt, ss, ff) | at most 0 | 0 | every corner | extracted row |
| delay from evaluate edge to match flag at 1.08 V | at most 1.5 ns | 1.434 ns | ss, -20 C (1.293 ns at 85 C) | extracted row with schematic drivers |
| same delay, stretch | at most 0.8 ns | 1.434 ns, missed | ss, -20 C | extracted row with schematic drivers |
| lowest final match line, one mismatched bit, 5 ns evaluate (5 corners, 20 samples, 85 C, 1.08 V) | at least 0.9 V | 1.015 V | fs, sample 11 | extracted row |
| same row at ss and -20 C (`ml_hold_cold`, from `make crossings` at cef612d) | at least 0.9 V | 1.035 V | sample 1 | extracted row |
| wrong flags of the checkerboard and its inverse, tt | at most 0 | 0 | tt | 16 extracted rows, schematic drivers |
| same, every corner | at most 0 | 0 | every corner | 16 extracted rows, schematic drivers |
| hold noise margin at 1.08 V (5 corners, 20 samples) | at least 180 mV | 387 mV | ff, sample 12 | schematic cell |
| search energy, 64 random keys against random data | at most 3 pJ | 2.61 pJ | tt | 16 extracted rows, schematic drivers |
| same, stretch | at most 1.5 pJ | 2.61 pJ, missed | tt | 16 extracted rows, schematic drivers |
| total power with leakage at 50 M searches/s | at most 300 uW | 130.5 uW | tt | 16 extracted rows, schematic drivers |
| drawn row DRC errors and LVS | 0 and a match | 0 and a match | | drawn row |
| model search delay against the transistors | at most 15 % | not built | | |
| test-mode bench, reset test, flow violations and slack | 0 and 0 ns | not built | | |

The stretch rows gate nothing. The rows that are not built stand in signoff/pending with their
reasons, together with the parts of the design that are not built yet.

`ml_hold` also prints the highest level of nl at the moment en3 crosses half supply in every
case 6 search, where nl must already have turned the match-line stack's nl device off. Over the
20 samples of the same run it is 0.280 V at tt, 0.253 V at ss, 0.318 V at ff, 0.309 V at sf and
0.249 V at fs, against constant-current thresholds of that device (100 nA times W/L at 50 mV
drain voltage, from a DC sweep of the device alone at 85 C, run once in ngspice outside the
benches and not kept) of 0.41, 0.48, 0.35, 0.44 and 0.38 V. The margin is smallest at ff, and at ff's own 1.32 V it is gone (see Crossings).

The search bench starts its eight decks with the 16 words already in the cells and does not
count the first search of each deck, which starts from rest. The writes are shown by `pattern`,
which writes the checkerboard and its inverse into the extracted array at every corner.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings of the
specification's supply and temperature ranges that the locked corners do not take. The core has
no resistor or capacitor of its own, only estimated wire loads, so there is no crossing of
passives against transistors. The figures below come from one run of `make crossings` at commit
cef612d, on the extracted row as above.

| crossing | process, supply, temperature | hold noise margin (20 samples) | word_cases wrong flags | lowest ml (20 samples) | highest nl when en3 rises | delay | pattern wrong flags |
|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.08 V, -20 C | 459 mV | 0 | 1.035 V | 0.219 V | 1.434 ns | |
| fast and hot at low supply | ff, 1.08 V, 85 C | 387 mV | 0 | 1.016 V | 0.318 V | 0.792 ns | 0 |
| sf at the high and hot ends | sf, 1.32 V, 85 C | 489 mV | 0 | 1.244 V | 0.410 V | 0.642 ns | |
| fs at the low and cold ends | fs, 1.08 V, -20 C | 425 mV | 0 | 1.026 V | 0.220 V | 1.042 ns | |
| fast and hot at high supply | ff, 1.32 V, 85 C | | | 1.240 V | 0.415 V | | |
| sf at the high and cold ends | sf, 1.32 V, -20 C | | | | | | 0 |

Every row held at every crossing. The slow and cold `ml_hold` first stopped in one of its 20
samples with a time step too small at the `pre` pin. The row benches now shunt every node with
1 Tohm, all 20 samples run, and the case stands as the row `ml_hold_cold` of
signoff/hawcam.toml. The replica race is closest at ff and 1.32 V, where nl is still at up to
0.415 V when en3 rises, above the 0.35 V threshold of the nl device at 85 C, and the match line
still holds 1.240 V there (see Design review, R13). The run took 30.1 minutes of wall time and
71.5 processor minutes on 8 cores.

## Tools

The project needs the SG13G2 PDK (under `PDK_ROOT`), xschem, ngspice, Magic, Tcl 8.6 and the
`signoff` command, which is the project's sign-off and runs the kit's KLayout DRC deck and
netgen for LVS itself. `signoff run signoff/hawcam.toml` judges every row of the specification
and `signoff run signoff/hawcam_row.toml` the drawn row alone. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failed item stands
in signoff/pending, which CI prints. The layout pictures need KLayout's Python module (the
interpreter in `PYTHON_EXE`), because KLayout takes no Tcl. No package named by the
specification had to be replaced.

## Use

```
make demo       # the whole core at tt writing and searching the checkerboard (about 8 minutes)
make layout     # the drawn row's GDS in build/layout
make plots      # the layout pictures in doc/ from that GDS
make crossings  # each block's shortest bench at the crossings, outside CI
make check      # netlists, layout and benches, signoff run on each configuration, the pending list, the tests
```

`make test` runs the tcltest tests of the measurement scripts and of the finger merge alone, and
`signoff sim signoff/hawcam.toml BENCH --corner tt` one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, one block a file |
| layout/ | Magic scripts of the row's tiles and of the row |
| gen/ | Tcl generators of the row, array, drivers, core and bench decks, one a bench |
| meas/ | measurement scripts (flags, delay, lowest match line, noise margin, energy) |
| signoff/ | the two configurations, the specification's limits, the drawn row's own limits and the pending list |
| tests/ | tcltest tests, their cases, and the planted faults |
| doc/ | the design review table, the design failures and the layout pictures |

## Planted faults

| fault | configuration | patch | caught by |
|---|---|---|---|
| the two segment 3 cells take their search lines crossed, in the netlist and the layout's labels alike | hawcam | tests/faults/crossed_search_lines.patch | word_cases |
| the Via1 that takes t1 off the chain pad between bits 14 and 15 is left out | hawcam_row | tests/faults/dropped_t1_via.patch | LVS |

Both were caught in the CI run above.

## Simulation cost

| run | wall time | processor time |
|---|---|---|
| `.ci/run` on 8 cores (whole `make check`) at cef612d | 19.4 min | 123.4 min |
| the same at 719bae5, with the 20 runs of `ml_hold_cold` | 26.3 min | 175.8 min |
| one pattern deck (36 array cycles of 8 ns) in the CI run at cef612d | 756 to 842 s | |
| the same in the CI run at 719bae5 | 1015 to 1094 s | |
| one pattern deck of one phase (18 cycles), two at tt beside the eight search decks | 443 to 458 s | |
| one search deck (9 searches at 20 ns) in the CI run at cef612d | 385 to 393 s | |
| one ml_hold run (row, 2 writes and 32 searches) in the CI run at cef612d | 19 s | |

The CI times are those of `make check` in the two runs named (1162.8 s wall and 7401.8 s user at
cef612d, 1576.0 s and 10548.5 s at 719bae5). In the second run the five pattern decks passed the
15 minutes allowed for one run, so the pattern bench now runs its two phases as two decks side by
side, each on one thread in its own folder, as the search bench runs its eight. The one-phase
figure is from `signoff sim signoff/hawcam.toml pattern search --corner tt` on the split decks.
The extracted row has 348 devices, one a finger, against 215 in the schematic, and the pattern
deck at tt took 17.5 processor minutes on that netlist against 6.8 on the schematic core (one
`signoff sim` run before commit 653e16f, not kept). Merged back to 211 devices a row, the core
decks run about a quarter faster. A 2-core machine needs about 1.5 hours for the whole check.

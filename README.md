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

The core (hawcam_core) is built as a transistor schematic with estimated wire loads.
The test sequencer, the real-number model and the drawn word row are not built yet, and
signoff/pending lists them.

```
 key[15:0] ──►┌────────────┐ sl/slb[15:0] ┌───────────────────────────────────────┐
 t_key ──────►│ sl_driver  ├─────────────►│ 16 x hawcam_row                       │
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

## Results

Every figure below comes from the clean-clone CI run of `make check` at commit 7bfbefe
(`signoff run signoff/hawcam.toml`, verdict SIGNOFF OPEN). All are from schematics with junction
areas and estimated wire loads (`cparasitic`). None is from an extracted layout yet, so the rows
that the specification sets on the extracted row hold the schematic row for now. The worst value
over the corners, temperatures and mismatch samples of each row is given.

| row | limit | figure | worst at | view |
|---|---|---|---|---|
| wrong flags over the eight segment cases (row, 5 corners) | at most 0 | 0 | every corner | schematic row |
| delay from evaluate edge to match flag at 1.08 V | at most 1.5 ns | 1.320 ns | ss, -20 C (1.282 ns at 85 C) | schematic row with its drivers |
| same delay, stretch | at most 0.8 ns | 1.320 ns, missed | ss, -20 C | schematic row with its drivers |
| lowest final match line, one mismatched bit, 5 ns evaluate (5 corners, 20 samples, 85 C, 1.08 V) | at least 0.9 V | 1.020 V | fs, sample 19 | schematic row |
| wrong flags of the checkerboard and its inverse, tt | at most 0 | 0 | tt | schematic core |
| same, every corner | at most 0 | 0 | every corner | schematic core |
| hold noise margin at 1.08 V (5 corners, 20 samples) | at least 180 mV | 387 mV | ff, sample 12 | schematic cell |
| search energy, 64 random keys against random data | at most 3 pJ | 2.22 pJ | tt | schematic core |
| same, stretch | at most 1.5 pJ | 2.22 pJ, missed | tt | schematic core |
| total power with leakage at 50 M searches/s | at most 300 uW | 111 uW | tt | schematic core |
| model search delay against the transistors | at most 15 % | not built | | |
| test-mode bench, reset test, flow violations and slack | 0 and 0 ns | not built | | |

The stretch rows gate nothing. The rows that are not built stand in signoff/pending with their
reasons, together with the parts of the design that are not built yet.

## Tools

The project needs the SG13G2 PDK (under `PDK_ROOT`), xschem, ngspice, Tcl 8.6 and the
`signoff` command, which is the project's sign-off. `signoff run signoff/hawcam.toml` judges
every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that every failed item stands in signoff/pending, which CI prints.
No package named by the specification had to be replaced.

## Use

```
make demo     # the whole core at tt writing and searching the checkerboard, with its flag vectors
make check    # netlists and benches, signoff run on each configuration, the pending list, the tests
```

`make test` runs the tcltest tests of the measurement scripts alone, and `signoff sim
signoff/hawcam.toml BENCH --corner tt` one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, one block a file |
| gen/ | Tcl generators of the row, array, drivers, core and bench decks |
| meas/ | measurement scripts (flags, delay, lowest match line, noise margin, energy) |
| signoff/ | the configuration, the specification's limits and the pending list |
| tests/ | tcltest tests of the measurement scripts and their cases |
| doc/ | the design review table and the design failures |

## Simulation cost

| run | wall time | processor time |
|---|---|---|
| `.ci/run` on 8 cores (whole `make check`) | 13.0 min | 100.5 min |
| one pattern deck, 36 array cycles of 8 ns, tt, alone | 407 s | 407 s |
| one pattern deck in the CI run, tt, with 8 other runs beside it | 510 s | |
| one search deck (16 writes and 16 searches at 20 ns) in the CI run | 468 to 479 s | |
| one ml_hold run (row, 2 writes and 32 searches) in the CI run | 19 s | |

One array cycle of 8 ns thus takes 11.3 s at tt on one core (14 s under the load of CI). The CI
times are those of the run above. The lone pattern figure is from `signoff sim
signoff/hawcam.toml pattern --corner tt` at commit 7366654, whose deck differs only in the
initial state of the cells. The search bench runs its 64 keys as four decks of 16, side by side,
each on one thread in its own folder, because one deck of 64 keys would take about 20 minutes
at the same cycle time, past the 15 minutes allowed for one run. With 100.5 processor minutes, a
2-core machine needs about 50 minutes for the whole check.

# Peatag

Peatag is a 16-word by 16-bit binary CAM hard macro on IHP SG13G2, built as
the fully associative tag array of a TLB. Each word compares its stored tag
with the search key in one 100 MHz cycle and raises its MATCH bit on a hit.
The match line is a master-slave match line with charge refill minimization:
a master match line (MML) per word shares its charge only into the slave
match lines (SML) of mismatched four-bit segments, and the SMLs pull down the
final match line (FML). The MML therefore refills from its balance voltage and
never from ground, which keeps search energy low (Low Power and High
Performance Master Slave Match Line Content Addressable Memory, Section 3.2).
Every device is sg13_lv at 1.2 V, and every figure is untrimmed.

```
                 DIN[15:0] ADDR[3:0] WE SE RST_N        CLK
                     |                                   |
        +------------v-------------+          +----------v----------+
        | peatag_io                |  LATCH   | peatag_timing       |
        | input latches, SEARCH,   |<---------| PRE PREB EVAL WEN   |
        | WRITE, 4-16 decoder,     |  WLEN    | WLEN CAPTURE LATCH  |
        | WL drivers, MATCH latches|<---------|                     |
        +--+----------+---------^--+ CAPTURE  +--+-----+------------+
           | WL[15:0] | D[15:0] |  MISS[15:0]    |PRE  |EVAL, WEN
           |          v         |                |PREB v
           |   16 x sl_drv (SL, SLB)  16 x bl_drv (BL, BLB)
           |          |                          |
           v          v                          v
        +---------------------------------------------------------+
        | 16 x peatag_word                                        |
        |  16 x cam_cell  MML --M--> SML0..3 --> fml --> MISS     |
        |  mml_pre (precharge, keeper, MIM capacitor)             |
        |  4 x sml_reset                                          |
        +---------------------------------------------------------+
                 MATCH[15:0] <- MATCH latches <- SEARCH and not MISS
```

## Results

RESULTS_TABLE

Figures below are from the schematic with estimated wire loads (no block is
drawn yet), taken from the runs named under the table. A row marked open
stands in `signoff/pending` with its reason.

## Use

The project needs the `signoff` command installed on this machine, together
with ngspice, xschem and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make typical` | the main job: netlists the leaf cells and runs the whole macro at the typical corner, printing its figures |
| `make test` | the tests: unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, with its wall time and the open list |

`.ci/run` installs what the tests need and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: cam_cell, sml_reset, mml_pre, fml, sl_drv, bl_drv |
| `spice/` | hand-written levels above the leaves: peatag_word, peatag_timing, peatag_io, peatag |
| `benches/` | ngspice decks: word (critical word with real drivers and loads) and array (whole macro), and the array pattern generator with its output |
| `measure/` | post-processing of the bench waveforms into figures |
| `signoff/` | the sign-off configuration, the specification's limits and the open list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |

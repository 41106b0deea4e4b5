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
                 MATCH[15:0] <- MATCH latches <- MISS, SEARCH
```

## Results

Every figure is from the schematic with estimated wire loads (no block is
drawn yet). They come from a run of `.ci/run` on a clean clone of commit
1f7f8ec (22 December 2026), which has the same circuits and testbenches as
this one, read from its run folders. That run ended `SIGNOFF OPEN`. A row
marked open stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| match delay (ns) | at most 2.5 | 1.14 | 2.23 | 0.78 | 1.66 | 0.97 | met on the schematic, extraction open |
| refill swing, all four SMLs missed (VDD) | at most 0.65 | 0.471 | 0.445 | 0.486 | 0.445 | 0.487 | met on the schematic, extraction open |
| matched FML at the end of the window (VDD) | at least 0.7 at ff_hot | 1.007 | 1.007 | 1.004 | 1.009 | 1.006 | met on the schematic, extraction open |
| word search errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| array errors, 16 x 16 write and search at 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| stray word-line pulses, inputs only inside the setup and hold window | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply power, all-miss, key alternating (uW) | at most 400 at tt | 430.7 | 332.8 | 560.4 | 339.2 | 533.9 | not met at tt, open |
| mismatch run of the word, errors and matched FML | 0 errors, FML at least 0.6 VDD | | 50 samples: 0 errors, lowest matched FML 1.006 VDD | 50 samples: 0 errors, lowest matched FML 1.002 VDD | | | met |
| stretch: word errors at 0.95 V | 0 | | 0 | | | | stretch, met |
| stretch: match delay (ns) | at most 2.0 at ss_cold |  | 2.23 |  |  |  | stretch, not met |
| model agreement, self-test logic and flow | | | | | | | not built, open |

The power row binds at tt only, and the other corners are printed for reference.
At tt the all-miss power splits into 94.6 uW for the words, 107.4 uW for the
search-line drivers, 2.7 uW for the bitline drivers, 111.5 uW for the timing
block and 114.4 uW for the latches, decoder and MATCH logic (430.7 uW in all).
The kit latches and the control lines cost about twice their share of the
plan's budget. The smallest gaps over the five corners are 0.59 ns from EVAL
falling to the input latches opening, 0.53 ns from a word line falling to the
latches opening, and 0.43 ns from the far search line falling below 0.2 V to
PRE rising, all at ff_hot. In the 50-sample mismatch runs the match delay
spans 2.18 to 2.36 ns at ss_cold and 0.77 to 0.81 ns at ff_hot.

The whole `.ci/run` took 20 minutes of wall time on 8 cores (1,205 s for the
sign-off, 151 core-minutes in all). Each array corner took 19 minutes on one
core, so a 2-core machine would need about 80 minutes.

![MML, SML and FML of the word testbench at tt](doc/word_waveforms.png)

![Control lines, word lines and MATCH of the array testbench at tt](doc/array_match.png)

## Use

The project needs the `signoff` command installed on this machine, together
with ngspice, xschem and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, and is not a sign-off.

| command | what it does |
|---|---|
| `make typical` | the main job: installs the Python packages, netlists the leaf cells and runs the whole macro at the typical corner, printing its figures |
| `make test` | the tests: unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, with its wall time and the open list |

`.ci/run` installs the system packages and calls `make test`. A single
corner of one testbench runs with `make word CORNER=ss_cold` (or `make typical
CORNER=ff_hot` for the whole macro). `make plots` runs both testbenches at tt
and draws the two plots below from them with `scripts/plot_word.py` and
`scripts/plot_array.py`, which generate `doc/word_waveforms.png` and
`doc/array_match.png`.

`make power` runs the power testbench, eight all-miss searches of the whole
macro at tt with the key alternating between complements, outside the
sign-off. It takes about 3.5 minutes and prints the power of each block group
and the total over the last five cycles. On the circuits of commit 5653a8c,
which are those of the results above, it read 430.4 uW where the array
testbench reads 430.7 uW, with every group within 0.4 uW.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: cam_cell, sml_reset, mml_pre, fml, sl_drv, bl_drv, data_latch, capture_latch |
| `spice/` | hand-written levels above the leaves: peatag_word, peatag_timing, peatag_io, peatag |
| `benches/` | ngspice testbenches: word (the critical word with real drivers and loads), array (the whole macro) and power (the whole macro, all-miss searches only), and the array pattern generator with its output |
| `measure/` | post-processing of the testbench waveforms into figures |
| `signoff/` | the sign-off configuration, the specification's limits and the open list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |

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

The match-line rows, function and mismatch are judged on the drawn word row:
every word and array run simulates the row as Magic extracts it
(capacitance only), and the rest of the macro as its schematic with estimated
wire loads. The figures below are read from the run folders of a run of
`.ci/run` on a clean clone of commit 79332bf, whose circuits, benches and
measurement code are those of this commit (word and array at the five
corners, the word's 50-sample mismatch at ss_cold and ff_hot, the row at its
three). Hand runs of `signoff sim` on commit 036f55b gave the same figures. A
row marked open stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| match delay (ns) | at most 2.5 | 1.10 | 2.20 | 0.75 | 1.64 | 0.91 | extracted row | met |
| refill swing, all four SMLs missed, word (VDD) | at most 0.65 | 0.516 | 0.477 | 0.540 | 0.495 | 0.532 | extracted row | met |
| refill swing, row alone (VDD) | at most 0.65 | 0.516 | 0.479 | 0.538 | | | extracted row | met |
| matched FML at the end of the window (VDD) | at least 0.7 at ff_hot | 0.997 | 0.997 | 0.996 | 0.997 | 0.997 | extracted row | met |
| array errors, 16 x 16 write and search at 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 | extracted row | met |
| stray word-line pulses, inputs only inside the setup and hold window | 0 | 0 | 0 | 0 | 0 | 0 | extracted row | met |
| PRE to EVAL gap (ns, project row) | at least 0.1 | 0.158 | 0.279 | 0.108 | 0.192 | 0.138 | extracted row | met |
| PRE to EVAL interlock (ns, project row) | at most 0.40 at ss_cold | 0.245 | 0.381 | 0.171 | 0.296 | 0.214 | extracted row | met |
| supply power, all-miss, key alternating (uW) | at most 400 at tt | 459.8 | 358.9 | 583.0 | 365.8 | 566.0 | extracted row | not met at tt, open |
| mismatch run of the word, errors and matched FML | 0 errors, FML at least 0.6 VDD | | 50 samples: 0 errors | 50 samples: 0 errors, lowest matched FML 0.995 VDD | | | extracted row | met |
| stretch: word errors at 0.95 V | 0 | | 0 | | | | extracted row | stretch, met |
| stretch: match delay (ns) | at most 2.0 at ss_cold | | 2.20 | | | | extracted row | stretch, not met |
| model agreement, self-test logic and flow | | | | | | | | not built, open |

The drawn row passes DRC with zero errors and matches its schematic in LVS.
It is 113.15 x 3.0 um: sixteen cells of 5.5 x 3.0 um in four segments, a
2.45 um gap after each segment for its SML reset and FML pull-down, and a
15.35 um row end. The power row binds at tt only, and the other corners are
printed for reference. On the schematic with the plan's wire estimates the
macro drew 317.5 uW at tt, and the drawn row's wiring adds about 140 uW (the
Power record in doc/power.rst gives the split and what would close the row).
The crossings of the supply, temperature and passive ranges and the
three-row tile are recorded in doc/runs.rst.

That run, with an empty HOME, ended `SIGNOFF OPEN` for the macro and
`SIGNOFF PASS` for the word row, with both planted faults caught. It took
23.4 minutes of wall time on this 8-core machine: 1,374 s and 163.7
core-minutes for signoff/peatag.toml, 24 s and 1.3 core-minutes for
signoff/peatag_word.toml. Each array corner took 20 to 22 minutes on one
core against its 45-minute limit, and each word run about 30 s.

![The drawn word row](doc/peatag_word_layout.png)

![MML, SML and FML of the word testbench at tt](doc/word_waveforms.png)

![Control lines, word lines and MATCH of the array testbench at tt](doc/array_match.png)

## Use

The project needs the `signoff` command installed on this machine, together
with ngspice, xschem, Magic and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, and is not a sign-off.

| command | what it does |
|---|---|
| `make typical` | the main job: installs the Python packages, netlists the leaf cells, draws the word row and runs the whole macro at the typical corner, printing its figures |
| `make test` | the tests: unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, with its wall time and core-minutes, and the open list |

`.ci/run` installs the system packages and calls `make test`. A single
corner of one testbench runs with `make word CORNER=ss_cold` (or `make typical
CORNER=ff_hot` for the whole macro). `make plots` runs both testbenches at tt
and draws the two plots below from them with `scripts/plot_word.py` and
`scripts/plot_array.py`, which generate `doc/word_waveforms.png` and
`doc/array_match.png`.

`make power` runs the short power testbench, eight all-miss searches of the
whole macro at tt with the key alternating between complements, outside the
sign-off. It takes about 4 minutes and prints the power of each block group
and the total over the last five cycles. On the circuits of commit 036f55b it
read 459.5 uW where the array testbench reads 459.8 uW. `make crossings`,
`make tile` and `make keeper` make the runs recorded in doc/runs.rst, and
`make layout` draws the word row in Magic under build/layout.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: cam_cell, sml_reset, mml_pre, fml, sl_drv, bl_drv, data_latch, capture_latch |
| `layout/` | the Magic script that draws the word row, its twin row end and the three-row tile |
| `spice/` | hand-written levels above the leaves: peatag_word, peatag_timing, peatag_io, peatag |
| `benches/` | ngspice testbenches: word (the critical word with real drivers and loads), array (the whole macro), row (the drawn row alone), power (the whole macro, all-miss searches only) and tile (three drawn rows), and the array pattern generator with its output |
| `measure/` | post-processing of the testbench waveforms into figures |
| `signoff/` | the sign-off configurations (the macro, and the drawn word row), the specification's limits and the open list |
| `extra/`, `tile/` | configurations for the runs kept out of CI |
| `doc/` | datasheet, design review, design notes, power record, runs outside CI and plots |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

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
wire loads. The timed model takes its delays and energy from block
simulations at the same corner and is compared with the extracted word. The
figures below are read from the run folders of a run of `.ci/run` on a clean
clone of commit 57e65e2 with an empty HOME, whose circuits, benches, model,
logic and measurement code are those of this commit. A row marked open stands
in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| match delay (ns) | at most 2.5 | 1.098 | 2.204 | 0.749 | 1.635 | 0.911 | extracted row | met |
| refill swing, all four SMLs missed, word (VDD) | at most 0.65 | 0.516 | 0.477 | 0.540 | 0.495 | 0.532 | extracted row | met |
| refill swing, row alone (VDD) | at most 0.65 | 0.516 | 0.479 | 0.538 | | | extracted row | met |
| matched FML at the end of the window (VDD) | at least 0.7 at ff_hot | | | 0.996 | | | extracted row | met |
| array errors, 16 x 16 write and search at 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 | extracted row | met |
| mismatch run of the word, 50 samples | 0 errors, FML at least 0.6 VDD | | 0 errors, lowest FML 0.995 VDD | 0 errors, lowest FML 0.995 VDD | | | extracted row | met |
| supply power, all-miss, key alternating (uW) | at most 400 at tt | 459.8 | | | | | extracted row | not met, open |
| model match delay against transistors (%) | at most 15 | 0.92 | 0.47 | 0.52 | 0.59 | 1.34 | model against extracted row | met |
| self-test testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | model and controller RTL | met |
| self-test controller worst slack (ns), violations | at least 0, 0 | 0.155, 0 | | | | | routed layout, stock flow | met |
| stray word-line pulses, inputs only inside the setup and hold window (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted row | met |
| PRE to EVAL gap (ns, project row) | at least 0.1 | 0.158 | 0.279 | 0.108 | 0.192 | 0.138 | extracted row | met |
| PRE to EVAL interlock (ns, project row) | at most 0.40 at ss_cold | | 0.381 | | | | extracted row | met |
| model match delay (ns, project row) | at most 2.5 | 1.108 | 2.214 | 0.753 | 1.645 | 0.923 | model | met |
| stretch: word errors at 0.95 V | 0 | | 0 | | | | extracted row | stretch, met |
| stretch: match delay (ns) | at most 2.0 at ss_cold | | 2.204 | | | | extracted row | stretch, not met |

The model gives 4.25 pJ a search with every word missing and 1.58 pJ a
write at tt. The drawn row passes DRC with zero errors and matches its
schematic in LVS. It is 113.15 x 3.0 um in the array: sixteen cells of
5.5 x 3.0 um in four segments, a 2.45 um gap after each segment for its SML
reset and FML pull-down, and a 15.35 um row end. The self-test controller
routes in a core of 178.08 x 173.88 um with 1,024 cells and catches all 608
faults injected into the model. The power row binds at tt only. On the
schematic with the plan's wire estimates the macro drew 317.5 uW at tt, and
the drawn row's wiring adds about 140 uW (the Power record gives the split
and what would close the row). The datasheet has the curves, the timing and
the energy at every corner, and the crossings of the supply, temperature and
passive ranges and the three-row tile are recorded in Runs outside CI.

That run ended `SIGNOFF OPEN` for the macro (only the power row open) and
`SIGNOFF PASS` for the word row, with all four planted faults caught. It
took 28.4 minutes of wall time on this 8-core machine: 1,669 s and 213.2
core-minutes for signoff/peatag.toml, 23 s and 1.2 core-minutes for
signoff/peatag_word.toml. Each array corner took 24.0 to 25.4 minutes on one
core against its 45-minute limit, each model run about 60 s (its three
decks side by side), the self-test testbenches 18 s and the flow about 3
minutes on 2 cores. Earlier clean-clone runs took 28.0 minutes (45631a6),
29.2 minutes (38d06c4) and 30.9 minutes (3130560, whose model testbench ran
its three decks one after another). Only the model's figures moved
between those runs: its delays by up to 0.6% and its write energy by about
5% (Design notes, Write energy of the model not repeatable).
`signoff run --release`, run in the project's own folder on the circuits of
45631a6 right after its clean-clone run, ends `SIGNOFF PASS` for the word row and
`SIGNOFF FAIL` for the macro, whose only failed item is the power row
(459.8 uW at tt, open without an out-of-reach record); the lock check and all
three of the macro's planted faults pass in it.

![The drawn word row](doc/peatag_word_layout.png)

![MML, SML and FML of the word testbench at tt](doc/word_waveforms.png)

![Match delay at each corner and against supply at ss_cold](doc/datasheet_delay.png)

## Use

The project needs the `signoff` command installed on this machine, together
with ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME`, and the IHP SG13G2 PDK under
`PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, and is not a sign-off.

| command | what it does |
|---|---|
| `make typical` | the main job: installs the Python packages, netlists the leaf cells, draws the word row and runs the whole macro at the typical corner, printing its figures |
| `make test` | the tests: unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, with its wall time and core-minutes, and the open list |

`.ci/run` installs the system packages and calls `make test`. A single
corner of one testbench runs with `make word CORNER=ss_cold` (or `make typical
CORNER=ff_hot` for the whole macro). `make plots` runs both testbenches at tt
and draws `doc/word_waveforms.png` and `doc/array_match.png` from them with
`scripts/plot_word.py` and `scripts/plot_array.py`.

`make model` runs the model testbench at one corner (block simulations, the
fitted model in Icarus and the word on transistors), `make bist` the
self-test controller's testbench, reset test and injection run, and `make
flow` the stock flow on the controller into build/flow. `make datasheet`
draws the datasheet's curves from the folders of the last `make signoff`.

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
| `benches/` | ngspice testbenches: word (the critical word with real drivers and loads), array (the whole macro), row (the drawn row alone), power (the whole macro, all-miss searches only), tile (three drawn rows) and the model's two block decks, and the array pattern generator with its output |
| `measure/` | post-processing of the testbench waveforms into figures, the model testbench and the controller's testbench runner |
| `model/` | the timed SystemVerilog model of the macro and its Icarus testbench of the word searches |
| `rtl/`, `tb/` | the march self-test controller and its testbenches |
| `flow/` | the script, configuration and constraints that take the controller through the stock flow |
| `signoff/` | the sign-off configurations (the macro, and the drawn word row), the specification's limits and the open list |
| `extra/`, `tile/` | configurations for the runs kept out of CI |
| `doc/` | datasheet, self-test controller and its layout, design review, design notes, power record, runs outside CI and plots |
| `tests/` | unit tests of the measurement, fitting and report-reading code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

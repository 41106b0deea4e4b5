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
wire loads. The word testbench loads the critical word as the array's worst
column does: fifteen load words generated from the extraction, each
mismatching on the same rising search line, the array's PRE, PREB and EVAL
loads, and a capture latch that judges every search. The timed model takes
its delays and energy from block simulations at the same corner and is
compared with the extracted word. The figures below are read from the run
folders of a run of `.ci/run` on a clean clone of commit bf9c927 with an
empty HOME. A row marked open stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| match delay, word testbench, worst column (ns) | at most 2.5 | 1.102 | 2.209 | 0.746 | 1.632 | 0.916 | extracted row | met |
| match delay, array testbench, slowest one-bit miss (ns, project row) | at most 2.5 | 1.021 | 2.066 | 0.696 | 1.513 | 0.845 | extracted row in every word | met |
| refill swing as refilled, all four SMLs missed, word (VDD) | at most 0.65 | 0.439 | 0.367 | 0.459 | 0.399 | 0.454 | extracted row | met |
| refill swing as refilled, row alone (VDD) | at most 0.65 | 0.441 | 0.375 | 0.459 |  |  | extracted row | met |
| matched FML at the end of the window (VDD) | at least 0.7 at ff_hot |  |  | 1.005 |  |  | extracted row | met |
| array errors, 16 x 16 write and search at 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 | extracted row in every word | met |
| mismatch run of the word, 50 samples | 0 errors, FML at least 0.6 VDD | | 0 errors in 50, lowest FML 1.005 VDD | 0 errors in 50, lowest FML 1.003 VDD | | | extracted row | met |
| supply power, all-miss, key alternating (uW) | at most 400 at tt | 397.1 |  |  |  |  | extracted row in every word | met |
| model match delay against transistors (%) | at most 15 | 0.65 | 0.33 | 0.40 | 0.63 | 0.27 | model against extracted row | met |
| self-test testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | model and controller RTL | met |
| self-test controller worst slack (ns), violations | at least 0, 0 | 0.155, 0 | | | | | routed layout, stock flow | met |
| stray word-line pulses, inputs only inside the setup and hold window (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted row in every word | met |
| PRE to EVAL gap (ns, project row) | at least 0.1 | 0.158 | 0.271 | 0.110 | 0.204 | 0.137 | extracted row | met |
| PRE to EVAL interlock (ns, project row) | at most 0.40 at ss_cold |  | 0.387 |  |  |  | extracted row | met |
| model match delay (ns, project row) | at most 2.5 | 1.109 | 2.202 | 0.749 | 1.622 | 0.918 | model | met |
| stretch: word errors at 0.95 V | 0 | | 0 | | | | extracted row | stretch, met |
| stretch: match delay (ns) | at most 2.0 at ss_cold |  | 2.209 |  |  |  | extracted row | stretch, not met |

The refill swing is read from PRE falling until the MML precharge turns on
again, so it includes the droop after the evaluate window. The model gives
3.99 pJ a search with every word missing and 1.83 pJ a write at tt, against
3.97 pJ a search that the array testbench draws. The drawn row passes DRC with
zero errors and matches its schematic in LVS. It is 123.35 x 3.0 um in the
array: sixteen cells of 6.0 x 3.0 um in four segments, a 2.45 um gap after
each segment for its SML reset and FML pull-down, and a 17.55 um row end.
Its extracted X nodes carry 0.96 fF of wiring each, its SMLs 4.0 to 4.5 fF,
its FML 11.9 fF, and its MML 53.4 fF in all. The self-test controller routes
in a core of 178.08 x 173.88 um with 1,024 cells and catches all 608 faults
injected into the model. The power row binds at tt only. It is met on the
redrawn row with 0.8 um FML pull-downs, but the third revision's budget of
375 uW is not (the Power record gives the split). The datasheet
has the curves, the timing and the energy at every corner, and the
crossings of the supply, temperature and passive ranges and the three-row
tile are recorded in Runs outside CI.

That run ended `SIGNOFF PASS` for both configurations, with all four planted
faults caught, the open list holding only the project's own rows
(keeper_charge, array_run_time, and peatag_core for the core that is not drawn
yet). It took 41.8 minutes of wall time on this 8-core machine: 2,437 s and
291.5 core-minutes for signoff/peatag.toml, 53 s and 2.8 core-minutes for
signoff/peatag_word.toml. Each array corner took 25.3 to 27.3 minutes on one
core with the KLU solver against its 45-minute limit, and the word testbench
ran 116 times at about 1 minute each. That is over the 30 minutes that CI aims
at and over the 180 core-minutes that keep a 2-core host inside CI's 120
minutes (open item array_run_time). The clean-clone run of 1a29c6f before it
lost mismatch sample 32 at ss_cold to a solver stop, which the word
testbench's 100 ps step limit cures (Design notes, Word testbench run time).
`signoff run --release` on signoff/peatag_word.toml ends `SIGNOFF PASS`; it
was not run on the macro.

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
and the total over the last five cycles. On the circuits of commit c28b7ca it
read 396.8 uW where the array testbench of the clean-clone run reads 397.1 uW.
`make crossings`, `make tile` and `make keeper` make the runs recorded in
doc/runs.rst, and `make layout` draws the word row in Magic under
build/layout. `make word_loads` extracts the drawn row and writes the word
testbench's generated load words (build/word_loads.spice, and the model's
build/model_loads.spice), and `make word_caps` prints the extracted wiring of
X, the SMLs, the FML and the MML against the plan's budget, failing while a
node is over it (the SMLs and the FML are).

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: cam_cell, sml_reset, mml_pre, fml, sl_drv, bl_drv, data_latch, capture_latch |
| `layout/` | the Magic script that draws the word row, its twin row end and the three-row tile |
| `spice/` | hand-written levels above the leaves: peatag_word, peatag_timing, peatag_io, peatag |
| `benches/` | ngspice testbenches: word (the critical word with real drivers, its capture latch and the worst column's loads), array (the whole macro), row (the drawn row alone), power (the whole macro, all-miss searches only), tile (three drawn rows) and the model's two block decks, the generator of the word testbench's load words, and the array pattern generator with its output |
| `scripts/` | the plots of the documents and the printout of the row's extracted wiring |
| `measure/` | post-processing of the testbench waveforms into figures, the model testbench and the controller's testbench runner |
| `model/` | the timed SystemVerilog model of the macro and its Icarus testbench of the word searches |
| `rtl/`, `tb/` | the march self-test controller and its testbenches |
| `flow/` | the script, configuration and constraints that take the controller through the stock flow |
| `signoff/` | the sign-off configurations (the macro, and the drawn word row), the specification's limits and the open list |
| `extra/`, `tile/` | configurations for the runs kept out of CI |
| `doc/` | datasheet, self-test controller and its layout, design review, design notes, power record, runs outside CI and plots |
| `tests/` | unit tests of the measurement, fitting and report-reading code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

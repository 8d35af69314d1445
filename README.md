# lacsa

lacsa sizes, lays out and signs off latch_sa, a drain-input latch-type SRAM sense amplifier on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8). The block follows the topology of "BTI Impact on SRAM Sense Amplifier" (Agbo, Khan and Hamdioui, section II.A), with PMOS pass devices because the bitlines are precharged to VDD. It is held to its specification over the tt, ss, ff, sf and fs corners, 1.62 V to 1.98 V and -40 C to 125 C, fresh and after BTI aging, on the extracted layout.

## What exists today

latch_sa has a schematic, a layout that is clean in DRC and LVS, and ngspice benches that signoff runs on the extracted netlist at the 21 corners of the specification. lacsa holds a delay, offset, energy and leakage estimate built on swept device tables, the BTI aging model with its workloads and aged bench, a prediction check that holds the estimate to ngspice, and a two-stage sizing search (a TPE study of the estimate, then ngspice trials in trust regions, each row held with a margin of its own). sizing/latch_sa.json is the search's result, which passed the 500-sample offset check at every corner before it was committed. The hand sizing that preceded it is kept in sizing/latch_sa.hand.json.

On the searched sizing every row of the specification is met after extraction at every corner, with 267.9 ps and 140.4 fJ at worst, and the project's restoration row is not (0.718 VDD at sf_hv_hot, out of reach with the present floorplan in three recorded attempts). signoff/pending lists that row, the two fault entries that can't catch their fault on this sizing, the own checks that miss (the 30-sample offset check, predict-space, the offset of a static source, the wiring corners, the estimate stage and the spread of the tables' mismatch), the search benchmark that has not run whole, and every part that is not built yet (the kickback and energy characterisation, the views, the study, the other two latch forms and the column). The datasheet in doc/datasheet.rst gives the block's ports, timing and every figure with the run that made it. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

## Commands

On a fresh machine, from the project's root:

    make          # builds the schematic and layout from source, then runs signoff on them
    make test     # runs the tests

`make` creates a Python 3.11 virtual environment in .venv on its first run, with the pinned packages of pyproject.toml (numpy, jinja2, gdstk, klayout, optuna, and pytest and docutils for the tests) and lacsa itself, installed editable from this clone. Run lacsa with that environment's python, `.venv/bin/python -m lacsa ...`, or put it on the path (`. .venv/bin/activate`) and run `lacsa ...`. The system python lacks these packages, and lacsa will not import under it.

Every stage is a subcommand of `lacsa` and also runs as `python -m MODULE`. `lacsa --help` lists them, and `lacsa STAGE --help` gives each one's options and defaults. The defaults are read from and written under the project's root, wherever the command runs.

| Command              | Module                    | Use                                                                     |
|----------------------|---------------------------|-------------------------------------------------------------------------|
| `lacsa netlist`      | `lacsa`                   | Render the schematic of a sizing (build/netlist, or cells/ by `make cells`) |
| `lacsa layout`       | `lacsa`                   | Draw the layout of a sizing into build/gds                              |
| `lacsa lut`          | `lacsa.lut`               | Sweep the devices into the tables that the estimate reads (build/lut)   |
| `lacsa predict`      | `lacsa.predict`           | Hold the estimated fresh delay and aged increase to ngspice             |
| `lacsa age`          | `lacsa.aging`             | Age the block under its workloads and measure the delay that it costs   |
| `lacsa guard-ring`   | `lacsa.guard_ring`        | Check the guard ring and well ties of a GDS                             |
| `lacsa search`       | `lacsa.search`            | Size the block: a TPE study of the estimate, then ngspice trials in trust regions |
| `lacsa offset`       | `lacsa.checks.monte_carlo`| Offset sigma of own mismatch samples at every corner, through `signoff sim` |
| `lacsa predict-space`| `lacsa.checks.predict_space` | Hold the estimate to ngspice on 12 sizings across the search's ranges |

The make targets below run these stages with the project's settings.

| Target                 | Use                                                                                   |
|------------------------|---------------------------------------------------------------------------------------|
| `make lut-sizing`      | Tables of the committed sizing and the bench's drivers, skipped when up to date       |
| `make lut`             | Tables of every length and width that the search uses, skipped when up to date       |
| `make extract`         | Extract the layout with `signoff extract` into build/extracted                        |
| `make predict`         | Prediction check at every corner on a fresh extraction                                |
| `make aged`            | Aged bench at every corner on a fresh extraction                                      |
| `make aged-schematic`  | Aged bench on the committed schematic at every corner, run by `make` before signoff   |
| `make cells`           | Render the committed schematic in cells/ from the sizing                              |
| `make search`          | Sizing search from the last extraction (SEARCH_TRIALS, SEARCH_ESTIMATE_TRIALS, SEARCH_SEED, SEARCH_FLAGS) |
| `make search-benchmark`| The two-stage search, plain TPE and random sampling at seeds 1 to 3 on SEARCH_TRIALS ngspice trials |
| `make offset-check`    | 30 mismatch samples a corner, held to 11.7 mV on every committed sizing               |
| `make offset-500`      | 500 mismatch samples a corner, held to 14.2 mV before a sizing is committed (about 35 minutes on 8 cores) |
| `make offset-calibration` | Store the ratio of the 500-sample sigma to the offset estimate at ss_lv_cold, which the search reads |
| `make predict-space`   | The estimate on 12 drawn sizings at three corners (about two minutes on 4 cores)      |

A command that runs for long prints one line to standard error as each corner or table ends, for example `[5/21] ss_lv_cold 21.3 s`. A corner that can't run (one outside the tables, for example) does not hide the others. Their results are printed, and the command then fails, naming each corner that could not run and why.

## Own conditions

`lacsa predict` and `lacsa age` run the corners of the specification (signoff/latch_sa.limits.toml) by default, or some of them with `--corner`. A corner of one's own is given on the command line, and is run exactly as a corner of the limits file:

    lacsa lut --temp -40 27 85 125
    lacsa age --netlist build/extracted/latch_sa.spice \
        --process tt --vdd 1.5 --temp 85 --cload 20f --cbl 150f --dvbl 0.1 --dvth 0.05

A value may carry a SPICE scale (20f) and a unit of V or F. A parameter that is left out takes the value that every corner of the specification shares (5 fF load, 50 fF bitlines, 100 mV differential, 30 mV end-of-life PMOS shift). Conditions are refused, naming the one at fault, before ngspice starts: a supply outside 0 to 2 V, a negative load, a bitline of 0 F or less, a differential outside 0 to VDD, an end-of-life shift outside 0 to 200 mV, or a value that is not a finite number.

The estimate reads device tables, which hold the following ranges:

| Axis          | Range                                                                  |
|---------------|------------------------------------------------------------------------|
| Process       | tt, ss, ff, sf, fs                                                     |
| Temperature   | -40, 27 and 125 C, and any whole degree given to `lacsa lut --temp`     |
| VGS, VDS      | 0 to 2 V (so a supply of at most 2 V)                                  |
| VSB           | 0 to 1.6 V                                                             |
| Geometry      | the committed sizing, the bench's drivers and any `--bench` deck; with `--full`, widths 0.42 to 5 um and lengths 0.15 to 1 um |

A corner whose tables are missing fails with the exact `lacsa lut` command that builds them. `lacsa lut` adds the tables and geometries that a folder lacks and keeps the others, and writes each table whole or not at all.

## Tools the project needs

The tests (`make test`) need Python 3.11, ngspice and the sky130A PDK under $PDK_ROOT, because the bench tests simulate the schematic with the kit's models. Sign-off also needs `signoff` (the sign-off command), Magic, Netgen, KLayout, GNU make and patch. `signoff` runs the kit's DRC and LVS, extracts the layout and runs the benches of benches/ on the extracted netlist at every corner of signoff/latch_sa.limits.toml. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row and part not met or not built yet.

## Layout of the repository

| Path                 | Contents                                                        |
|----------------------|-----------------------------------------------------------------|
| sizing/latch_sa.json | Device sizes (source)                                           |
| lacsa/topology/      | Devices and matched pairs of each latch form                    |
| lacsa/sizing.py      | Sizing checks against the topology and the tool's range         |
| lacsa/templates/     | Jinja2 schematic template                                       |
| cells/latch_sa.spice | Schematic, generated by `make cells`                            |
| lacsa/layout.py      | gdstk layout generator                                          |
| lacsa/guard_ring.py  | Guard ring rule script                                          |
| lacsa/lut/           | Device tables and their lookup                                  |
| lacsa/equations/     | Delay, equation 4, offset, leakage and energy estimates, seeds  |
| lacsa/search/        | Two-stage sizing search, its margins, trust region and benchmark |
| lacsa/checks/        | Offset sigma of own mismatch samples, predict-space             |
| lacsa/aging/         | Aging model, workloads and aged bench                           |
| lacsa/predict.py     | Prediction check and the conditions of a corner                 |
| lacsa/project.py     | Project root, default paths and run options                     |
| lacsa/circuit.py     | Transistors and parasitics read from a netlist                  |
| benches/             | ngspice benches run by signoff                                  |
| signoff/             | Sign-off configuration, locked limits and pending list          |
| tests/               | Tests, own cases (tests/cases) and planted faults               |
| doc/                 | Design review and datasheet                                     |

# jigstack

jigstack writes state-dependent leakage views of IHP sg13g2 standard cells at temperatures and supplies that the kit does not ship. It fits a stack-leakage device model, after Section II of "Power Dissipation Analysis and Optimization of Deep Submicron CMOS Digital Circuits" (Gu and Elmasry), to ngspice sweeps of the kit's own MOS models, solves each input state of a cell from its transistors, and writes Liberty leakage views that OpenSTA and Yosys read. A lossless Liberty reader and writer carries the kit's libraries and the written views.

This release writes leakage views with no timing arcs at the nine locked corners: the six shipped corners (`typ_1p20V_25C`, `typ_1p50V_25C`, `slow_1p08V_125C`, `slow_1p35V_125C`, `fast_1p32V_m40C` and `fast_1p65V_m40C`) and `typ_1p20V_150C`, `slow_1p08V_150C` and `fast_1p32V_150C`, from one device model per process. It covers `sg13g2_inv_8`, `sg13g2_nand3_1`, `sg13g2_nor2_2`, `sg13g2_xor2_1`, `sg13g2_a21oi_1` and `sg13g2_mux2_1`, with `sg13g2_buf_1` and `sg13g2_nand2_1` beside them because Yosys's ABC needs a buffer, and its mapper failed on views whose only gates were an inverter and a three-input NAND. Every written state is within the 5 % limit at every playback point, 150 C and 175 C included. Everything not built yet stands in `signoff/pending`.

## Editing libraries

The `jigstack` command subsets, merges and edits Liberty files, writes a leakage view at a process, supply and temperature that the playback covers, rescales a library to such a point, and reports how much of a mapped design has leakage in a set of libraries:

    jigstack subset IN --cells sg13g2_inv_8,sg13g2_nand3_1 -o OUT
    jigstack merge BASE VIEW -o OUT
    jigstack edit IN 'cell(sg13g2_inv_8)/pin(A)/capacitance' 0.0042 -o OUT
    jigstack view --process tt --vdd 1.35 --temp 85 -o jigstack_sg13g2_typ_1p35V_85C.lib
    jigstack rescale sg13g2_stdcell_typ_1p20V_25C.lib --vdd 1.35 --temp 85 -o jigstack_sg13g2_typ_1p35V_85C.lib
    jigstack coverage design.v jigstack_sg13g2_typ_1p35V_85C.lib

Every statement that a subcommand reads and does not change is written back with its own text, so a one-attribute edit of a kit library changes one line. `edit` sets an attribute that exists, adds one only with `--add`, and refuses a number that is not finite.

`make venv` installs the command in `.venv/bin/`. It finds the locked limits, the pending list and the model files in the checkout that it was installed from, so it runs from any folder; `--project DIR` names another checkout. `jigstack --help` and `jigstack SUBCOMMAND --help` give every option with its unit.

`view` and `rescale` accept a point only inside the range of its process's playback points, so that every accepted point lies between points that were compared with direct ngspice runs:

| process | supplies | temperatures |
|---|---|---|
| tt | 1.2 V to 1.5 V | -40 C to 150 C (175 C is played back at 1.2 V only, and refused) |
| ss | 1.08 V to 1.35 V | -40 C to 150 C |
| ff | 1.32 V to 1.65 V | -40 C to 150 C |

A rescaled library keeps only the base's cells that the playback checks at that process (eight of the kit's 84), and names every other base cell with its reason on standard error and in a comment of the library, with a count such as "kept 8 of 84 cells". It holds their pins, functions and areas with leakage at the new point. It holds no timing arcs, internal power, pin capacitance or design-rule limits, because the base's were characterised at the base's corner and would be wrong at the new one, and the project does not characterise them yet. Do not time a design with a rescaled library, and check with `jigstack coverage` which instances of a design have no leakage in it. A failed subcommand leaves every file as it was. The manual's Liberty editor section gives what each subcommand keeps, replaces and refuses.

## Set-up

Two commands do all the set-up on a fresh machine, with the tools below on the PATH and the kit's folder exported:

    export PDK_ROOT=/path/to/pdks    # the folder that holds ihp-sg13g2
    make models
    make test

Each creates the virtual environment `.venv` it needs. `JOBS` sets the number of ngspice runs and prediction workers at once (`make test JOBS=4`); it defaults to the number of cores. The CI time section of the design review in `doc/` gives the time of each step from a fresh clone on eight and on two cores.

| command | what it does |
|---|---|
| `make models` | the main job: runs the sweeps, refits the device model of each process from fresh ngspice sweeps, fails when a refit differs from `models/sg13g2_lv_tt.json`, `models/sg13g2_lv_ss.json` or `models/sg13g2_lv_ff.json` (the manual's Reproducible refit section gives the rule), and writes the views to `build/lib/` |
| `make test` | the tests: unit tests, `make models`, the refit of each process under every OpenBLAS kernel that the processor runs and with numpy's AVX-512 and AVX2 dispatch off, the leave-top-out run (the model fitted without its 100 C and 125 C sweeps, against direct runs at both), the playback against direct ngspice runs, the direct-run convergence check at the nine corners and 175 C, the rescale of the kit's typical library to two points with its mapping and playback, the Yosys mapping of a small design with each view, its total leakage in OpenSTA against a flat ngspice run, the median error against the kit's tables, the paper report, `signoff run signoff/rescale.toml` and `signoff run signoff/jigstack.toml` |

Other targets are `make fit` (rewrites the committed model files), `make views` (writes views from the committed model files without refitting), `make samples` (copies `build/lib/` to the committed samples in `lib/`), `make playback`, `make convergence`, `make rescale`, `make mapping`, `make design-power`, `make kit-median`, `make leave-top-out`, `make refit-kernels`, `make paper` and `make bench` (the speed of the prediction against direct ngspice runs in CPU time, not part of `make test`).

## Tools

The project needs these tools on the PATH, with `PDK_ROOT` naming the folder that holds `ihp-sg13g2`:

| tool | use |
|---|---|
| Python 3.11 | the package, with numpy 2.4.6, scipy 1.17.1 and jinja2 3.1.6 from PyPI, pinned in `pyproject.toml` because a refit must equal the committed model files on any machine |
| ngspice | sweeps and direct runs, with the kit's compiled PSP models loaded through its `.spiceinit` |
| OpenSTA (`sta`) and Yosys | reading the written views |
| `signoff` | the project's sign-off |

`signoff run signoff/jigstack.toml` is the sign-off of the views, and `signoff run signoff/rescale.toml` that of the rescaled libraries. Only SIGNOFF PASS on the last line is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

The reference manual is in `doc/`.

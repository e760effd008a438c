# jigstack

jigstack writes state-dependent leakage views of IHP sg13g2 standard cells at temperatures and supplies that the kit does not ship. It fits a stack-leakage device model, after Section II of "Power Dissipation Analysis and Optimization of Deep Submicron CMOS Digital Circuits" (Gu and Elmasry), to ngspice sweeps of the kit's own MOS models, solves each input state of a cell from its transistors, and writes Liberty leakage views that OpenSTA and Yosys read. A lossless Liberty reader and writer carries the kit's libraries and the written views.

This release writes leakage views with no timing arcs, at the tt corners `typ_1p20V_25C`, `typ_1p20V_150C` and `typ_1p50V_25C`. It covers `sg13g2_inv_8`, `sg13g2_nand3_1`, `sg13g2_xor2_1` and `sg13g2_a21oi_1`, with `sg13g2_buf_1` and `sg13g2_nand2_1` beside them because Yosys's ABC needs a buffer, and its mapper failed on views whose only gates were an inverter and a three-input NAND. `sg13g2_nor2_2` is characterised but left out of every view, because one of its states misses the limit at 150 C, and `sg13g2_mux2_1` is not written. Everything not built yet stands in `signoff/pending`.

## Set-up

Two commands do all the set-up on a fresh machine. Each creates the virtual environment `.venv` it needs.

| command | what it does |
|---|---|
| `make models` | the main job: refits the device model from fresh ngspice sweeps, fails when the refit differs from `models/sg13g2_lv_tt.json` by more than 1e-6 in any parameter, and writes the views to `build/lib/` |
| `make test` | the tests: unit tests, `make models`, the playback against direct ngspice runs, the Yosys mapping of a small design with each view, its total leakage in OpenSTA against a flat ngspice run, the median error against the kit's tables, the paper report, and `signoff run signoff/jigstack.toml` |

Other targets are `make fit` (rewrites the committed model file), `make views` (writes views from the committed model file without refitting), `make samples` (copies `build/lib/` to the committed samples in `lib/`), `make playback`, `make mapping`, `make design-power`, `make kit-median` and `make paper`.

## Tools

The project needs these tools on the PATH, with `PDK_ROOT` naming the folder that holds `ihp-sg13g2`:

| tool | use |
|---|---|
| Python 3.11 | the package, with numpy, scipy and jinja2 from PyPI |
| ngspice | sweeps and direct runs, with the kit's compiled PSP models loaded through its `.spiceinit` |
| OpenSTA (`sta`) and Yosys | reading the written views |
| `signoff` | the project's sign-off |

`signoff run signoff/jigstack.toml` is the sign-off. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

The reference manual is in `doc/`.

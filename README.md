# mobstone-cells

mobstone-cells is a Python library of SKY130 layout primitives drawn on `klayout.db`, and the blocks built from them: the first integrator of a sigma-delta modulator whose DAC mismatch is shaped like quantization noise, and the Pierce crystal oscillator that clocks it. Every primitive draws its own devices (nfet_01v8, pfet_01v8, their lvt flavours nfet_01v8_lvt and pfet_01v8_lvt, cap_mim_m3_1 and taps). The PDK's PCells and cells are not used.

## 1. Set-up

Two commands set up and check the project on a fresh machine. Each installs the Python packages it needs into `.venv` on first use.

| Command | What it does |
|---|---|
| `make signoff` | builds every cell (GDS, LEF and extracted netlists in `build/`) and signs each configuration in `signoff/` off with `signoff run` |
| `make test` | builds every cell and runs the pytest suites on two workers (`WORKERS=N` sets another count) |

`make` alone builds the layouts, their extracted netlists, the xschem netlists of the front end's schematics (`build/xschem/`) and the gm/ID tables (`build/gmid/`), and marks the build with `build/.built`, so that `make test` and `make signoff` build again only when a source has changed. `make release` runs `signoff run --release`, which refuses while `signoff/pending` holds a row. `make ota-resize` sizes the OTA from the tables, writes the sizes into `cells/integrator/ota.sch` and netlists it again. The integrator's sheets (`integrator.sch`, its three region sheets `integrator_caps.sch`, `integrator_switches.sch` and `integrator_logic.sch`, `dffr.sch` and their symbols) are written from the sizing code by `python -m mobstone.integrator.sheets`, and `make schematics` fails when they have drifted from it. `make model` prints the dynamic-range tables of the behavioural model (the second-order loop at five OSRs and its fourth-order variant), its floors against hand estimates and the shaping DAC's mid-level error, and writes the SNDR plot of the model's datasheet to `doc/figures/model_sndr.png` (about 3 minutes on one core). `make noise` runs the kT/C study of both front ends (analysis and transient noise, about 20 minutes on two cores) and prints its table; it is not part of CI's sign-off. `make characterise` runs the integrator's benches in their full form beside the lean form that the sign-off runs, at tt and ss_hot, and fails when a lean figure moves past its tolerance (section 3); CI does not run it. `make ota-extracted` runs the integrator's loop-gain, swing and settling benches at tt, ss_hot and ff_cold with the OTA's extracted netlist in place of its schematic, outside the sign-off. `make caps-extracted` runs the settling and DAC unit benches at the same corners with the capacitor array's extracted netlist in place of its region subcircuit, also outside the sign-off. `make CAPS=interleaved` draws the array with its DAC1 units interleaved in one core instead of the default two rows (integrator datasheet, section 8.2).

The library's own checks sit in `mobstone/checks/` and run on the built cells. `make ringcheck` holds every guard ring to the continuity check. `make placement` traces every finger of the mirrors and pairs, and of the OTA's pair, sinks and top sources, to its device through the drawn wiring and holds the matched devices' centroids within one grid step, and traces both plates of every unit of the MIM arrays to its group and holds each group's centroid to the generator's report. `make devices` reports the width, length and finger count of every extracted transistor against the catalogue and fails on any transistor that the catalogue does not claim. The tests run all three. `python -m mobstone.checks.arraywiring build/extracted/integrator_caps.spice` holds the array's fourteen DAC1 units equal within 33 aF and prints each node's wiring against its budget, and `benches/integrator/logic.py` runs the logic region's truth-table transient; the tests run both. `python -m mobstone.checks.latchup FILE.gds` measures the largest distance from a diffusion to its tap contacts in any layout, and the tests use it over the legal widths of every primitive.

## 2. Sign-off

`signoff` is the project's sign-off command. It runs the PDK's KLayout DRC deck and Magic's full rules, Magic extraction and netgen LVS, checks the LEF abstracts, and holds every specification row over its corners. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. Items that are not met or not built yet stand in `signoff/pending`, one row each, and are printed by CI.

## 3. CI

CI runs `.ci/run` with an empty home folder. It installs the Debian and Python packages that it uses, builds every cell once with `make`, runs the tests with `make test`, runs `signoff run` on each configuration, prints `signoff/pending` and fails when any step fails. It prints the time of each step.

The table gives the time of each step on clean clones with an empty home folder, under `taskset -c 0,1` for two cores and without it for all eight cores of the machine. During the run of 42ee1c9 other work ran on the remaining six cores (layout drawing, DRC, LVS and extraction), and one fixed ngspice deck has run up to 1.7 times slower on this machine from one time to another, so times of different days compare loosely. During the run of 49bb633 a layout run used two of the other cores and `make characterise` four, and the run of 27e9e52 had the machine to itself. Commit 49bb633 also judges the four region cells of the integrator, whose DRC, LVS and extraction took about 70 s of its integrator sign-off on two cores.

| Step | 42ee1c9, 2 cores, s | 49bb633, 2 cores, s | 27e9e52, 8 cores, s |
|---|---|---|---|
| install | 86 | 54 | 63 |
| build | 20 | 33 | 26 |
| tests | 301 | 248 | 170 |
| integrator sign-off | 1,282 | 742 | 267 |
| primitives sign-off | 44 | 45 | 26 |
| total | 1,733 (28.9 min) | 1,122 (18.7 min) | 552 (9.2 min) |

CI may take 60 minutes, and the budget on 2 cores is 45 (mobstone-cells architecture, section 12). Every run ends within it. Earlier 2-core runs of the same benches before the changes below took 2,626 s (61a32ea) and 2,842 s (83323a9), with 474 and 573 s of tests. Commit 42ee1c9 brought the tests to 301 s because the tests' own decks no longer load the models with `.lib`, which made ngspice read the files of every section of the kit's library (about 9 s a run), and because the settling bench runs faster. The tests run on two workers (`WORKERS`), so the 8-core run spends about as long on them.

The integrator's sign-off is almost all simulation. The benches run in a lean form, and `make characterise` holds each lean figure to the full form of the same bench (0.1 ns for settling, 0.5 % for the supply current, 0.01 % absolute for the DAC unit error, 0.1 dB for gain, 10 mV for the swing). The table gives each bench's runs in one sign-off of the schematic and the seconds of one run at tt, read from the run folders of the 2-core CI runs of commits 42ee1c9 and 49bb633 above (two runs side by side on two cores, so each run's time is its core time), beside the same figures from `signoff run signoff/integrator.toml -j 6` on commit 5f1f292 with the settling bench's earlier 0.2 ns step.

| Bench | Runs | Seconds a run at tt, 5f1f292 / 42ee1c9 / 49bb633 | Core-seconds, all runs, 5f1f292 / 42ee1c9 / 49bb633 |
|---|---|---|---|
| settling, with the supply periods | 7 | 183 / 126 / 85 | 1,271 / 1,038 / 576 |
| current (reads the settling run's figures) | 7 | 2 / 2 / 1 | 10 / 14 / 9 |
| settling_budget (stretch row, no supply periods) | 7 | 109 / 80 / 46 | 732 / 658 / 368 |
| dacunit, transient at the corners and small-signal over the samples | 27 | 39 and 3 to 7 / 60 and 3 to 9 / 22 and 3 to 9 | 377 / 417 / 226 |
| swing | 7 | 8 / 13 / 7 | 115 / 137 / 83 |
| loopgain | 7 | 5 / 4 / 12 | 40 / 48 / 60 |
| oppoint | 7 | 2 / 3 / 2 | 20 / 23 / 19 |

Without the budget form the rows cost 972 core-seconds (16.2 core-minutes) in the run of 49bb633, within the 18 that the architecture's budget sets, against 1,678 (28 core-minutes) in the run of 42ee1c9 and 31 core-minutes on 5f1f292, and about 100 measured at review before the benches were made lean. The benches of 42ee1c9 and 49bb633 are the same, and the settling run at tt took 126 s in the first and 85 s in the second, so most of that difference is the machine's speed on the two days, and on a slow day the rows pass 18 core-minutes again. Three changes were tried and measured to lower the cost: the lean forms of commit 5f1f292 (shorter holds, the supply periods appended, the small-signal DAC measure, the swing search), the settling run's step and tolerance (the integrator's datasheet, section 5.1: a 0.3 ns step at reltol 2e-4 ran 1.5 times faster, and looser settings moved the shallow wraps by 0.4 ns and more), and a shorter supply window, which read the current 0.4 % low and was not kept. A chain of DAC toggles was dropped earlier for its 0.01 % error. What remains is mostly the settling run at seven corners, which keeps every wrap in its order, and the DAC unit transient at seven corners. When the current bench starts while the settling run of its corner is still going, it waits for that run and holds its core meanwhile, which the table leaves out.

## 4. Tools

The project needs the tools in the table, at the versions found on the machine where it was built. The PDK is sky130A under `$PDK_ROOT`.

| Tool | Version | Use |
|---|---|---|
| signoff | 1.6c | sign-off: DRC, LVS, extraction, LEF, specification rows |
| KLayout | 0.30.8 (Python module 0.30.12 from PyPI) | layout generation, DRC deck |
| Magic | 8.3.629 | extraction, DRC |
| netgen | 1.5.321 | LVS |
| ngspice | 45 | simulation |
| xschem | 3.4.7 | schematics and testbenches |
| Python | 3.11, with numpy, scipy, pytest, pytest-xdist | generators, model, tests |
| pydsm | 0.15.2, built against Debian's libopenblas-dev | second simulation of the model's ideal loop, and the NTF of its fourth-order variant |
| matplotlib | from PyPI | the model's SNDR plot and the integrator's figures |

Every package named in the statement of work is served here, so none is replaced. pygmid is not used. Its sweep runs Spectre only, so the gm/ID tables come from the project's own ngspice deck (`benches/sizing/gmid.sp`, filled in by `mobstone.integrator.gmid`), and the sizing code looks them up with numpy interpolation. One table point is held to a direct ngspice operating point of the same device within 1 % in the tests.

## 5. Layout

| Folder | Contents |
|---|---|
| `mobstone/` | the Python package: rules (`tech.py`), drawing helpers (`draw.py`), primitives, catalogue, LEF writer |
| `mobstone/checks/` | the library's own checks: ring continuity, placement of mirrors, pairs and MIM arrays, device report, latch-up reach, the array's DAC1 units and node wiring |
| `mobstone/model/` | the behavioural model of the mismatch-shaping loop and its fourth-order variant, the DR tables, and the checks against pydsm and hand estimates |
| `mobstone/integrator/` | the front end's sizing code, gm/ID tables, the generator of the integrator's sheets, the layouts of its four regions, xschem netlisting, netlist flattening and the loop-gain probe edit, the operating-point check, and the datasheet's tables and figures |
| `cells/integrator/` | xschem schematics and symbols of the front end |
| `benches/` | command benches that `signoff` runs (`benches/integrator/`), the transient-noise benches of the kT/C study (`benches/noise/`), the MIM bench and the gm/ID sweep deck |
| `cells/primitives/` | SPICE schematics of the primitive cells, written from the asked sizes |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `doc/` | datasheets and the design review |
| `tests/` | pytest suites, with inputs in `tests/cases/` and `tests/fixtures/` |

# mobstone-cells

mobstone-cells is a Python library of SKY130 layout primitives drawn on `klayout.db`, and the blocks built from them: the first integrator of a sigma-delta modulator whose DAC mismatch is shaped like quantization noise, and the Pierce crystal oscillator that clocks it. Every primitive draws its own devices (nfet_01v8, pfet_01v8, their lvt flavours nfet_01v8_lvt and pfet_01v8_lvt, cap_mim_m3_1 and taps). The PDK's PCells and cells are not used.

## 1. Set-up

Two commands set up and check the project on a fresh machine. Each installs the Python packages it needs into `.venv` on first use.

| Command | What it does |
|---|---|
| `make signoff` | builds every cell (GDS, LEF and extracted netlists in `build/`) and signs each configuration in `signoff/` off with `signoff run` |
| `make test` | builds every cell and runs the pytest suites on two workers (`WORKERS=N` sets another count) |

`make` alone builds the layouts, their extracted netlists, the xschem netlists of the front end's schematics (`build/xschem/`) and the gm/ID tables (`build/gmid/`), and marks the build with `build/.built`, so that `make test` and `make signoff` build again only when a source has changed. `make release` runs `signoff run --release`, which refuses while `signoff/pending` holds a row. `make ota-resize` sizes the OTA from the tables, writes the sizes into `cells/integrator/ota.sch` and netlists it again. The integrator's sheets (`integrator.sch`, `dffr.sch` and their symbols) are written from the sizing code by `python -m mobstone.integrator.sheets`, and `make schematics` fails when they have drifted from it. `make model` prints the dynamic-range tables of the behavioural model (the second-order loop at five OSRs and its fourth-order variant), its floors against hand estimates and the shaping DAC's mid-level error, and writes the SNDR plot of the model's datasheet to `doc/figures/model_sndr.png` (about 3 minutes on one core). `make noise` runs the kT/C study of both front ends (analysis and transient noise, about 20 minutes on two cores) and prints its table; it is not part of CI's sign-off. `make characterise` runs the integrator's benches in their full form beside the lean form that the sign-off runs, at tt and ss_hot, and fails when a lean figure moves past its tolerance (section 3); CI does not run it.

The library's own checks sit in `mobstone/checks/` and run on the built cells. `make ringcheck` holds every guard ring to the continuity check. `make placement` traces every finger of the mirrors and pairs to its device through the drawn wiring and holds the two centroids within one grid step, and traces both plates of every unit of the MIM arrays to its group and holds each group's centroid to the generator's report. `make devices` reports the width, length and finger count of every extracted transistor against the catalogue and fails on any transistor that the catalogue does not claim. The tests run all three. `python -m mobstone.checks.latchup FILE.gds` measures the largest distance from a diffusion to its tap contacts in any layout, and the tests use it over the legal widths of every primitive.

## 2. Sign-off

`signoff` is the project's sign-off command. It runs the PDK's KLayout DRC deck and Magic's full rules, Magic extraction and netgen LVS, checks the LEF abstracts, and holds every specification row over its corners. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. Items that are not met or not built yet stand in `signoff/pending`, one row each, and are printed by CI.

## 3. CI

CI runs `.ci/run` with an empty home folder. It installs the Debian and Python packages that it uses, builds every cell once with `make`, runs the tests with `make test`, runs `signoff run` on each configuration, prints `signoff/pending` and fails when any step fails. It prints the time of each step.

The table gives the time of each step on clean clones of commit 61a32ea, once under `taskset -c 0,1` and once on all eight cores of the same machine. In the first run the other six cores were busy with `make characterise` during the tests and the first minutes of the integrator's sign-off, so it reads somewhat high. The tests run on two workers in both. An earlier run on 2 cores of commit 5f1f292 took 2,290 s, with the tests at 387 s.

| Step | 2 cores, s | 8 cores, s |
|---|---|---|
| install | 107 | 119 |
| build | 53 | 49 |
| tests | 474 | 409 |
| integrator sign-off | 1,948 | 571 |
| primitives sign-off | 44 | 20 |
| total | 2,626 (43.8 min) | 1,168 (19.5 min) |

CI may take 60 minutes, and the budget on 2 cores is 45 (mobstone-cells architecture, section 12). The 2-core run above ends 1.2 minutes inside it. A later 2-core run of commit 83323a9, with the other cores idle but at a time when one fixed ngspice deck ran 1.4 to 1.7 times slower than earlier on the same machine, took 2,842 s (47.4 min: tests 573 s, integrator sign-off 2,079 s), over the budget. The budget therefore holds only on a host of the earlier speed, and a change that adds simulation must first take more than it adds out of the benches.

The integrator's sign-off is almost all simulation. The benches run in a lean form, and `make characterise` holds each lean figure to the full form of the same bench (0.1 ns for settling, 0.5 % for the supply current, 0.01 % absolute for the DAC unit error, 0.1 dB for gain, 10 mV for the swing). The table gives each bench's runs in one sign-off of the schematic and the seconds of one run at tt on one core.

| Bench | Runs | Seconds a run at tt | Core-seconds, all runs |
|---|---|---|---|
| settling, with the supply periods | 7 | 183 | 1,271 |
| current (reads the settling run's figures) | 7 | 2 | 10 |
| settling_budget (stretch row, no supply periods) | 7 | 109 | 732 |
| dacunit, transient at the corners | 7 | 39 | 286 |
| dacunit, small-signal over the samples | 20 | 3 to 7 | 91 |
| swing | 7 | 8 (up to 23 at other corners) | 115 |
| loopgain | 7 | 5 | 40 |
| oppoint | 7 | 2 | 20 |

The figures come from `signoff run signoff/integrator.toml -j 6` on commit 5f1f292, each run's time read from its folder. The sign-off of the schematic took 2,565 core-seconds (43 core-minutes), of which the budget form took 12 core-minutes. Without it the rows cost 31 core-minutes, against the 18 that the architecture's budget sets and about 100 measured at review before the benches were made lean (settling 232 to 276 s a run at tt, the current 111 s, swing 60 s and the DAC unit bench about 50 s). The settling run is most of it. Its cost is set by its 38 periods of about 415 time points each at the 0.2 ns step, of which the edges set about 165. When the current bench starts while the settling run of its corner is still going, it waits for that run and holds its core meanwhile (142 s at ff_hot in this run, left out of the totals above).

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
| `mobstone/checks/` | the library's own checks: ring continuity, placement of mirrors, pairs and MIM arrays, device report, latch-up reach |
| `mobstone/model/` | the behavioural model of the mismatch-shaping loop and its fourth-order variant, the DR tables, and the checks against pydsm and hand estimates |
| `mobstone/integrator/` | the front end's sizing code, gm/ID tables, the generator of the integrator's sheets, xschem netlisting, netlist flattening and the loop-gain probe edit, the operating-point check, and the datasheet's tables and figures |
| `cells/integrator/` | xschem schematics and symbols of the front end |
| `benches/` | command benches that `signoff` runs (`benches/integrator/`), the transient-noise benches of the kT/C study (`benches/noise/`), the MIM bench and the gm/ID sweep deck |
| `cells/primitives/` | SPICE schematics of the primitive cells, written from the asked sizes |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `doc/` | datasheets and the design review |
| `tests/` | pytest suites, with inputs in `tests/cases/` and `tests/fixtures/` |

# tandem-sizer

tandem-sizer is a Tcl 8.6 tool that sizes a threshold-compensated 915 MHz RF-to-DC rectifier on SKY130 low-threshold devices. The rectifier is the 4-stage single-ended Dickson chain of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II), with diode-connected PMOS dividers that hold each main gate below its drain by a compensation voltage. The tool writes the SPICE netlist from hand-written leaf subcircuits and tiles the layout in Magic from hand-drawn leaf cells. An 8-bit SAR ADC follows as the second block.

## 1 Set-up

On a fresh machine two commands do all the set-up and checking.

| command | what it does |
|---|---|
| `make` | the main job on the default design; at present it draws the leaf cells into `build/cells/`, rebuilds the sizing record from the committed tables, the device fit at every corner and the divider sizing into `build/record/`, draws the plots into `build/plots/`, writes the rectifier netlist into `build/netlist/`, tiles the layout into `build/mag/`, extracts it into `build/extracted/`, and rebuilds the input match of each load and netlist view from the candidate that the committed sweep tables of that view chose, from one point at its corner and power or as its grid point, into `build/match/` |
| `make test` | the project's own tests and, beside them in a process of its own, `signoff run signoff/rectifier.toml` whole; then the tests' output, `signoff/pending` and the tests' summary |
| `make flow DESIGN=designs/NAME.tcl JOBS=N` | every sizing step of a design file with no tables, in the order of `lib/tandem/flow.tcl`, into `build/flow/NAME/`: the fit, the study and chain without a limiter, the limiter, the study and chain with it, the dividers and the record, the netlist and the match; a stopped run resumes from the first step whose tables are missing or older than its inputs, `FROM=STEP` reruns from a step and `TO=STEP` stops after one; the tables of its final pass are then copied into `designs/NAME/`, where `make`, `make record` and `make views` read them (`doc/sizer.md`, section 13). Not run by CI, which runs the short flow of `tests/cases/flow/` in `make test` |

`make test` fails when an own test fails or when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs the Debian packages it uses, stops with one line for each tool that cannot be installed, and calls `make test`. `make views` copies the freshly drawn cells, the sizing record, the plots, the rectifier netlist and the match over their committed copies after a generator has changed. `make study` reruns the compensation study, `make chain` the chain sweep, `make limiter` the limiter step and `make match-sweep` the choice of the match over the corners, which solves the delivered-form pce sweeps, screens every candidate L-section from them and confirms the best few by pce sweeps through the parts at every corner (`doc/sizer.md`, sections 12.10 and 12.11). `tclsh benches/steady/form.tcl 1meg CORNER` is the step study of the warped form against 240 steps (`doc/steady_state.md`, section 2.3), run outside CI. `make states` solves the steady state that each bench's first point starts from (the point each match is rebuilt from where it is not a grid point, the power step's points, and the pce and sens levels at every corner and load) from the committed states, or cold where none exists, and copies them to `designs/rect915_1meg/states/`; it runs after `make views` whenever the netlist or the match changes, because a stale state costs the benches iterations, never the answer (`doc/sizer.md`, section 12.7), and a committed state that holds nodes the netlist no longer has is solved again as if none were committed, where a bench stops on it with one line. Its run on the dividers of `div_seg_long` cells solved all 27 states, ss_cold's -6 and -3 dBm among them, in 730,134 timepoints (`doc/sizer.md`, section 12.13). None is run by CI. Each copies its tables to `designs/rect915_1meg/`, from which `make` and CI rebuild the sizing record. `tclsh benches/steady/trials.tcl` is the benchmark of the rectifier's trials (section 12.7), run outside CI. `make layout` places and wires every leaf cell instance of the record's netlist into `build/mag/rectifier.mag` and draws `doc/floorplan.svg` from it (`doc/layout.md`), and `make extract` writes the layout's netlist as signoff extracts it into `build/extracted/`; `make`, `make test` and `make views` run both, and signoff judges the layout and runs every bench on its extracted netlist. After a change to the layout or the record, the extracted match is chosen again with `make extract`, `make match-sweep VIEW=extracted JOBS=6` (about 33 minutes on six cores), `make views` and `make states VIEW=extracted JOBS=6`, and the new tables, `layout.txt`, match and states are committed; `make match` stops with one line naming the corner when the layout has moved the extracted admittance more than 2 % from the committed tables (`doc/sizer.md`, section 12.15).

## 2 Tools

The project needs the tools below. The Debian packages are installed by `.ci/run`; the others come with the machine and are only checked by `bin/need-tools`.

| tool | used for | source |
|---|---|---|
| signoff | the project's sign-off: lock, DRC, LVS, extraction, rebuilt views, specification rows, faults | the machine |
| Magic 8.3 | drawing the leaf cells, extraction | the machine |
| netgen | LVS, through signoff | the machine |
| KLayout | the kit's DRC deck, through signoff | the machine |
| ngspice 45 | operating points and benches | the machine |
| SKY130 (`$PDK_ROOT/sky130A`) | devices, models and rules | the machine |
| tcl, tcllib, make, rsync, git, patch | the sizer, tests and build | Debian packages |
| gnuplot (`gnuplot-nox`) | the study plots in `doc/` | Debian package |

`signoff` is the sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails is listed in `signoff/pending` with its reason, so the design is not signed off yet.

## 3 State

The eight leaf cells are drawn and pass DRC, LVS and extraction through signoff. The sizer has its core (design file, ngspice runs), the device fit, the steady-state method by shooting, the compensation study, the chain sizing, the output limiter and the divider sizing from equation (1), described in `doc/sizer.md`, `doc/steady_state.md` and `doc/limiter.md`. `tandem-sizer netlist` writes the rectifier netlist from the sizing record (committed as `netlists/rectifier.spice`), the command bench `proof` holds the predicted compensation voltages against the dividers' operating points in the row vcomp_prediction, and the command bench `step` holds the own row power_step, both passing on the schematic at every corner. `tandem-sizer match` rebuilds the L-section to 50 ohm at 915 MHz that the committed sweep tables chose over the corners, from the rectifier's admittance at steady state at the corner and power it names or as a point of the grid of parts (`designs/rect915_1meg/match.tcl`), and the command benches `pce` and `sens` measure the rows peak_pce, pce15_range and sensitivity_1v through it at every corner, and their stretch rows at tt (`doc/sizer.md`, section 12). The match file holds a match for each netlist view, the schematic and the layout's extracted netlist, and the benches take the one of the netlist that signoff gives them (section 12.15). Every bench's first point starts from a committed steady state (`designs/rect915_1meg/states/`), and a trial changes its start by `alter` of start sources without re-reading the circuit (`doc/sizer.md`, section 12.7). Every transient through the L-section drives its source at the band times x/tan(x) with 30 steps of that period, so that the trapezoid rule gives every reactance its value at the band (`doc/steady_state.md`, section 2.3). The match was chosen again in that form. The dividers' lower elements are `div_seg_long` cells of L 8 um, 51 transistors in place of 295 segments of L 1 um, which cut a rectifier timepoint to about a third (`doc/sizer.md`, sections 8.7 and 12.13). The match was chosen again on those dividers. `tandem-sizer layout` tiles the rectifier from the record and the leaf cells (`doc/layout.md`), signoff judges the layout in DRC with its density rules, LVS and extraction, and every bench runs on its extracted netlist through the match chosen from that netlist. The extracted rectifier misses the 1 MOhm PCE rows by up to 4.8 points, and sensitivity_1v at -18 dBm at the corner crossings ff, -40 C and ss, 85 C, which were run once outside CI through the fixed match. Those rows stand in `signoff/pending`, the PCE rows with their figures and the crossings under `unbuilt:rectifier:crossings`. The comp, stress and startup benches are not built yet. `signoff/pending` is the one list of what is open, and `make test` prints it on every run.

| cell | contents |
|---|---|
| `rect_stage_p` | one rectifying pfet_01v8_lvt unit, W 5 um, L 0.35 um, in its own n-well with its tap |
| `rect_stage_p_l050` | the same unit at L 0.5 um, the length the chain sweep chose |
| `lim_stage_p` | one pfet_01v8 unit, W 5 um, L 0.5 um, of the output limiter's stack |
| `rect_stage_n` | one rectifying nfet_01v8_lvt unit for M1, W 2.25 um, L 0.35 um, with a substrate tap |
| `div_seg` | one diode-connected pfet_01v8_lvt divider segment, W 0.42 um, L 1 um, n-well tied to its source |
| `div_seg_stack` | the same segment with its gate brought out, for shared-gate series stacks |
| `div_seg_long` | the `div_seg_stack` segment at L 8 um, in place of eight of them in series on one gate |
| `mim_unit` | one cap_mim_m3_1 unit of 11.03 um by 11.03 um (0.25 pF) |

The unit sizes and the reasons for them are in `doc/cells.md`. The own row `stack_drift_ratio` holds a stack of four `div_seg_stack` segments to at most 1.5 times the drift of one `div_seg` from 1 to 100 nA, at every corner on the extracted cells, and the planted fault `stack_gate_on_drain` (`tests/faults/`) must fail it. The own row `long_drift_ratio` holds one diode-connected `div_seg_long` to at most 2.0 times the drift of one `div_seg` from 1 to 100 nA, at every corner on the extracted cells, and the planted fault `long_gate_on_top` must fail it. `doc/design_review.rst` lists every design-review case with its fix and the test, run or pending row that covers it.

## 4 Repository

The folders are listed below.

| path | contents |
|---|---|
| `bin/` | `tandem-sizer`, the sizer's command, and `need-tools` |
| `lib/tandem/` | the sizer's Tcl package: design file, ngspice runs and pipes, equation (1) and its all-region form, device fit, Newton core, steady state, power, compensation study, chain netlist and sweep, tables, sizing record, stress measurement, limiter, divider sizing, rectifier netlist, the floorplan of the layout, the rectifier's steady state and its committed starting states, and the parts of the proof, power-step, pce and sens benches |
| `designs/` | design files; `rect915_1meg.tcl` is the default, and `rect915_1meg/` holds its sweep tables, sizing record, match and, in `states/`, the committed steady states that the benches start from |
| `cells/` | leaf cells: drawing scripts (`CELL.tcl`, painted by `cells/draw.tcl`, the three segments sharing `segment.tcl`), the `.mag` they write, and hand-written `.spice` subcircuits |
| `netlists/` | `rectifier.spice`, the committed copy of the netlist that `tandem-sizer netlist` writes |
| `benches/` | ngspice decks and command benches: `seg_drift.sp`, `long_drift.sp`, `proof.tcl`, `step.tcl`, `pce.tcl` and `sens.tcl` for signoff, `unit_op.sp` behind the cell sizes, `review/` for the review cases, and `steady/` for the checks of the steady-state method run outside CI |
| `signoff/` | sign-off configuration, the locked specification copy and the pending list |
| `tests/` | tcltest suites run by `tests/all.tcl`, their inputs in `tests/cases/`, and planted faults in `tests/faults/` (stack_gate_on_drain, n_doubled, ma0_widened, m3_gate_on_drain) |
| `doc/` | cell sizes, the sizer, the steady-state method, the limiter, the study and chain plots, and the design-review table `design_review.rst` |

The `.mag` files are written by their drawing scripts with a fixed timestamp, and the `rebuilt` check of signoff compares them with a fresh drawing on every run.

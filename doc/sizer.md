# Sizer

## 1 Design

tandem-sizer is a Tcl 8.6 package under `lib/tandem/` with the command `bin/tandem-sizer`. It reads one design file, runs ngspice in folders of its own under `build/runs/`, and writes each step's result under `build/`. The device fit is the first step. It gives the subthreshold slope factor n and the threshold Vth of each device flavour at each corner, which equation (1) of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II) needs for the divider sizing.

The commands are listed below.

| command | result |
|---|---|
| `tandem-sizer fit --corner NAME [--corner NAME ...] [--design FILE] [-j N] [--build DIR]` | n and Vth of pfet_01v8_lvt and nfet_01v8_lvt, printed and written to `build/fit/DESIGN/CORNER.tcl` |
| `tandem-sizer fit --corner all` | the same at every corner of the design |
| `make fit` | the fit of the default design at every corner, `-j` set to the number of cores |
| `tandem-sizer study [--design FILE] [-j N] [--build DIR]` | the compensation study at every corner, written to `build/study/DESIGN/study.tsv`, with the optimum of each corner printed |
| `tandem-sizer size --step chain [--design FILE] [-j N] [--build DIR]` | the chain sweep at tt, then the chosen chain at every corner and its device currents, written to `build/chain/DESIGN/` |
| `tandem-sizer size --step limiter [--design FILE] [-j N] [--build DIR]` | the limiter's bounds, stack sweep, choice, stress, sweep with the limiter and startup, written to `build/limiter/DESIGN/` and described in `doc/limiter.md` |
| `tandem-sizer record [--design FILE] [--build DIR] [--data DIR]` | the sizing record `build/record/DESIGN.tcl` and the gnuplot scripts in `build/plots/`, from the tables in `designs/DESIGN/` |
| `make study`, `make chain`, `make limiter` | the study, the chain sweep or the limiter step of the default design, its tables copied to `designs/rect915_1meg/` |
| `make record plots` | the record and the plots rebuilt from the committed tables, as CI does |

With one corner the figures are printed as `pfet_n = 1.416`, and with several as `tt.pfet_n = 1.416`. Each ngspice run prints a progress line on stderr as it ends, and so does each study column.

## 2 Design file

A design file is data. It is parsed as Tcl lists and never evaluated, so a bracket or a dollar sign stays text and then fails the check of its value. Each line holds a key and its values, and `#` starts a comment line. The keys are listed below.

| key | values | default design |
|---|---|---|
| kit | the kit folder under `PDK_ROOT`, which must hold `libs.tech/combined/sky130.lib.spice` | sky130A |
| band_hz | band centre in Hz | 915e6 |
| rload_ohm | load in ohm | 1e6 |
| pin_low_dbm, pin_high_dbm | input power range in dBm, low below high | -20, -5 |
| corner NAME | process (tt, ss, ff, sf, fs), temp in C, res and cap (typical, high, low) | tt, ss_cold, ff_hot of the specification |
| unit CELL | w and l in um of each leaf cell's device | the sizes of `cells/*.spice` |

Every key must be given once, every corner field and every one of the five leaf cells must be present, and numbers are plain (915e6, not 915meg). An unknown key, a missing key, a value that is not a number, or a kit that is not on the machine stops the sizer with one line that names the file, the line and the key, for example `designs/x.tcl:8: key band_hz: 915MHz is not a number`.

## 3 ngspice runs

Every run has its own folder under `build/runs/`, emptied first, with the deck `deck.sp`, the log `run.log` and a `.spiceinit` that sets `num_threads=1`, `rndseed=1` and the two lines of the kit's own `spinit`. The deck starts with the kit's section of `libs.tech/combined/sky130.lib.spice` for the corner's process, with each include made absolute. The kit has no section for a slow or fast process with high or low R and C, so the resistor and capacitor parameter files of the corner are put in place of the nominal ones, as the kit's own hh and ll sections do for tt. A combination the kit has no files for (res high with cap typical) fails with the missing file named.

Runs go in parallel up to `-j`, one process a folder. ngspice exits 0 after most errors, so its log is read instead. A line that reports an error, a warning, a failed measure, an aborted or interrupted run, a time step too small or a singular matrix fails the run. The circuit title line is not read. A value is read from its `name = value` line and fails when it is missing, printed twice or not a number, and a table written by `wrdata` fails when it is missing, a row is short or a value is not a number. A missing ngspice binary fails too. Each failure is one line that names the run and its folder. The first failure starts no further run, and the set fails once the runs under way have ended.

## 4 Device fit

### 4.1 Method

Each flavour is swept at its leaf cell unit size, pfet_01v8_lvt at the div_seg unit (0.42/1 um) and nfet_01v8_lvt at the rect_stage_n unit (2.25/0.35 um). The drain is held at |Vds| = 0.2 V, the bias of a divider's top element near half the threshold, with the bulk on the source. |Vgs| is swept from -0.8 to 0.6 V in 5 mV steps. The current is read at the source, so the drain junction's leakage, which flows to the bulk, is not taken for channel current. `gmin` and `abstol` are set to 1e-18, because ngspice's defaults (1e-12 S and 1 pA) exceed the weak-inversion currents at ss_cold.

The local n of each point is 1/(Vt d ln(Id)/d|Vgs|) from central differences. The weak-inversion stretch is the run of points around the least local n whose local n stays within 2 % of it, and moderate inversion ends it where the local n rises. Currents below 10 fA are left out, because no divider runs there and the model's exponential goes on far below any current that matters. At least five points are needed. n is the slope of a least-squares line of ln(Id) on |Vgs| over the stretch, and Vth is the gate voltage at which that line meets the prefactor of equation (1), 2 n mu Cox (W/L) Vt².

The mobility is BSIM4's low-field u0 of the model bin at the unit size, taken to the corner temperature by its power law, mu = u0 (T/Tnom)^ute. Cox is epsrox e0 / toxe of the same bin. Both are read with `showmod` in the fit's own run, so they follow the corner. Vth absorbs any error of this prefactor, because the fit and every later use of equation (1) share it. The pair also keeps Vth close to the usual meaning of a threshold. The record states mu and Cox beside n and Vth.

### 4.2 Fitted values

The values below are those of the command `bin/tandem-sizer fit --corner all -j 6` on `designs/rect915_1meg.tcl`, as written to `build/fit/rect915_1meg/*.tcl`. The stretch is the |Vgs| range fitted, with its point count.

| corner | flavour | n | Vth (V) | mu (m2/Vs) | Cox (F/m2) | stretch (V) | points |
|---|---|---|---|---|---|---|---|
| tt | pfet | 1.416 | 0.3042 | 0.001701 | 0.008163 | -0.2 to 0.025 | 46 |
| tt | nfet | 1.394 | 0.5442 | 0.04064 | 0.008325 | -0.165 to 0.27 | 88 |
| ss_cold | pfet | 1.419 | 0.5293 | 0.001693 | 0.008163 | 0.155 to 0.29 | 28 |
| ss_cold | nfet | 1.394 | 0.6032 | 0.05924 | 0.008325 | 0.06 to 0.375 | 64 |
| ff_hot | pfet | 1.415 | 0.09834 | 0.001707 | 0.008163 | -0.515 to -0.22 | 60 |
| ff_hot | nfet | 1.395 | 0.4896 | 0.03122 | 0.008325 | -0.36 to 0.17 | 107 |

The pfet's Vth moves from 0.098 V at ff_hot to 0.529 V at ss_cold. At ff_hot its whole weak-inversion stretch lies below |Vgs| = 0, so a divider element biased near 0.2 V at ff_hot is in moderate inversion, and equation (1) alone would overstate its current there. The divider sizing therefore needs the all-region interpolation that reduces to equation (1) in weak inversion. The u0 of the 0.42/1 pfet bin is 17 cm2/Vs. This is a bin value of the kit's model and is taken as it stands.

### 4.3 Hand check

Test fit-21 (`tests/fit.test`) runs the fit at tt and the deck `tests/cases/fit/two_points.sp`, which holds two operating points of each flavour inside its stretch at the fit's bias. From these it computes n = (V2 - V1) / (Vt ln(I2/I1)) and Vth = V2 - n Vt ln(I2/I0(n)), with mu and Cox from the record. The figures of one run of that deck are given below, with the hand results computed from them.

| flavour | \|Vgs\| (V) | Id (A) | n by hand | n fitted | Vth by hand (V) | Vth fitted (V) |
|---|---|---|---|---|---|---|
| pfet | -0.15, 0 | 4.538e-14, 2.721e-12 | 1.417 | 1.416 | 0.3045 | 0.3042 |
| nfet | 0, 0.2 | 1.137e-12, 2.906e-10 | 1.395 | 1.394 | 0.5443 | 0.5442 |

The test holds both within 2 %. The pair agrees within 0.1 %.

The fit reads the current at the source because at the drain the junction's leakage to the bulk sets a floor that bends the low end of the curve at ss_cold and raises the fitted n.

## 5 Steady state

Every figure of the study is a periodic steady state found by shooting on the period-averaged charge balance, in one `ngspice -p` process a study column, which reads the kit library once and takes commands up to a sentinel line. The method, its limits and its checks against cold-start transients are described in `doc/steady_state.md`.

## 6 Compensation study

### 6.1 Bench

The study repeats the method of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II) on the chain of the plan. Every device is one leaf cell unit (rect_stage_p, W 5 um and L 0.35 um, for M2 to M8, and rect_stage_n, W 2.25 um and L 0.35 um, for M1), and every coupling capacitor is 16 mim_unit cells (4 pF). The load is 1 MOhm with a 10 pF hold capacitor. An ideal source sits between cathode and gate of M2 to M6 with the gate lower, and between gate and `vss` of M1 with the gate higher. M7 and M8 are diode-connected. The chain is driven by an ideal sine at `rf` whose amplitude is a state of the shooting, so that the chain takes the target power at the fundamental. PCE is therefore the delivered form, DC load power over the power the chain takes, which an ideal lossless match retuned at each point would deliver in full. The paper's 200 mV is not assumed.

Each column of the study is one pair of compensation values over input power in 1 dB steps. It starts cold at -14 dBm, rises to -2 dBm, and falls from -15 dBm to -26 dBm and on until PCE is below 15 %, because on these devices the lower edge of the window lies below -26 dBm. The PMOS value is swept from 0 V in 50 mV steps to the fitted pfet Vth of the corner (at least 0.15 V), then in 12.5 mV steps around the best. During the PMOS sweep M1's source follows the PMOS value plus the fitted Vth gap between the flavours (0.24 V at tt), and at the PMOS optimum M1's own value is swept 0.2 V either side of that in 50 mV steps, then in 12.5 mV steps around its best.

The window is the widest contiguous stretch of PCE at 15 % or more, its edges interpolated in dB, and an edge on the end of the grid is reported at that end as a lower bound. The optimum is the value with the widest window, the higher peak PCE breaking a tie. The band is the stretch of values around the best peak PCE that keeps the peak within 2 points of it, interpolated between columns.

### 6.2 Results

The study was run by `tandem-sizer study -j 7` (2,069 points at three corners, 1 min 41 s on 7 cores), and the figures below are those of the record that `make record` rebuilds from its committed table, `designs/rect915_1meg/study.tsv`. Values marked end lie on the end of their sweep or grid.

| corner | PMOS optimum (V) | PMOS band (V) | M1 optimum (V) | M1 band (V) | window (dBm) | width (dB) | peak PCE (%) at (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 0.15 | 0 (end) to 0.097 | 0.390 | 0.190 (end) to 0.332 | -33.15 to -2 (end) | 31.15 | 72.9 at -4 |
| ss_cold | 0.3875 | 0 (end) to 0.367 | 0.486 | 0.261 (end) to 0.442 | -30.98 to -2 (end) | 28.98 | 75.9 at -4 |
| ff_hot | 0 (end) | 0 (end) to 0.022 | 0.341 | 0.191 (end) to 0.270 | -33.61 to -2 (end) | 31.61 | 66.8 at -5 |

The PCE curves of the PMOS sweep are plotted in `doc/study_tt.svg`, `doc/study_ss_cold.svg` and `doc/study_ff_hot.svg`, drawn by gnuplot from the same table.

The optimum moves with the threshold. It sits 0.15 V below the fitted pfet Vth at tt (0.304 V) and 0.14 V below it at ss_cold (0.529 V), and at ff_hot (0.098 V) any compensation narrows the window, so the optimum is 0 V. M1 takes 0.34 to 0.49 V over the corners, near the 0.39 V at which one NMOS unit matches the forward current of one compensated PMOS unit (`doc/cells.md`, section 4.5).

Three findings bear on the later steps.

1. The top of the window is the end of the grid at every corner and every value. Without the limiter the chain's PCE goes on rising to -5 or -4 dBm, where the output is 15 to 17 V, far above the stress rows. The width of the window is therefore set by its lower edge alone, and the optimum is the value that reaches 15 % at the lowest power.
2. At tt and ss_cold the PMOS optimum lies above its band. Compensation lowers the lower edge of the window but raises the blocking current, which costs PCE at the top of the grid, where the peak lies. The limiter will hold the output near its onset, so the peak and the band must be read again with the limiter in place. The divider sizing needs that band, so this is held in `unbuilt:sizer:limiter`.
3. The M1 band reaches the low end of its sweep at every corner, so its lower edge is a bound.

### 6.3 Cost

The study's points and the cold starts of `doc/steady_state.md` are compared below in timepoints. Each study column starts cold at -14 dBm, and every later point starts warm from its neighbours.

| run | points | median timepoints | largest timepoints | largest iterations |
|---|---|---|---|---|
| study, warm points | 2,000 | 294 | 3,822 | 8 |
| study, cold points at -14 dBm | 69 | 2,352 | 4,508 | 8 |
| cold-start transient to 50,000 periods, settled | 4 | 1,500,008 | 1,500,008 | |

Every warm point is within the 8,000 timepoints and every cold point within the 20,000 that the budget counts, and no point needed a fall-back run.

## 7 Chain

### 7.1 Netlist and bench

The chain is written by `tandem::chain::netlist` as the subcircuit `chain`, with the ports `rf`, `out`, `vss`, the chain nodes n1 to n7 and the gates g1 to g6, so that a bench puts ideal sources on the gates and the rectifier later puts its dividers there. Every device is a number of parallel `rect_stage_p` (or `rect_stage_p_l050`) or `rect_stage_n` instances, and every capacitor a number of `mim_unit` instances, each unit its own instance with no m=. M7 and M8 are diode-connected. A unit count of 0, a fractional count or a length below 0.35 um stops the writer with one line. The sizing bench adds the study's ideal sources at the corner's study optimum, the drive, the 1 MOhm load and the 10 pF hold capacitor, and is solved by the same shooting as the study.

### 7.2 Sweep and pick

`tandem-sizer size --step chain -j 7` swept every combination of the grid below at tt with the study's tt optimum (PMOS 0.15 V, M1 0.3901 V), over the study's power grid, 198 candidates and 6,391 points in 12 min 13 s on 7 cores. Its table is `designs/rect915_1meg/chain.tsv`.

| variable | values |
|---|---|
| PMOS units a device (M2 to M8) | 1, 2, 3, 4, 6, 8, 10, 12, 16, 20, 24 |
| PMOS length (um) | 0.35, 0.5 |
| NMOS units (M1) | 1, 2, 4 |
| MIM units a capacitor (C1 to C7) | 8, 16, 24 |

The best candidate has the widest 15 % window, the higher peak breaking a tie. A candidate is within 1 point of the best when its PCE is no more than 1 point below the best's at every power inside the best's window, and of those the smallest layout is chosen. The layout area is seven PMOS devices, M1 and seven capacitors, each unit taken at the bounding box of its drawn cell (11.69 um2 for rect_stage_p, 12.69 um2 for rect_stage_p_l050, 5.21 um2 for rect_stage_n and 139.2 um2 for mim_unit). A stage unit not drawn yet is estimated as the drawn one widened by its extra length, which is the width the 0.5 um cell has as drawn.

### 7.3 Choice

The chain below was chosen, and the figures are those of the record rebuilt from the committed tables.

| part | chosen | best | runner-up |
|---|---|---|---|
| PMOS units and length | 16 x rect_stage_p_l050 (W 80 um, L 0.5 um) | 20 x rect_stage_p_l050 | 20 x rect_stage_p_l050 |
| NMOS units | 2 x rect_stage_n (W 4.5 um, L 0.35 um) | 2 | 1 |
| MIM units a capacitor | 8 (2 pF) | 8 | 8 |
| layout area (um2) | 9,229 | 9,584 | 9,579 |

The runner-up is within 1 point of the best but 350 um2 larger. The reasons for the choice are read from the table as follows.

1. The 0.5 um length wins. At 0.35 um the window's lower edge is lowest at 3 units (-33.89 dBm) and rises with more units (-32.08 dBm at 10, -30.57 dBm at 16, 1 NMOS unit, 8 MIM units), because the blocking current of a compensated 0.35 um unit is half its forward current at 100 mV (`doc/cells.md`, section 4.4). At 0.5 um the edge falls with units up to 20 (-34.88 dBm with 2 NMOS units) and rises again at 24 (-34.86 dBm), so the best lies inside the grid.
2. The capacitor barely matters before extraction. At every PMOS and NMOS count and every power, PCE from 8 to 24 MIM units differs by at most 1.0 point, and by at most 0.62 point below -6 dBm, so the smallest count of the grid wins. The grid keeps to 8 units and more, around the plan's 4 pF start, because the cells' schematics carry no diffusion areas. The node capacitance that divides a small coupling capacitor appears only in the extracted netlist, which is where a smaller capacitor must be judged.
3. At 16 units of 0.5 um, one NMOS unit against two moves the lower edge of the window by 0.007 dB. The pick takes two because the chain with one falls 1.17 points below the best at -19 dBm.

The PCE of a point is known to about 0.4 % of its value, because the output has converged to 0.2 %, which is about 0.3 point at 75 %. Neighbouring points of one candidate scatter by that much against the best, so a candidate that falls within or outside 1 point by less than 0.3 point is decided by that scatter.

### 7.4 Chosen chain at three corners

The chosen chain was solved at every corner with that corner's study optimum (`designs/rect915_1meg/nodes.tsv`, from the same command). The figures below are those of the record, in the delivered form of PCE. Sensitivity is the input power at which the output reaches 1 V, interpolated in dB. Its curves are plotted in `doc/chain_pce.svg`, and the DC average of every chain node at every power is in the record's `nodes` lines.

| corner | window (dBm) | peak PCE (%) at (dBm) | sensitivity for 1 V (dBm) |
|---|---|---|---|
| tt | -34.85 to -2 (end) | 79.45 at -6 | -25.76 |
| ss_cold | -32.32 to -2 (end) | 80.1 at -5 | -25.29 |
| ff_hot | -33.49 to -2 (end) | 72.44 at -6 | -25.44 |

With the limiter still missing, the window reaches the top of the grid at every corner, and the pick's 1-point test reaches up to -2 dBm, where the output is near 20 V. Both must be read again with the limiter in place, which `unbuilt:sizer:limiter` holds.

### 7.5 Device currents

The forward and blocking currents of the chosen device groups at their corner's compensation are given below (`designs/rect915_1meg/currents.tsv`, from the same command, at `gmin` and `abstol` of 1e-18). The PMOS group is 16 units with its gate below its cathode by the PMOS optimum, and the NMOS group is 2 units with its gate above `vss` by M1's optimum. Forward is at 50 and 100 mV from anode to cathode, and blocking at 1 V the other way.

| corner | PMOS forward 50 mV | PMOS forward 100 mV | PMOS blocking 1 V | NMOS forward 50 mV | NMOS forward 100 mV | NMOS blocking 1 V |
|---|---|---|---|---|---|---|
| tt | 175.6 nA | 964.9 nA | 173.8 nA | 335.9 nA | 1.563 uA | 140.2 nA |
| ss_cold | 114.2 nA | 758.2 nA | 91.26 nA | 435.1 nA | 2.512 uA | 135.6 nA |
| ff_hot | 769.3 nA | 3.301 uA | 979.6 nA | 596.8 nA | 2.293 uA | 321.5 nA |

### 7.6 Cost

The chain sweep's 6,193 warm points took a median of 294 and at most 4,312 timepoints, and its 198 cold points at -14 dBm a median of 6,272 and at most 11,074. Both are within the 8,000 and 20,000 of the budget.

## 8 Tests

The sizer's tests are tcltest files under `tests/` run by `make test`. Their inputs are in `tests/cases/`. The files are listed below.

| file | what it holds |
|---|---|
| design.test | the default design, its unit sizes against `cells/*.spice`, and every error line of the reader, with a bracketed command that must not run |
| ngspice.test | run folders, parallel runs, values and tables, and each failure: an ngspice error, a failed measure, a garbled, missing or twice-printed value, a missing or garbled table, a library section without its end, a missing R and C file |
| equation1.test | equation (1) and its inverse against a hand calculation at one bias, a round trip and bad currents |
| fit.test | equation (1) samples in both sweep directions within 1 %, a curve into moderate inversion, the 2 % bound and the five-point least from both sides, the least n picked from either side, the 10 fA floor from both sides, bad samples, the model card, and the hand check of section 4.3 |
| sizer.test | the command at one corner and at all three in parallel, the record, and its error lines, among them a missing ngspice |
| newton.test | the Newton core on residuals written in Tcl: a linear system, two time constants a thousand apart, each convergence limit from both sides, a residual with no root, a singular Jacobian |
| steady.test | a slow node of 1 ms time constant from below and above, a point that does not converge, the study bench at 0 V against the uncompensated chain (design review R1), a settled point held for 1,000 periods, and a dead ngspice process, a garbled value, an ngspice error and a last period off the grid |
| power.test | available and delivered power of a resistive load on the 50 ohm source against a hand calculation |
| study.test | the window on a tabulated curve in both sweep directions, the 15 % limit from both sides, grid ends, two pieces in both orders, the optimum pick with two unequal windows and with a tie in both orders, the band in both orders, bad tables, and the record reader |
| stress.test | devices found by model name through subcircuits, an unknown kind, sines across a capacitor and a device against a hand reading, the larger of two unequal devices in both orders, a wiring capacitor at 5.5 V, no MIM capacitor |
| limiter.test | the limiter netlist, bad counts, an onset just inside and just outside each bound, the onset, upper and lower bounds against hand calculations, the choice in both orders, validity, and the 90 % crossing of an RC step against a hand calculation |
| chain.test | the netlist writer's instance counts, no m=, 0 and fractional units, the cell area against signoff's figure, the pick with two candidates within 1 point in both orders, 0.99 and 1.01 points below the best, a tie broken by peak, a table of another chain, the sensitivity, and the chain at the study's sizes against the study bench at -20 dBm (second simulation) |

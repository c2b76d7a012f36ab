# Sizer

## 1 Design

tandem-sizer is a Tcl 8.6 package under `lib/tandem/` with the command `bin/tandem-sizer`. It reads one design file, runs ngspice in folders of its own under `build/runs/`, and writes each step's result under `build/`. The device fit is the first step. It gives the subthreshold slope factor n and the threshold Vth of each device flavour at each corner, which equation (1) of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II) needs for the divider sizing. The last steps size the dividers from equation (1), write the rectifier netlist from the sizing record, and hold the prediction against the dividers' operating points in signoff.

The commands are listed below.

| command | result |
|---|---|
| `tandem-sizer fit --corner NAME [--corner NAME ...] [--design FILE] [-j N] [--build DIR]` | n and Vth of pfet_01v8_lvt and nfet_01v8_lvt, printed and written to `build/fit/DESIGN/CORNER.tcl` |
| `tandem-sizer fit --corner all` | the same at every corner of the design |
| `make fit` | the fit of the default design at every corner, `-j` set to the number of cores |
| `tandem-sizer study [--design FILE] [-j N] [--build DIR]` | the compensation study at every corner, written to `build/study/DESIGN/study.tsv`, with the optimum of each corner printed |
| `tandem-sizer size --step chain [--design FILE] [-j N] [--build DIR]` | the chain sweep at tt, then the chosen chain at every corner and its device currents, written to `build/chain/DESIGN/` |
| `tandem-sizer size --step limiter [--design FILE] [-j N] [--build DIR]` | the limiter's bounds, stack sweep, choice, stress, sweep with the limiter and startup, written to `build/limiter/DESIGN/` and described in `doc/limiter.md` |
| `tandem-sizer record [--design FILE] [-j N] [--build DIR] [--data DIR]` | the sizing record `build/record/DESIGN.tcl` and the gnuplot scripts in `build/plots/`, from the tables in `designs/DESIGN/`, the device fit at every corner and the divider sizing |
| `tandem-sizer size --step divider [--design FILE] [-j N] [--build DIR]` | the record as above, with the divider step's figures printed (section 8) |
| `tandem-sizer netlist [--design FILE] [--build DIR]` | the rectifier netlist `build/netlist/rectifier.spice` from the record under the build folder (section 9) |
| `make study`, `make chain`, `make limiter` | the study, the chain sweep or the limiter step of the default design, its tables copied to `designs/rect915_1meg/` |
| `make record plots netlist` | the record, the plots and the netlist rebuilt from the committed tables, as CI does |
| `make views` | the same, copied to `designs/rect915_1meg/record.tcl`, `doc/*.svg` and `netlists/rectifier.spice` |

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

Each flavour is swept at its leaf cell unit size, pfet_01v8_lvt at the div_seg unit (0.42/1 um, flavour `pfet`) and at the div_seg_long unit (0.42/8 um, flavour `pfet_long`), and nfet_01v8_lvt at the rect_stage_n unit (2.25/0.35 um). The drain is held at |Vds| = 0.2 V, the bias of a divider's top element near half the threshold, with the bulk on the source. |Vgs| is swept from -0.8 to 0.6 V in 5 mV steps. The current is read at the source, so the drain junction's leakage, which flows to the bulk, is not taken for channel current. `gmin` and `abstol` are set to 1e-18, because ngspice's defaults (1e-12 S and 1 pA) exceed the weak-inversion currents at ss_cold.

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
| tt | pfet_long | 1.422 | 0.3278 | 0.002149 | 0.008163 | -0.11 to 0.03 | 29 |
| ss_cold | pfet_long | 1.428 | 0.5334 | 0.002517 | 0.008163 | 0.205 to 0.275 | 15 |
| ff_hot | pfet_long | 1.42 | 0.1294 | 0.001925 | 0.008163 | -0.4 to -0.21 | 39 |

The pfet's Vth moves from 0.098 V at ff_hot to 0.529 V at ss_cold. At ff_hot its whole weak-inversion stretch lies below |Vgs| = 0, so a divider element biased near 0.2 V at ff_hot is in moderate inversion, and equation (1) alone would overstate its current there. The divider sizing therefore needs the all-region interpolation that reduces to equation (1) in weak inversion. The u0 of the 0.42/1 pfet bin is 17 cm2/Vs. This is a bin value of the kit's model and is taken as it stands. The 0.42/8 pfet lies in another model bin with its own u0, and its fitted Vth lies 4 to 31 mV above the 0.42/1 pfet's, so each cell is modelled with its own flavour.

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

The study repeats the method of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II) on the chain of the plan. Every device is one leaf cell unit (rect_stage_p, W 5 um and L 0.35 um, for M2 to M8, and rect_stage_n, W 2.25 um and L 0.35 um, for M1), and every coupling capacitor is 16 mim_unit cells (4 pF). The load is 1 MOhm with a 10 pF hold capacitor, and the output carries the limiter of the record (3 levels of 2 lim_stage_p units, `doc/limiter.md`), which `tandem-sizer study` reads from `designs/DESIGN/record.tcl` when the record has one. An ideal source sits between cathode and gate of M2 to M6 with the gate lower, and between gate and `vss` of M1 with the gate higher. M7 and M8 are diode-connected. The chain is driven by an ideal sine at `rf` whose amplitude is a state of the shooting, so that the chain takes the target power at the fundamental. PCE is therefore the delivered form, DC load power over the power the chain takes, which an ideal lossless match retuned at each point would deliver in full. The paper's 200 mV is not assumed.

Each column of the study is one pair of compensation values over input power in 1 dB steps. It starts cold at -14 dBm, rises to -2 dBm, and falls from -15 dBm to -26 dBm and on until PCE is below 15 %, because on these devices the lower edge of the window lies below -26 dBm. The PMOS value is swept from 0 V in 50 mV steps to the fitted pfet Vth of the corner (at least 0.15 V), then in 12.5 mV steps around the best. During the PMOS sweep M1's source follows the PMOS value plus the fitted Vth gap between the flavours (0.24 V at tt), and at the PMOS optimum M1's own value is swept 0.2 V either side of that in 50 mV steps, then in 12.5 mV steps around its best.

The window is the widest contiguous stretch of PCE at 15 % or more, its edges interpolated in dB, and an edge on the end of the grid is reported at that end as a lower bound. The optimum is the value with the widest window, the higher peak PCE breaking a tie. The band is the stretch of values around the best peak PCE that keeps the peak within 2 points of it, interpolated between columns.

### 6.2 Results

The study was run by `tandem-sizer study -j 7` with the limiter in place (2,069 points at three corners, 1 min 52 s on 7 cores), and the figures below are those of the record that `make record` rebuilds from its committed table, `designs/rect915_1meg/study.tsv`. Values marked end lie on the end of their sweep or grid.

| corner | PMOS optimum (V) | PMOS band (V) | M1 optimum (V) | M1 band (V) | window (dBm) | width (dB) | peak PCE (%) at (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 0.15 | 0.074 to 0.227 | 0.390 | 0.190 (end) to 0.515 | -33.16 to -11.97 | 21.19 | 44.95 at -19 |
| ss_cold | 0.3875 | 0.330 to 0.465 | 0.474 | 0.261 (end) to 0.582 | -30.95 to -10.79 | 20.16 | 48.2 at -18 |
| ff_hot | 0 (end) | 0 (end) to 0.030 | 0.341 | 0.191 (end) to 0.454 | -33.64 to -13.19 | 20.46 | 40.66 at -21 |

The PCE curves of the PMOS sweep are plotted in `doc/study_tt.svg`, `doc/study_ss_cold.svg` and `doc/study_ff_hot.svg`, drawn by gnuplot from the same table.

The optimum moves with the threshold. It sits 0.15 V below the fitted pfet Vth at tt (0.304 V) and 0.14 V below it at ss_cold (0.529 V), and at ff_hot (0.098 V) any compensation narrows the window, so the optimum is 0 V. M1 takes 0.34 to 0.47 V over the corners, near the 0.39 V at which one NMOS unit matches the forward current of one compensated PMOS unit (`doc/cells.md`, section 4.5).

Three findings bear on the later steps.

1. The limiter holds the output near its onset, so the window ends near -12 dBm, where PCE read as V²/(R P) falls to 15 %, and the peak lies near -20 dBm, where the output reaches the onset. The optima are those of the study without the limiter, except M1's at ss_cold (0.486 V before), because the window's lower edge, which the limiter does not touch, still decides them.
2. With the peak moved to low power, where compensation helps, every PMOS band now holds its corner's optimum. The bands of the three corners do not overlap: tt wants 0.074 to 0.227 V, ss_cold at least 0.330 V and ff_hot at most 0.030 V. The divider step reads them (section 8).
3. The M1 band reaches the low end of its sweep at every corner, so its lower edge is a bound.

### 6.3 Cost

The study's points and the cold starts of `doc/steady_state.md` are compared below in timepoints. Each study column starts cold at -14 dBm, and every later point starts warm from its neighbours.

| run | points | median timepoints | largest timepoints | largest iterations |
|---|---|---|---|---|
| study, warm points | 2,000 | 294 | 3,724 | 10 |
| study, cold points at -14 dBm | 69 | 2,450 | 6,566 | 10 |
| cold-start transient to 50,000 periods, settled | 4 | 1,500,008 | 1,500,008 | |

Every warm point is within the 8,000 timepoints and every cold point within the 20,000 that the budget counts.

## 7 Chain

### 7.1 Netlist and bench

The chain is written by `tandem::chain::netlist` as the subcircuit `chain`, with the ports `rf`, `out`, `vss`, the chain nodes n1 to n7 and the gates g1 to g6, so that a bench puts ideal sources on the gates and the rectifier later puts its dividers there. Every device is a number of parallel `rect_stage_p` (or `rect_stage_p_l050`) or `rect_stage_n` instances, and every capacitor a number of `mim_unit` instances, each unit its own instance with no m=. M7 and M8 are diode-connected. A unit count of 0, a fractional count or a length below 0.35 um stops the writer with one line. The sizing bench adds the study's ideal sources at the corner's study optimum, the drive, the 1 MOhm load and the 10 pF hold capacitor, and is solved by the same shooting as the study.

### 7.2 Sweep and pick

`tandem-sizer size --step chain -j 7` swept every combination of the grid below at tt with the study's tt optimum (PMOS 0.15 V, M1 0.3901 V) and the record's limiter on the output, over the study's power grid, 198 candidates and 6,389 points in 15 min 41 s on 7 cores. Its table is `designs/rect915_1meg/chain.tsv`.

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
| PMOS units and length | 16 x rect_stage_p_l050 (W 80 um, L 0.5 um) | 20 x rect_stage_p_l050 | 16 x rect_stage_p_l050 |
| NMOS units | 1 x rect_stage_n (W 2.25 um, L 0.35 um) | 2 | 2 |
| MIM units a capacitor | 8 (2 pF) | 16 | 8 |
| layout area (um2) | 9,223 | 17,381 | 9,228 |

The runner-up is within 1 point of the best but 5.2 um2 larger. It is the chain that the sweep without the limiter chose, so the limiter changed the pick by one NMOS unit. The reasons for the choice are read from the table as follows.

1. The 0.5 um length wins. At 0.35 um the window's lower edge is lowest at 3 units (-33.92 dBm with 2 NMOS units) and rises with more units (-32.09 dBm at 10, -30.58 dBm at 16, 1 NMOS unit, 8 MIM units), because the blocking current of a compensated 0.35 um unit is half its forward current at 100 mV (`doc/cells.md`, section 4.4). At 0.5 um the edge falls with units up to 20 (-34.88 dBm with 2 NMOS units) and rises again at 24 (-34.84 dBm), so the best lies inside the grid.
2. The capacitor barely matters before extraction. At every PMOS and NMOS count and every power, PCE from 8 to 24 MIM units differs by at most 0.91 point, so the smallest count of the grid wins. The grid keeps to 8 units and more, around the plan's 4 pF start, because the cells' schematics carry no diffusion areas. The node capacitance that divides a small coupling capacitor appears only in the extracted netlist, which is where a smaller capacitor must be judged.
3. With the limiter the window ends near -11.8 dBm for every candidate at 0.5 um, so the pick's 1-point test now runs from the lower edge to there. At 16 units of 0.5 um the chain with one NMOS unit falls 1.00 point below the best at -21 dBm and the chain with two 0.76 point at -28 dBm. One unit passes the test with no margin, and the pick takes it as the smaller layout.

The PCE of a point is known to about 0.4 % of its value, because the output has converged to 0.2 %, which is about 0.2 point at 50 %. Neighbouring points of one candidate scatter by that much against the best, so a candidate that falls within or outside 1 point by less than that is decided by the scatter, as the choice of one NMOS unit is.

### 7.4 Chosen chain at three corners

The chosen chain was solved without the limiter at every corner with that corner's study optimum (`designs/rect915_1meg/nodes.tsv`, from the same command), because the limiter's bounds are read from the chain alone (`doc/limiter.md`, section 3). The figures below are those of the record, in the delivered form of PCE. Sensitivity is the input power at which the output reaches 1 V, interpolated in dB. Its curves are plotted in `doc/chain_pce.svg`, and the DC average of every chain node at every power is in the record's `nodes` lines.

| corner | window (dBm) | peak PCE (%) at (dBm) | sensitivity for 1 V (dBm) |
|---|---|---|---|
| tt | -34.85 to -2 (end) | 80.26 at -4 | -25.73 |
| ss_cold | -32.41 to -2 (end) | 81.99 at -4 | -25.27 |
| ff_hot | -33.23 to -2 (end) | 73.07 at -5 | -25.40 |

The same chain with the limiter is in `doc/limiter.md` (section 5), and its node voltages are the record's `limited` lines, from which the dividers are sized.

### 7.5 Device currents

The forward and blocking currents of the chosen device groups at their corner's compensation are given below (`designs/rect915_1meg/currents.tsv`, from the same command, at `gmin` and `abstol` of 1e-18). The PMOS group is 16 units with its gate below its cathode by the PMOS optimum, and the NMOS group is one unit with its gate above `vss` by M1's optimum. Forward is at 50 and 100 mV from anode to cathode, and blocking at 1 V the other way.

| corner | PMOS forward 50 mV | PMOS forward 100 mV | PMOS blocking 1 V | NMOS forward 50 mV | NMOS forward 100 mV | NMOS blocking 1 V |
|---|---|---|---|---|---|---|
| tt | 175.6 nA | 964.9 nA | 173.8 nA | 167.9 nA | 781.6 nA | 70.1 nA |
| ss_cold | 114.2 nA | 758.2 nA | 91.26 nA | 151.3 nA | 910.9 nA | 45.38 nA |
| ff_hot | 769.3 nA | 3.301 uA | 979.6 nA | 298.4 nA | 1.146 uA | 160.7 nA |

### 7.6 Cost

The chain sweep's 6,191 warm points took a median of 294 and at most 2,940 timepoints, and its 198 cold points at -14 dBm a median of 2,450 and at most 6,174. Both are within the 8,000 and 20,000 of the budget.

## 8 Divider sizing

### 8.1 Element model

A divider is a string of elements from its drain node to `vss`, and every element is a group of leaf cells. A parallel element is N `div_seg` cells side by side (a stronger element), a stack element is N `div_seg_stack` cells in series whose gates all sit on the element's lower node, so that the stack acts as one long device (a weaker element), and a long element is N `div_seg_long` cells in series on one gate in the same way. `div_seg` and `div_seg_stack` are pfet_01v8_lvt of W 0.42 um and L 1 um, and `div_seg_long` is one of W 0.42 um and L 8 um, each with its own n-well on its source. Diode-connected cells in series are never used for one element. A segment is 1 um of channel, so one `div_seg_long` counts eight segments and one transistor.

Every cell is modelled by the interpolation of the EKV model with the prefactor and the slope factor of equation (1) of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II), I = I0 (F(xf) - F(xr)), where I0 = 2 n mu Cox (W/L) Vt², F(x) = ln(1 + e^x)², xf = (|Vgs| - Vth) / (2 n Vt) and xr = xf - |Vds| / (2 Vt). In weak inversion F(x) becomes e^(2x), and the form becomes equation (1) times (1 - e^(-|Vds|/Vt)). n, Vth, mu and Cox are those of the fit at the corner (section 4) of the cell's own length, the flavour `pfet` for the 1 um cells and `pfet_long` for `div_seg_long`, rounded to four digits as the fit file holds them. A parallel element shares its current evenly. A stack is solved from its lowest segment up, each segment's gate on the element's lower node, so the lowest segment is diode-connected and each one above runs at the gate voltage of all those below it. A divider's current is found by bisection in ln(I) until its element drops add up to the drain voltage.

The compensating element is the first element of dividers A to E, from the cathode of M2 to M6 to its tap, and the last of divider F, from M1's tap to `vss`. Divider F runs from n2, n4 or n6, whichever the search finds best.

### 8.2 Search and choice

`tandem::divider::search` tries, for each divider, every compensating element of the shapes below with 1 to 64 equal lower elements of one shape (20 counts), within the segment limit. A stack longer than six segments is drawn with `div_seg_long` cells, so the 1 um stacks stop at six. Its figures come from each shape's drop tabulated against ln(I) at 10 points a decade from 1e-24 to 1e-5 A at every corner, and the chosen dividers are solved again exactly for every figure of the record.

| element | shapes |
|---|---|
| parallel `div_seg` | 1, 2, 3, 4, 6, 8, 12, 16 |
| stack of `div_seg_stack` | 2, 3, 4, 6 |
| stack of `div_seg_long` | 1, 2, 3, 4 (8, 16, 24 and 32 segments) |

Each candidate is read at every whole dBm from -20 to -5 dBm over the chain node voltages with the limiter (the record's `limited` lines) at every corner. Its drift is the largest spread of its compensation over that range at any corner. The constraints are listed below.

| constraint | value |
|---|---|
| compensation at the band power, at each corner | inside that corner's band of the study (section 6.2), the PMOS band for A to E and M1's band for F |
| divider current at -20 dBm at ff_hot, all dividers together | at most 1 % of the load current, 20.8 nA |
| segments of all dividers | at most 300 |
| divider area | at most the 60,000 um2 of the area row less the chain with its capacitors, the limiter and the tap capacitors |
| divider current at every corner and power | at least 30 fA |

The match power is fixed by the match step, which is not built yet, so the band is read at the power of each corner's peak PCE with the limiter, inside the range: -20 dBm at tt, -18 dBm at ss_cold and -20 dBm at ff_hot (whose peak lies at -21 dBm). The least current is the project's own limit on the model. At ss_cold one diode-connected `div_seg` at 50 mV carries 8.6 fA of leakage that the element model leaves out (test divider_sim-4), so a divider must carry at least three times that for the prediction to hold.

The choice (`tandem::divider::choose`) keeps first the candidates of least band excess, the largest distance of any compensation outside its corner's band. Where a set of dividers holds every band this is zero. Where none does, the candidates within 10 mV of the least excess are kept, and the excess is printed and written into the record. Of those, the set with the least largest drift that holds the current, segment and area limits together is found by bisection over the drifts, and of the sets of that drift the one of least current. A divider step that cannot meet the current, segment, area or least-current limit stops with one line that names it, for example `divider: the dividers need at least 12 segments, more than the limit of 10` (test divider_sim-5).

### 8.3 Chosen dividers

The dividers below were chosen by the divider step of `tandem-sizer record -j 6` (17.6 s with the fit, on the tree of commit 38dcb07), whose figures are those of the record that `make record` rebuilds. The tap capacitors take the coupling capacitors' count, 8 mim_unit cells (2 pF), and the tap time constant is that capacitor over the conductance at the tap at -10 dBm.

| divider | drain | compensating element | lower elements | segments | transistors | tap time constant at tt, ss_cold, ff_hot (us) |
|---|---|---|---|---|---|---|
| A (M2) | n2 | stack of 3 | 2 stacks of 2 `div_seg_long` | 35 | 7 | 198.2, 46,210, 22.08 |
| B (M3) | n3 | stack of 6 | 3 stacks of 3 `div_seg_long` | 78 | 15 | 177.5, 18,430, 30.11 |
| C (M4) | n4 | stack of 3 | 5 `div_seg_long` | 43 | 8 | 170.7, 35,180, 18.99 |
| D (M5) | n5 | one `div_seg` | 6 `div_seg_long` | 49 | 7 | 99.02, 13,580, 12.78 |
| E (M6) | n6 | stack of 3 | 8 `div_seg_long` | 67 | 11 | 182.6, 36,340, 20.10 |
| F (M1) | n2 | one `div_seg_long`, last | 2 `div_seg_long` | 24 | 3 | 218.3, 41,770, 26.30 |

The dividers take 296 segments in 51 transistors and 490.8 um2. At -20 dBm they draw 412 pA together at tt, 0.255 pA at ss_cold and 13.31 nA at ff_hot, against the 20.8 nA limit, and the least current of any divider at any power is 53 pA at tt, 31 fA at ss_cold and 1.53 nA at ff_hot. The tap time constant spans more than two decades over the corners, as the design review's T2 foresaw, and is printed but not held.

The predicted compensation voltages and the drift over -20 to -5 dBm are given below, in V and mV.

| divider | tt at -20, -12.5, -5 dBm | drift tt | ss_cold at -20, -12.5, -5 dBm | drift ss_cold | ff_hot at -20, -12.5, -5 dBm | drift ff_hot |
|---|---|---|---|---|---|---|
| A (M2) | 0.1509, 0.2088, 0.2227 | 71.8 | 0.2059, 0.2973, 0.2995 | 94.8 | 0.0802, 0.1156, 0.1280 | 47.8 |
| B (M3) | 0.1771, 0.2449, 0.2716 | 94.5 | 0.2357, 0.3422, 0.3570 | 121.3 | 0.1025, 0.1465, 0.1700 | 67.5 |
| C (M4) | 0.1568, 0.2207, 0.2506 | 93.7 | 0.2109, 0.3076, 0.3260 | 115.1 | 0.0940, 0.1365, 0.1632 | 69.2 |
| D (M5) | 0.1384, 0.2043, 0.2366 | 98.3 | 0.2034, 0.3077, 0.3308 | 127.4 | 0.0608, 0.0977, 0.1227 | 61.9 |
| E (M6) | 0.1538, 0.2190, 0.2540 | 100.3 | 0.2089, 0.3073, 0.3312 | 122.3 | 0.0916, 0.1349, 0.1657 | 74.1 |
| F (M1) | 0.2057, 0.2676, 0.2828 | 77.1 | 0.2326, 0.3246, 0.3269 | 95.5 | 0.1641, 0.2132, 0.2305 | 66.4 |

The drift floor that the model allows under these limits is 127.4 mV, set by divider D at ss_cold, above the 100 mV of the vcomp_drift row. The row is judged on the extracted rectifier and stays pending, and its attempts under the out-of-reach rule are design changes.

The dividers before the long cell, of stacks of 1 um segments only, are compared below with those of this section, from the record of commit 3f21993 and the record of this change.

| figure | stacks of 1 um segments | with `div_seg_long` |
|---|---|---|
| divider transistors | 295 | 51 |
| segments | 295 | 296 |
| area (um2) | 1,124 | 490.8 |
| drift floor (mV) | 128.1 (D at ss_cold) | 127.4 (D at ss_cold) |
| band excess (mV) | 78.8 | 72.83 |
| current at -20 dBm at tt, ss_cold, ff_hot | 662 pA, 0.242 pA, 20.74 nA | 412 pA, 0.255 pA, 13.31 nA |
| least current at tt, ss_cold, ff_hot | 91 pA, 31 fA, 2.84 nA | 53 pA, 31 fA, 1.53 nA |

### 8.4 Bands

No set of dividers within the limits holds every band. The least band excess is 72.83 mV, set by divider B at ff_hot, and the compensations at the band power stand as follows: 0.138 to 0.177 V at tt inside 0.074 to 0.227 V, 0.260 to 0.298 V at ss_cold below the 0.330 V that the band starts at, and 0.061 to 0.103 V at ff_hot above the 0.030 V that it ends at. M1 sits inside its band at tt (0.206 V) and ss_cold (0.287 V) and 27 mV below it at ff_hot (0.164 V). The own test divider-19 holds the excess to zero, fails, and is listed as `misses:divider-19`.

The reason is the divider itself. In weak inversion every element of a string of one flavour drops Vth + n Vt ln(I / I0), so the threshold cancels between the compensating element and the rest, and the compensation follows the drain voltage, not the threshold. The bands ask for the opposite. From ff_hot to ss_cold the fitted Vth rises by 0.43 V, and the bands ask the compensation to rise by at least 0.30 V. Only lower elements driven into strong inversion, whose current depends far less on Vth, make the compensation track, and such elements carry more current at ff_hot than the 1 % limit and the 300 segments leave room for.

### 8.5 Tolerances

Every bench that contains a divider sets `gmin` and `abstol` from the record's `gmin_abstol` line of its corner. `abstol` is the decade at or below a tenth of the least divider current at that corner, and `gmin` the decade at or below `abstol` over the highest chain node voltage, so both stay a decade below the divider current. The record holds 1e-13 S and 1e-12 A at tt, 1e-16 S and 1e-15 A at ss_cold and 1e-11 S and 1e-10 A at ff_hot. Test divider_sim-2 solves divider A at ss_cold at -20 dBm (0.6977 V of drain) with these and with both a decade lower, and the compensation moves from 0.186382 V to 0.186399 V, against 1 mV allowed. Test divider_sim-3 checks the record's values against its least currents.

### 8.6 Model against ngspice

Test divider_sim-1 solves one divider of one `div_seg` over three stacks of sixteen at tt from 0.6 to 1.4 V of drain, by the model and by an ngspice DC sweep in 0.1 V steps. The model's compensation moves by 171.4 mV and ngspice's by 172.8 mV, within the 10 mV that the test allows. Test divider-1 holds the all-region form at one bias against a hand calculation, and divider-2 holds it within 1 % of equation (1) at 0.35 and 0.4 V below Vth, while divider-3 shows that it leaves equation (1) by more than 1 % at 0.25 V below Vth.

Test divider_sim-9 forces 1 pA through one diode-connected `div_seg_long` at tt in ngspice and solves equation (1) with the drain term, I0 exp((V - Vth) / (n Vt)) (1 - exp(-V / Vt)), for its drop with the fitted n, Vth and I0 of `pfet_long`: 57.34 mV by the law and 58.59 mV in ngspice, within the 5.41 mV that the fit's 2 % in n allows at that distance from Vth. Test divider_sim-10 holds one `div_seg_long` within 60 mV of the stack of eight `div_seg_stack` that it replaces at 0.1, 1, 10 and 100 nA at every corner (doc/cells.md, section 5.4). The largest differences are 41.75 mV at tt, 8.50 mV at ss_cold and 59.64 mV at ff_hot, each at 100 nA, so the two are not interchangeable, and the element model therefore fits each length on its own.

### 8.7 Length of the long cell

A rectifier timepoint costs about 10.8 us of one core for each divider transistor (section 12.8), so the lower elements, stacks of 8 to 16 segments of L 1 um, are drawn as cells of one longer channel. The kit's pfet_01v8_lvt has model bins at W 0.42 um with edges at L 1, 2, 4, 8 and 20 um, and a length on an edge was taken for each trial. The divider step was run on the committed tables with the long cell at each length, the fit of that length, the parallel shapes and 1 um stacks of 2, 3, 4 and 6 of section 8.2, and stacks of the long cell up to 32 um, by the procedures of `tandem::divider` from a script outside the repository on the code of this change. Its results are given below.

| long cell | stacks of the long cell | divider transistors | drift floor (mV) | band excess (mV) |
|---|---|---|---|---|
| none, 1 um stacks of 2 to 32 | none | 295 | 128.1 | 78.8 |
| L 2 um | 2, 3, 4, 5, 6, 8, 12, 16 | 156 | 136.5 | 70.09 |
| L 4 um | 1, 2, 3, 4, 6, 8 | 85 | 137.4 | 80.49 |
| L 8 um | 1, 2, 3, 4 | 51 | 127.4 | 72.83 |

L 8 um gives the least drift floor and the fewest transistors, and is the cell's length. The long device drops more than a stack of the same length of 1 um segments (test divider_sim-10), by an amount that differs over the corners, so the choice of length moves the search's outcome by more than the count of cells alone would suggest.

## 9 Netlist and proof

### 9.1 Rectifier netlist

`tandem-sizer netlist` writes the subcircuit `rectifier` with the ports `rf`, `out` and `vss` from the record under the build folder. It holds the chain of section 7, the limiter of `doc/limiter.md`, dividers A to F and their tap capacitors, every unit its own instance of a leaf cell with no m=. Element k of divider A is `MAk`, with its units `XMAk_1` and on, the node below it `a(k+1)` unless it is the tap, and the nodes inside a stack `ak_1` and on. The tap capacitors of A to E sit across the top element, their top plate on the tap (`XCA_1 g2 n2 mim_unit`), and that of F from `g1` to `vss`. `make views` copies the netlist to `netlists/rectifier.spice`, and a `[[rebuilt]]` entry compares it with the one that CI builds. In `signoff/rectifier.toml` the cell `rectifier` takes it as its schematic.

### 9.2 Proof bench

The command bench `proof` (`benches/proof.tcl`) serves the row vcomp_prediction. On the netlist that signoff gives it, it finds M1 to M6 by their model and their anode and cathode nets in either order on drain and source, and reads the one gate net that all units of each share. It runs the fit at the corner as the sizer does, then one ngspice run on signoff's header with the rectifier, `rf` on 0 V, and n1 to n7 and `out` forced to the record's voltages with the limiter at -20, -12.5 and -5 dBm, an operating point at each. The run takes the corner's `gmin` and `abstol` from the record, a `.nodeset` for every divider node from the model, and up to 5,000 Newton iterations (`itl1`), because at ss_cold ngspice's first operating point at femtoampere currents needs more than the default 100 and its gmin and source stepping then fail. The prediction is made in the same run from the record's elements, the fit and the forced drain voltages. The figure `proof.error_pct` is the largest difference over the six devices and three powers, in percent of the prediction.

### 9.3 Results

The figures below come from `signoff run signoff/rectifier.toml` in `make test` on the tree of commit 38dcb07, in `build/signoff/rectifier/spec/proof/`. `spec:vcomp_prediction/schematic` passes at every corner, with 3.929 % at tt, 5.019 % at ss_cold and 10.29 % at ff_hot against 15 %, where the dividers of 1 um segments gave 3.147 %, 5.105 % and 8.047 % (section 8.3 compares the two sets). The row itself stays pending until the extracted rectifier exists.

| device | tt predicted, simulated at -20 / -12.5 / -5 dBm (V) | ss_cold predicted, simulated (V) | ff_hot predicted, simulated (V) |
|---|---|---|---|
| M1 | 0.2057, 0.2057 / 0.2676, 0.2676 / 0.2828, 0.2828 | 0.2326, 0.2326 / 0.3246, 0.3246 / 0.3269, 0.3269 | 0.1641, 0.1641 / 0.2132, 0.2132 / 0.2305, 0.2305 |
| M2 | 0.1509, 0.1529 / 0.2088, 0.2084 / 0.2227, 0.2218 | 0.2059, 0.2110 / 0.2973, 0.3007 / 0.2995, 0.3029 | 0.0802, 0.0852 / 0.1156, 0.1231 / 0.1280, 0.1365 |
| M3 | 0.1771, 0.1808 / 0.2449, 0.2462 / 0.2716, 0.2728 | 0.2357, 0.2428 / 0.3422, 0.3468 / 0.3570, 0.3610 | 0.1025, 0.1088 / 0.1465, 0.1552 / 0.1700, 0.1800 |
| M4 | 0.1568, 0.1595 / 0.2207, 0.2197 / 0.2506, 0.2485 | 0.2109, 0.2207 / 0.3076, 0.3140 / 0.3260, 0.3319 | 0.0940, 0.0982 / 0.1365, 0.1441 / 0.1632, 0.1730 |
| M5 | 0.1384, 0.1348 / 0.2043, 0.1962 / 0.2366, 0.2284 | 0.2034, 0.2037 / 0.3077, 0.3045 / 0.3308, 0.3261 | 0.0608, 0.0656 / 0.0976, 0.1074 / 0.1227, 0.1353 |
| M6 | 0.1538, 0.1568 / 0.2190, 0.2181 / 0.2540, 0.2518 | 0.2089, 0.2194 / 0.3073, 0.3142 / 0.3312, 0.3373 | 0.0916, 0.0958 / 0.1349, 0.1428 / 0.1657, 0.1762 |

Divider F is three equal `div_seg_long` cells from n2 to `vss`, so each drops a third of n2 in the model and in ngspice alike, and M1's prediction holds exactly. The model reads low by up to 10.3 % at ff_hot (M5 at -5 dBm), where the lower cells run in moderate inversion, and by up to 4.8 % at ss_cold (M4 and M6 at -20 dBm), where the segments' leakage adds current that it leaves out.

### 9.4 Faults

The faults below are `[[fault]]` entries of `signoff/rectifier.toml`, each a patch in `tests/faults/` applied to a copy. The same run caught all four.

| fault | patch | expected to fail | caught |
|---|---|---|---|
| n_doubled | equation (1), its inverse and the all-region form take 2n in their exponent | spec:vcomp_prediction/schematic | 8.687 to 50.64 %, at two corners of three |
| n_doubled_equation | the same patch | the command `tclsh tests/all.tcl -pending /dev/null tests/equation1.test` | exit 1, `FAILED: equation1-2` |
| ma0_widened | the netlist writer puts ten copies of MA0 side by side | spec:vcomp_prediction/schematic | 41.43 to 70.31 % at every corner |
| m3_gate_on_drain | the netlist writer ties the gate of every unit of M3 to n3 | spec:vcomp_prediction/schematic | 100 % at every corner |

Since `signoff/rectifier.toml` takes the layout, the three faults name `spec:vcomp_prediction` on the extracted netlist, and the builds of ma0_widened and m3_gate_on_drain run the tiler after the netlist writer, so that each patch reaches both views (`doc/layout.md`, section 2). In the signoff run of section 12.15 all three were caught on the extracted netlist: n_doubled with 27.36 to 154.7 %, ma0_widened with 19 to 70.11 % and m3_gate_on_drain with 100 % at every corner.

## 10 Power step

### 10.1 Bench

The command bench `step` (`benches/step.tcl`) serves the own row `power_step` of `signoff/rectifier.toml`, which holds every compensated PMOS gate below its cathode 5 us after the input steps from -5 to -18 dBm. Its figure `step.margin_mv` is the least, over M2 to M6, of the cathode's average over the last RF period above the gate's, and it must be at least 0 mV. The row guards the tap capacitors, which must sit across the top element so that a gate follows its cathode down when the power falls (design review S1).

The bench runs on signoff's netlist and header with an ideal sine at `rf`, the 1 MOhm load and the 10 pF hold capacitor, the `gmin` and `abstol` of the record's corner, and a parameter and an `.ic` for every chain node, tap and other divider node. It first finds the periodic steady state at -5 dBm with the rectifier's own method of section 12.1 (`tandem::rectifier::point`): the chain nodes n1 to n7, `out`, every tap and the drive amplitude are the Newton states, each with a finite-difference column of ngspice trials, and the other divider nodes are balanced by the element model of section 8.1 over each trial's waveforms. The element below the RF-carrying taps of B and D thereby gets the current that the RF drives through it (design review T4). The drive then steps to the -18 dBm amplitude of the record's `limited` line, and the run goes on for 4,575 periods (5 us) on the T/30 grid, from which the last period is read.

Until this issue the bench had a method of its own, the taps balanced with the inner nodes in a block outside Newton and solved in turn with the chain for up to 20 rounds. That block converged only at the loop's rate (design review V3), and it is gone.

### 10.2 Results

The figures below come from the `step` bench in `signoff run signoff/rectifier.toml` in `make test` on the tree of commit 38dcb07 (`build/signoff/rectifier/spec/step/CORNER/command.log`), on the committed netlist and record, beside those of the dividers of 1 um segments from the `.ci/run` of commit ac6c7a2.

| corner | timepoints | M2 (mV) | M3 (mV) | M4 (mV) | M5 (mV) | M6 (mV) | least before (mV) |
|---|---|---|---|---|---|---|---|
| tt | 137,356 | 177.7 | 314.7 | 244.7 | 276.8 | 260.4 | 175.9 |
| ss_cold | 137,356 | 265.2 | 438.5 | 313.1 | 413.9 | 324.9 | 255.0 |
| ff_hot | 137,356 | 95.24 | 175.7 | 150.4 | 123.3 | 159.7 | 87.1 |

Every gate stays below its cathode at every corner, by at least 95.24 mV (M2 at ff_hot). The point before the step starts from its committed state and takes no Newton iteration and 98 timepoints, and the other 137,258 are the 4,575 periods after the step. With the old method of rounds the least margins were 157.1 mV at tt, 242.5 mV at ss_cold and 67.7 mV at ff_hot, and solving the taps as Newton states raised each corner's M2 margin by 12.5 to 19.4 mV (on the dividers of 1 um segments). In `signoff run` the item `power_step/schematic` passes, and the row itself fails for want of a layout, as every row does before the extracted netlist exists; it stands in `signoff/pending` under the locked reason that the own power-step row waits for the rectifier's layout. Each corner's run is within the 145,000 timepoints that the budget counts for it.

## 11 Tests

The sizer's tests are tcltest files under `tests/` run by `make test`. Their inputs are in `tests/cases/`. The files are listed below.

| file | what it holds |
|---|---|
| design.test | the default design, its unit sizes against `cells/*.spice`, and every error line of the reader, with a bracketed command that must not run |
| ngspice.test | run folders, parallel runs, values and tables, and each failure: an ngspice error, a failed measure, a garbled, missing or twice-printed value, a missing or garbled table, a library section without its end, a missing R and C file |
| equation1.test | equation (1) and its inverse against a hand calculation at one bias, a round trip and bad currents |
| divider.test | the all-region form against a hand calculation and against equation (1) in weak inversion, element drops, the divider solve, garbled elements and drains, the root finder from a current of zero and past 20 V, the search's curves against the exact solve, the choice with unequal candidates in both orders, just inside and just outside the current and segment limits, the band excess, each limit that stops the choice, and the record's band excess (listed miss), the long element of one `div_seg_long` against one segment at eight times the current, the segments and transistors of each kind, a long cell of no whole number of segments and a fit without it, each failing, and the cell of each kind |
| divider_sim.test | the model's drift of one divider against an ngspice DC sweep, the one-decade tolerance test at ss_cold, the record's tolerances, a segment's leakage at ss_cold against the least current, a candidate just above and just below the least current, and the segment limit, the least current and a record without node voltages with the limiter, each stopping the step, one `div_seg_long` at 1 pA against equation (1) with the fitted n and I0, and against the stack of eight `div_seg_stack` from 0.1 to 100 nA at every corner |
| netlist.test | the rectifier writer's instances, no m=, divider elements and stacks, divider F's last element, the tap capacitors, the limiter, a fractional element and a record without divider lines, and a long element of two `div_seg_long` cells |
| step.test | the least margin of two unequal devices in both orders, a gate above its cathode, a missing waveform and no device |
| rectifier.test | the divider segments and inner nets of a small rectifier, a netlist without segments, the limiter stack's inner nodes and their shares of the output for two and three levels in both orders, a string that does not reach ground, a free net off the string and two levels below one net, each failing, parameter names, the balance of the other divider nodes without ripple against the divider solve and with ripple against a bisection, a missing waveform, the samples of a period, the fundamental of a sine with a phase and of a wave with DC and a harmonic against a hand calculation, the admittance of 5 kohm and 0.2 pF from their waveforms, the sense of B and G, too few samples and no voltage, and the record's match lines replaced twice, the channel length of each segment, a segment without one, the model constants by length with a length no fitted cell has, and the segments of a flat netlist found by their nets |
| rectifier_sim.test | the rectifier's steady state with its dividers at -20 dBm at ss_cold and ff_hot, cold from the record under an ideal drive, on the netlist of the build; one trial by start sources against one by `.ic` and `reset` from the same start, and a mismatch sample kept across trials (section 12.7) |
| states.test | the committed starting states: a state written and read back, a garbled value, a line of no known kind, another corner, power or load, a file without its power, a missing file, a node that the deck has no start source for, a state lacking nodes, a point without a committed state, and the list of states the benches need, and the nodes of a state of another netlist that the deck lacks |
| limits.test | the locked specification's rows read as data, a lower and an upper bound, a missing file, a garbled line with its number, a value of another kind, a row without a bound, a row not there and a file without rows |
| match.test | the L-section against a hand calculation and an ngspice AC run at 50 ohm within 1 %, Rp just above the source, bad inputs, the match file written and read back, each error line of the reader, a 75 ohm source, another band and a load the file lacks, SPICE values, the reflected share of the ff_hot admittance through the tt L-section by hand (15.54 %) and against the power balance of an ngspice AC run within 1 %, a matched admittance reflecting nothing, the admittance an L-section matches exactly inverting the L-section, a delivered point screened through a candidate by hand, an admittance under 50 ohm dropping its candidate with one line while the others go on, a sweep lacking a candidate power, the grid's ends and ratios, the fine grids closing on a stand-in screen's best point inside and beyond the span, the picks by least margin in both orders, within the spacing and among equals, the choice among candidates of three corners with unequal least margins in both orders and one just below another, delivered rows left out, a candidate that did not converge, garbled margins, the shortfall line, the least margin of each row just past its limit, a grid point's power, a corner the design lacks and no corner, a sweep process with a missing or garbled spec, and an unknown stage |
| match_sim.test | the screen of the committed delivered table's tt point at -18 dBm through the committed match against the point through the same parts under the source drive, on the netlist of the build |
| pce.test | the 3 dB grid, the window and peak of a tabulated curve in both row orders, a point at exactly 15 % and at 14.99 %, windows on either grid end and a peak on the end with their notes, the refinements, the printed lines, bad rows and counts, the sensitivity in both row orders, the benches without SIGNOFF_RLOAD, with a load the match file lacks, with a garbled load and with a match naming a corner the design lacks or no corner, each stopping with one line, the reflected share of a point by hand, the levels beyond a failed point that a match sweep may leave out just past each bound, and the grid levels a sweep left out, the start predicted from one and from two neighbours with a ratio just inside and just outside a quarter to four, a warm point that fails starting again cold under either drive with both attempts counted, or stopping where no folder is given, and a warm point that fails once the bench's count of timepoints is spent, which starts nothing cold, against one timepoint short of the count |
| proof.test | the device finder on a small netlist, with the gates of M2 and M3 swapped, with a unit of M2 on another gate, with M4 missing and with an instance short of a node, the deck, the compensation of a PMOS and of M1, the worst error of unequal rows in both orders, a gate on its cathode (100 %), bad predictions and values, and the bench without signoff's variables |
| fit.test | equation (1) samples in both sweep directions within 1 %, a curve into moderate inversion, the 2 % bound and the five-point least from both sides, the least n picked from either side, the 10 fA floor from both sides, bad samples, the model card, and the hand check of section 4.3 |
| sizer.test | the command at one corner and at all three in parallel, the divider step with its record, plots and printed figures, and its error lines, among them a missing ngspice, the fit printing the `pfet_long` flavour |
| newton.test | the Newton core on residuals written in Tcl: a linear system, two time constants a thousand apart, each convergence limit from both sides, a relative tolerance with a floor of 1 mV just inside and just past the floor at 0.1 V, from above and below, and just past 0.2 % at 5 V, a residual with no root, a singular Jacobian, a failed trial taken as a step that did not help, a solve whose every tried step fails, a warm point given a Jacobian wrong in one column that takes that column alone and one whose count runs out, a Jacobian of the wrong size, the stall rule with unequal steps in both orders and after a capped move, and the whole-Jacobian rule |
| steady.test | a slow node of 1 ms time constant from below and above, a point that does not converge, the study bench at 0 V against the uncompensated chain (design review R1), a settled point held for 1,000 periods, a dead ngspice process, a garbled value, an ngspice error and a last period off the grid, a point held to a count of timepoints one above its runs before the last (it ends) and at that count (it fails with the count named), and counts that are not whole numbers above zero; the slow node held by a start source against the same node by `.ic`, a state without its start source, the commands of both forms, and a trial's count as the rise of ngspice's count, with a count that falls or is missing |
| power.test | available and delivered power of a resistive load on the 50 ohm source against a hand calculation |
| study.test | the window on a tabulated curve in both sweep directions, the 15 % limit from both sides, grid ends, two pieces in both orders, the optimum pick with two unequal windows and with a tie in both orders, the band in both orders, bad tables, and the record reader |
| stress.test | devices found by model name through subcircuits, an unknown kind, sines across a capacitor and a device against a hand reading, the larger of two unequal devices in both orders, a wiring capacitor at 5.5 V, no MIM capacitor, with each device's parameters |
| limiter.test | the limiter netlist, bad counts, an onset just inside and just outside each bound, the onset, upper and lower bounds against hand calculations, the choice in both orders, validity, and the 90 % crossing of an RC step against a hand calculation |
| chain.test | the netlist writer's instance counts, no m=, 0 and fractional units, the cell area against signoff's figure, the pick with two candidates within 1 point in both orders, 0.99 and 1.01 points below the best, a tie broken by peak, a table of another chain, the sensitivity, and the chain at the study's sizes against the study bench at -20 dBm (second simulation) |
| layout.test | the floorplan of the small record (every instance once, no overlap), two boxes a hair apart, abutted and overlapping in both orders, the area of two placed cells against their box by hand, an instance of no group, a netlist without the rectifier and a line that is not an instance, the command's placements read back from the written cell on a record with parallel elements, a record with a garbled element, the layouts of one unit a device and of the small record judged by signoff's lvs, and the floorplan picture of a hand-written cell against its extent by hand, with a rotated instance, an empty cell and a missing one |

## 12 Match and the pce and sens benches

### 12.1 Steady state with the dividers

`tandem::rectifier` solves the rectifier netlist (chain, limiter and dividers) in periodic steady state, with the load, the 10 pF hold capacitor and either an ideal sine at `rf` that sets the power the chain takes, or a sine behind 50 ohm and the L-section of the match at a fixed available power. The Newton states are the chain nodes n1 to n7 and `out`, every tap (the gates of M1 to M6, M1's gate among them), the drive amplitude under the ideal drive, and under the source drive the voltage at `rf` and the shunt inductor's current at t = 0, because the L-section rings for several periods after a start from rest. Every state has a finite-difference column of ngspice trials, because chain and dividers form a loop that converges only at the loop's rate without the taps' columns (design review V3). A tap's residual is the period-averaged net current of its divider segments from the element model of section 8.1 over the trial's waveforms; a chain node's is its change over the trial's last period. The other divider nodes (283 in today's netlist) are held in ngspice at fixed levels through a Newton solve, so that a trial is a function of its state alone, and balanced by the element model on every trial's waveforms. A round ends when Newton converges, and the next round holds the other nodes at the levels balanced on the solution, until none moves by 1 mV (at most 8 rounds). Every voltage state moves by at most 0.1 V a Newton step, because at ss_cold above -15 dBm the odd nodes and their AC-coupled taps drift together along a direction that the trials barely see, and larger steps there carried M3's tap above its cathode.

Every net of the rectifier is held at t = 0 but two: the inner nodes l1 and l2 of the limiter's stack, which no divider, chain node or ground holds. `tandem::rectifier::stack` finds them as the nodes of the string of diode-connected levels from `out` to ground, and each starts at its share of the output, (n - k) / n for node k of n levels (two and one thirds of `out` today), because the levels are identical with their bodies on their sources (tests rectifier-15 to rectifier-20). Left free, they made a trial's operating point fail at ss_cold near -24 dBm, where the stack carries femtoamperes: the first failed trial of the second sweep of section 12.4 failed with every operating-point setting tried, and with l1 and l2 held at two and one thirds of its `out` of 0.711 V it converged in 379 iterations and 1.07 s, ending its three periods at 0.7115 V (a run by hand of that trial's deck).

A trial's operating point takes ngspice's default of 100 direct Newton iterations before gmin stepping, not the proof bench's 5000, because every divider node is held at t = 0 here (by its `.ic` when this was measured, by its start source since section 12.7). At ss_cold and -24 dBm the direct iterations of a trial ran out at 5000 before gmin stepping converged: two such trials took 46.8 and 61.8 s of ngspice with that limit, and 2.6 s (limit 50) and 3.1 s (limit 100) to the same output within 1e-11 V, on this machine under the load of other runs. At tt, at ff_hot and at ss_cold near -3 dBm the direct iterations converged within 50, so the limit left those trials as they were (runs by hand of trials' decks from the sweep's logs, read with ngspice's `rusage`).

A point has converged when the step of the output is within 0.2 % of the output or 1 mV, whichever is larger, and every other voltage step within 1 mV (tests newton-12 to newton-14). The floor of 1 mV on the output is new with this section's sweep run: through the match at ss_cold the output falls to 15 mV at -27 dBm, 5 mV at -30 dBm and 0.1 to 0.3 mV at -33 dBm, where 0.2 % asked for steps under 1 uV and the output's Newton steps wandered between 16 and 290 uV for twelve iterations (a probe of the -18 dBm match's sweep from -18 to -33 dBm with each iteration's largest step printed, `tandem::newton::ratio` redefined in the probe only). With the floor, the warm point at -27 dBm through the -15 dBm match converged in 11 iterations and 18,054 timepoints, where it had failed and started again cold (95,366 timepoints) in the runs of the previous code. Above 0.5 V of output the rule is the old one. Below it, the output is held to 1 mV, and PCE goes with the square of the output, so a point's PCE may move by twice 1 mV over its output: 0.6 % of itself at 0.35 V, the lowest output at a window edge in this document (the delivered form's lower edge at tt, -30.84 dBm, where 15 % of 0.82 uW into 1 MOhm is 0.35 V), or 0.09 points of its 15 %.

A cold point through the match starts from a point solved first under the ideal drive at the same (available) power, in an ngspice process of its own. Its chain and taps start the source drive, and the L-section starts from the rectifier's admittance at that point. Started from the record's study line instead, the point at ff_hot and -18 dBm had not converged after more than 400 trials, with the L-section still ringing, and with the bridge it converged in 3 iterations (runs by hand from `tandem::match::sweep_row` through a provisional match of the 1 MOhm load at -18 dBm).

### 12.2 Match step

`tandem-sizer match` reads the committed tables of the match sweep (`designs/rect915_1meg/match_rows.tsv` and `match_candidates.tsv`) and takes for each load the confirmed candidate with the largest least row margin over its corners (section 12.10). Where that candidate is the L-section of one corner's admittance at one power, the step solves one point of that load at that corner and power under the ideal drive, from its committed state; where it is a point of the grid of parts, it takes the parts as the candidate table holds them. From the fundamentals of the voltage and current at `rf` over the point's last period it reads the rectifier's admittance G + jB, and from it the L-section to 50 ohm at the design's band of 915 MHz (`tandem::match::lsection`): a shunt inductor at the rectifier, which only adds negative susceptance and so matches any Cp once Rp = 1/G is above 50 ohm, and a series capacitor at the source, which also blocks DC from the antenna. Both parts are ideal and off chip. The step writes `build/match/rect915_1meg.tcl`, which `make views` copies to `designs/rect915_1meg/match.tcl`, and the `match` lines of the record. The match file names for each load its candidate, the corner and power of the admittance it was rebuilt from (or corner `grid` and power `none`, with the Rp and Cp that its parts match exactly), so that CI rebuilds the parts from the same point (design review W1). Signoff's `rebuilt` check holds the committed file to the one that CI rebuilds. Each load has its own match: the 1 MOhm load over every corner and the stretch loads of 500 and 300 kOhm at tt, as the rows are judged.

Until this section's change the step took the L-section of the tt admittance alone, at the candidate power of -21, -18 or -15 dBm with the largest least margin through it (section 12.4): each candidate was swept through the source at every corner. `tandem-sizer match --sweep` (`make match-sweep`, outside CI) now runs in three stages, each reading the tables of the stages before it from the build folder (`--stage delivered|screen|confirm` runs one): the delivered-form sweeps, the screen of every candidate from them, and the confirming sweeps (section 12.10). Each sweep runs in a tandem-sizer process of its own with a copy of the record and netlist, ss_cold first because its sweeps are the longest: in one Tcl process the element model of eight sweeps kept that process busy while the ngspice processes waited, and a tt sweep took twice its time alone. The margin of a sweep is the least of its peak PCE above 30 % in points, its window above 12 dB in dB, and the sensitivity row's -18 dBm above the level that gives 1 V, in dB. A sweep that does not converge is written as a row of `none`, and no choice takes its candidate.

### 12.3 Benches

The command bench `pce` (`benches/pce.tcl`) runs on signoff's netlist and header with the load `{rload}` of the row, the 10 pF hold capacitor, and a sine behind 50 ohm through the L-section of that load from `designs/rect915_1meg/match.tcl`. The match file must be for the design's band and for a 50 ohm source, and it is read before anything is simulated, so that a missing, garbled or foreign file stops the bench with one line. PCE is the DC load power over the source's available power V² / (8 x 50) for a peak amplitude V. The bench solves a 3 dB grid from -36 to -3 dBm: from the committed state at -18 dBm (section 12.7; cold, section 12.1, where none is committed), up to -3 dBm and then down to -36 dBm, each point warm from its neighbours, and then one point at each interpolated window edge and one at the vertex of the parabola through the largest point and its neighbours. It prints `peak_pct`, `range15_db` and its timepoints; a window edge on the end of the grid is printed as that end, and a note names it as a bound. It also prints, for each of its points, the share of the available power that the rectifier and L-section reflect (`pce: reflected ...`, a line signoff reads no figure from): one less the power the point takes at `rf` over the available power (`tandem::pce::reflected`, test pce-37). The L-section's parts are lossless, so over a period of the steady state the power into the series capacitor is the power it passes to `rf`; the bench reads it at `rf`, where the steady state already measures it. A warm point starts from its neighbours' solutions moved to its power: through one neighbour by the square root of the power step, through two by the ratio of their values where that lies between a quarter and four and both share a sign, and along the straight line in dB otherwise (tests pce-27 to pce-29). Holding every ratio between a quarter and four and every value that changes sign instead was tried and made the warm point at -6 dBm at ss_cold through the -21 dBm match fail from its start, where the straight line had converged in 5 iterations. A warm point through the match is held to 16 Newton iterations (12 before section 12.7) and no relaxation run. Where a warm point fails, under either drive, it starts again cold: through the bridge of section 12.1 under the source drive, and from the record's start under the ideal drive, so that a delivered-form sweep no longer stops at its first failed point. Its row counts the timepoints of both attempts and of every round of each (tests pce-30 to pce-33, with stand-ins for the point and the bridge). A second warm attempt from the nearer neighbour's own solution before the cold start was tried and dropped: at ss_cold and -3 dBm through the -18 and -21 dBm matches it failed as well and cost about 22,000 timepoints each, and where the predicted start had failed in a trial's operating point, at -24 dBm (-21 dBm through the -15 dBm match), it failed in the same way in all four ss_cold sweeps (runs of `tandem-sizer match --row` from the sweep's row files, and the second run of section 12.4). In a sweep at ss_cold the warm point at -3 dBm through the tt match had not converged after more than 1,100 trials and one relaxation run, where the rectifier is far from matched; the same point under the ideal drive converged in 2 iterations. The bench `sens` (`benches/sens.tcl`) solves one point at `{pin_dbm}` through the same match, from its committed state (section 12.7), and prints `vout_v` and its timepoints. Both serve their rows in `signoff run` at every corner for 1 MOhm and at tt for the stretch loads.

The pce bench holds its whole sweep to 150,000 timepoints (`tandem::pce::budget`, set by `tandem::steady::hold`): every ngspice run of the bench's process, the bridges and cold restarts among them, counts against it, no run starts once it is spent, and a warm point that fails then stops the bench instead of starting again cold (tests steady-10, steady-11 and pce-34). At 4.3 ms a timepoint that is about 11 core-minutes, so that the one corner whose points fail and start again cold ends. It does not hold CI to its 60 minutes on two cores: a `.ci/run` of commit a7591d4 pinned to two cores (`taskset -c 6,7`), sharing the machine with a 6-core run for its first 45 minutes, had not ended after 64 minutes, with the pce runs of the stretch loads still running and the three step runs not started, so the benches' counts together passed CI's budget until the trials and starting states of section 12.7 cut them (section 12.8). The sweeps through the chosen matches took 68,430 to 105,188 timepoints at tt, ff_hot and the stretch loads, within the count, and 586,170 at ss_cold (section 12.4), where the bench therefore stops and its rows stay open; through the parts chosen over the corners the sweeps took 49,784 to 88,200 at tt, ff_hot and the stretch loads and 828,502 at ss_cold (section 12.10). The plan's budget counts 44,000 a run; the check that holds each bench to its line is not written yet (`unbuilt:sizer:steady_state`). The sweeps of `tandem-sizer match --sweep` run without the count.

### 12.4 Sweep and choice

This section is the run of the earlier step, which took the tt admittance alone (section 12.2); its tables `match_parts.tsv` and `match_rows.tsv` were replaced by those of section 12.10 and stay in the history of the repository. `make match-sweep` was run four times on 8 cores. The first two, on commits 7a1cb7d and 1b8430c, ended their tt and ff_hot rows but none at ss_cold: a trial's operating point failed near -24 dBm from every start, because the limiter stack's inner nodes were free (section 12.1). The third, on commit 58afeec with those nodes held, got past -24 dBm at ss_cold, but through the match its warm points failed in Newton from -27 dBm down, where the output falls to millivolts and the output's old tolerance of 0.2 % asked for steps of a few microvolts, and each started again cold; it was stopped after 50 minutes, once its tt and ff_hot rows had ended with the same figures as the first two runs. The fourth, on the code of this change with the output's floor of 1 mV (section 12.1), wrote the committed tables `designs/rect915_1meg/match_parts.tsv` and `match_rows.tsv` in 123 minutes. Every figure of this section is from that run's tables, which name each sweep's points and timepoints.

The L-section of each candidate, from one tt point under the ideal drive at the candidate power (`match_parts.tsv`), agrees with the first two runs' parts to within 1 %:

| load | power | Rp | Cp | shunt L | series C | timepoints | iterations |
|---|---|---|---|---|---|---|---|
| 1 MOhm | -21 dBm | 18.73 kohm | 0.1279 pF | 98.44 nH | 0.18 pF | 4,018 | 7 |
| 1 MOhm | -18 dBm | 12.59 kohm | 0.1271 pF | 87.46 nH | 0.2197 pF | 3,724 | 5 |
| 1 MOhm | -15 dBm | 7.615 kohm | 0.1299 pF | 73.64 nH | 0.2828 pF | 3,724 | 5 |
| 300 kOhm | -21 dBm | 12.88 kohm | 0.1357 pF | 85.95 nH | 0.2172 pF | 24,304 | 19 |
| 300 kOhm | -18 dBm | 8.867 kohm | 0.1367 pF | 76.16 nH | 0.262 pF | 25,872 | 21 |
| 300 kOhm | -15 dBm | 6.292 kohm | 0.1364 pF | 67.95 nH | 0.3114 pF | 14,700 | 12 |
| 500 kOhm | -21 dBm | 14.84 kohm | 0.133 pF | 90.43 nH | 0.2023 pF | 15,288 | 15 |
| 500 kOhm | -18 dBm | 10.48 kohm | 0.132 pF | 81.39 nH | 0.2409 pF | 13,230 | 12 |
| 500 kOhm | -15 dBm | 7.246 kohm | 0.1317 pF | 72.09 nH | 0.29 pF | 3,724 | 5 |

PCE in both forms for the 1 MOhm load, each sweep on the 3 dB grid from -36 to -3 dBm with its refinements (15 points): the available form through each candidate's L-section behind 50 ohm, and the delivered form under the ideal drive, with PCE over the power the rectifier takes. The margin is the least of the three rows' margins in their own units (section 12.2). The sensitivity is the input power that gives 1 V.

| corner | form | match power | peak PCE | window (15 %) | sensitivity | margin | timepoints |
|---|---|---|---|---|---|---|---|
| tt | delivered |  | 48.01 % at -19.9 dBm | 18.99 dB, -30.84 to -11.85 dBm | -25.02 dBm | 6.985 | 45,962 |
| tt | available | -21 dBm | 47.67 % at -19.88 dBm | 15.25 dB, -27.39 to -12.14 dBm | -24.5 dBm | 3.254 | 66,186 |
| tt | available | -18 dBm | 46.88 % at -19.19 dBm | 13.84 dB, -25.87 to -12.03 dBm | -23.89 dBm | 1.835 | 64,038 |
| tt | available | -15 dBm | 41.82 % at -18.26 dBm | 12.02 dB, -23.94 to -11.91 dBm | -23.12 dBm | 0.02361 | 71,700 |
| ff_hot | delivered |  | 30.5 % at -21 dBm | 15.84 dB, -29.29 to -13.46 dBm | -24.25 dBm | 0.503 | 36,260 |
| ff_hot | available | -21 dBm | 22.79 % at -19.41 dBm | 9.377 dB, -23.89 to -14.52 dBm | -22.7 dBm | -7.21 | 68,906 |
| ff_hot | available | -18 dBm | 25.29 % at -19.71 dBm | 10.59 dB, -24.69 to -14.1 dBm | -23.09 dBm | -4.707 | 68,308 |
| ff_hot | available | -15 dBm | 27.6 % at -19.87 dBm | 11.91 dB, -25.63 to -13.72 dBm | -23.41 dBm | -2.401 | 68,430 |
| ss_cold | delivered |  | 46.78 % at -17.92 dBm | 15.24 dB, -25.99 to -10.75 dBm | -23.65 dBm | 3.24 | 153,166 |
| ss_cold | available | -21 dBm | 46.42 % at -17.82 dBm | 12.94 dB, -23.86 to -10.92 dBm | -23.06 dBm | 0.9382 | 279,466 |
| ss_cold | available | -18 dBm | none | | | | 0 |
| ss_cold | available | -15 dBm | 39.55 % at -16.22 dBm | 9.754 dB, -20.52 to -10.77 dBm | -20.96 dBm | -2.246 | 586,170 |

The stretch loads at tt, in the same form and units:

| load | form | match power | peak PCE | window | sensitivity | margin | timepoints |
|---|---|---|---|---|---|---|---|
| 500 kOhm | delivered |  | 47.39 % at -16.01 dBm | 18.3 dB, -26.68 to -8.381 dBm | -21.67 dBm | 3.67 | 81,438 |
| 500 kOhm | available | -21 dBm | 44.65 % at -16.22 dBm | 16.56 dB, -25.41 to -8.856 dBm | -21.63 dBm | 3.626 | 83,230 |
| 500 kOhm | available | -18 dBm | 47.02 % at -16.1 dBm | 15.51 dB, -24.23 to -8.722 dBm | -21.36 dBm | 3.364 | 93,378 |
| 500 kOhm | available | -15 dBm | 46.84 % at -15.71 dBm | 14.24 dB, -22.84 to -8.596 dBm | -20.86 dBm | 2.239 | 109,182 |
| 300 kOhm | delivered |  | 46.47 % at -13.48 dBm | 17.94 dB, -23.72 to -5.785 dBm | -19.28 dBm | 1.28 | 94,472 |
| 300 kOhm | available | -21 dBm | 39.56 % at -13.41 dBm | 16.87 dB, -23.33 to -6.454 dBm | -19.17 dBm | 1.172 | 106,730 |
| 300 kOhm | available | -18 dBm | 44.07 % at -13.73 dBm | 16.2 dB, -22.47 to -6.27 dBm | -19.21 dBm | 1.208 | 105,188 |
| 300 kOhm | available | -15 dBm | 46.23 % at -13.6 dBm | 15.23 dB, -21.36 to -6.129 dBm | -18.94 dBm | 0.945 | 111,348 |

The step takes for the 1 MOhm load the -15 dBm match, whose least margin over the corners is -2.40, set by ff_hot's peak PCE of 27.60 % against the row's 30 %; the -21 dBm match leaves -7.21, set by ff_hot too, and the -18 dBm match is not taken because its ss_cold sweep did not converge, while its ff_hot margin is -4.71. ss_cold pulls the other way, because its Rp is the highest: its least margin is -2.25 through the -15 dBm match (a window of 9.75 dB) and 0.94 through -21 dBm, and the points of the -18 dBm match's failed sweep down to -33 dBm give -0.02 (read from its log through `tandem::pce::figures`). So no candidate meets every corner's rows: through each, ff_hot misses peak_pce and pce15_range, and through the chosen one ss_cold misses pce15_range as well. A match between the corners' L-sections is the next match issue's, and the dividers' share of ff_hot's loss the divider issue's (design review U5, W2). For 500 kOhm the step takes the -21 dBm match (least margin 3.63) and for 300 kOhm the -18 dBm match (1.21); both stretch loads meet their rows at tt through every candidate.

Through the chosen match the fixed parts cost tt 6.19 points of peak PCE and 6.96 dB of window against the delivered form, ff_hot 2.90 points and 3.92 dB, and ss_cold 7.23 points and 5.49 dB. At ss_cold the window's lower edge moves from -25.99 dBm delivered to -20.52 dBm, because the tt L-section of -15 dBm leaves the rectifier's higher Rp at ss_cold unmatched at low power: through it the output is 0.26 V at -24 dBm and 15 mV at -27 dBm, where the delivered form gives 0.92 and 0.50 V.

The ss_cold sweeps through the match are the costly ones: 279,466 timepoints through the -21 dBm match and 586,170 through the -15 dBm match, against 64,038 to 71,700 at tt and 68,308 to 68,906 at ff_hot, and the sweep through the -18 dBm match failed at -36 dBm, where the warm point failed and its cold restart did not converge in 30 iterations (a row of `none`, which counts 0 timepoints; the points it solved down to -33 dBm print 411,186 timepoints in its log, besides its first point's bridge and the failed point). In each, the warm points at -12, -6 or -3 dBm fail in Newton (at -3 dBm the odd chain nodes settle 0.5 to 0.8 V below the prediction from -6 dBm) and start again cold at 25,180 to 71,460 timepoints, and below the window, where the output is under a millivolt, the warm points at -30 to -36 dBm fail too and their cold restarts took 72,414 to 256,486 timepoints each: there the chain nodes sit in deep subthreshold at -40 C, a trial of three periods barely sees them, and Newton's steps of those nodes wander by 10 to 170 mV (the probe of section 12.1). Those points carry no figure of the rows (their PCE is under 0.001 %), but the grid asks for them. The pce bench in CI therefore holds its sweep to a count (section 12.3), and the cheaper trials of the next steady-state issue take up these points.

### 12.5 Figures in signoff

The figures below come from `signoff run signoff/rectifier.toml` on the build of this change, run on 6 cores (`taskset -c 2-7`) beside the last rows of the sweep run, with a match file of the same parts as the committed `designs/rect915_1meg/match.tcl`, written from the sweep's part rows before its tables were complete (the file that `make match` writes differs only in its header line). Each figure is read from the bench's `command.log` under `build/signoff/rectifier/spec/`.

| bench | load | corner | figures | timepoints |
|---|---|---|---|---|
| pce | 1 MOhm | tt | peak 41.82 %, window 12.03 dB | 64,518 |
| pce | 1 MOhm | ff_hot | peak 27.61 %, window 11.92 dB | 67,010 |
| pce | 1 MOhm | ss_cold | none: the count of 150,000 was spent at -3 dBm, after the warm points at -12 and -6 dBm had failed and started again cold | 150,018 |
| pce | 500 kOhm | tt | peak 44.66 %, window 16.57 dB | 87,966 |
| pce | 300 kOhm | tt | peak 44.07 %, window 16.20 dB | 120,534 |
| sens | 1 MOhm | tt | 2.558 V at -18 dBm | 6,206 |
| sens | 1 MOhm | ff_hot | 2.027 V | 7,652 |
| sens | 1 MOhm | ss_cold | 2.262 V | 25,732 |
| sens | 500 kOhm | tt | 1.800 V | 15,708 |
| sens | 300 kOhm | tt | 1.209 V | 28,232 |

The item sensitivity_1v/schematic passes at every corner. peak_pce/schematic and pce15_range/schematic pass at tt (pce15_range by 0.03 dB) and fail at ff_hot, and at ss_cold the bench gives no value; both items stand in `signoff/pending` with these figures and the sweep's ss_cold figures (39.55 % and 9.75 dB). The stretch rows of 500 and 300 kOhm are met at tt. The figures agree with the sweep's rows through the same parts to within 0.01 point and 0.01 dB, but the timepoints do not: the same sweep took 71,700 timepoints at tt, 68,430 at ff_hot, 83,230 at 500 kOhm and 105,188 at 300 kOhm in the sweep run. The two runs differ in their header and cell files (signoff's, against those the match step writes itself); what moved the iteration counts was not looked into. The 300 kOhm sweep is within 30,000 timepoints of the count.

### 12.6 Cost of a point

The counts below are for the budget's recount (design review V3). A match point is one tt point under the ideal drive (`match_parts.tsv`): 3,724 timepoints for 1 MOhm at -15 dBm, 15,288 for 500 kOhm at -21 dBm and 25,872 for 300 kOhm at -18 dBm, 44,884 in all for the step in CI, where the budget counts 8,000 for one tt point: each stretch load takes a match of its own, and the points of the lower loads converge more slowly. In `make views` of this change the three points ran in parallel for 7 minutes (the 300 kOhm point from 09:31:34 to 09:38:20 by its files' times), about 16 ms a timepoint, against the 4.3 ms of a point in a process of its own: one Tcl process balances the other divider nodes of all three points, as in the first sweep design of section 12.2. The bench points at -20 and -5 dBm were solved cold, as the sens bench does, through the 1 MOhm match of -15 dBm by `tclsh benches/steady/cost.tcl CORNER -20 -5`, one process a corner: the bridge under the ideal drive, then the point through the match. The points at tt and ff_hot and at ss_cold and -20 dBm ran on the code of commit 58afeec, before the output's floor of section 12.1, which does not act above 0.5 V of output, and the point at ss_cold and -5 dBm on the code of this change.

| corner | -20 dBm bridge | -20 dBm through the match | -5 dBm bridge | -5 dBm through the match |
|---|---|---|---|---|
| tt | 3,822 | 6,490 (5 iterations, 2 rounds) | 2,254 | 21,594 (12 iterations, 3 rounds) |
| ss_cold | 40,572 | 14,750 (10 iterations, 3 rounds) | not printed | failed: no convergence in 30 iterations, the last step 7.77e5 times its tolerance, after 2,182 trials and 284,214 timepoints |
| ff_hot | 6,860 | 2,360 (2 iterations, 2 rounds) | 3,626 | 10,620 (8 iterations, 2 rounds) |

The budget counts 8,000 timepoints for a cold point and 3,000 for a warm one. Cold points through the match took 9,220 to 55,322 timepoints at -20 dBm and 14,246 to 23,848 at -5 dBm at tt and ff_hot, and at ss_cold and -5 dBm the point through the match failed (cost.tcl prints a level's bridge only once its point has converged, so the bridge's count of that level is not known), so every line with a cold first point exceeds its count at ss_cold, as the plan's section 8 expects before committed starting states exist; the five sens runs of section 12.5 took 83,530 timepoints against the line's 40,000.

Of each trial of the rectifier with its 295 divider segments at tt, ngspice's `reset` took 0.25 to 0.29 s and the transient of 3 periods 0.32 to 0.40 s on this machine, so about 45 % of a trial re-reads the circuit to take the new `.ic` values; the element model's balance of the other divider nodes took 0.19 s from the record's levels and 0.04 s from the previous trial's.

### 12.7 Trials without re-reading the circuit, the Jacobian's columns and committed states

Section 4.1 of the plan changed with this step. A trial of the rectifier no longer sets its start by `alterparam` on about 300 `.ic` parameters followed by `reset`, which re-reads the whole circuit. Each forced node (the chain nodes, the taps and the other divider nodes) has a DC source `Vic_PARAM` of its own, joined to the node by a behavioural current `Bic_PARAM NODE ic_PARAM I = (time <= 0) ? V(NODE,ic_PARAM) : 0`, which conducts only in the operating point and releases the node at the first step (`tandem::rectifier::deck`). The limiter stack's inner nodes are held at their share of the output's source the same way. Under the source drive the voltage at `rf` is set by a behavioural voltage source in the inductor's branch and the inductor's current by a behavioural current source across it, both zero after t = 0 (design review W3). A trial sends `alter vic_PARAM dc = VALUE` for every start that changed, and `alter @vrf[sin]` or `alter @vsource[sin]` for the drive's amplitude and phase, and runs the transient without `reset` (tests steady-12 to steady-15). ngspice counts timepoints on from the last run when nothing resets it, so a trial's count is the rise of ngspice's count (test steady-16). A state whose source is missing from the deck stops the bench with one line naming its node (test steady-13). The `.ic` form stays as `starts ic` of the setup for the benchmark below and test rectifier_sim-3.

From the record's start at tt and -18 dBm under the ideal drive, one trial each way gave 2.668159 V and 2.668162 V of output, and every node's change over the last period within 0.1 uV of the other's, at 98 timepoints each (test rectifier_sim-3). Under the source drive the `.ic` form's pwl sources fall to zero within 1 fs, which forces a breakpoint and 118 timepoints a trial, where the behavioural sources fall over the first step of 36 ps and a trial takes 98; from the same unsolved start the two trials' changes of the odd chain nodes differed by up to 2.2 mV (a probe from the record's start at -18 dBm), because the two forms start the L-section's ring slightly apart, and the solved points agree as below. A mismatch sample drawn when the circuit is read stays the same sample across trials that alter their starts: the trial from the record's start, another start, and the first again gave the same figures, unlike the nominal device's (test rectifier_sim-4 with `MC_MM_SWITCH=1`).

A warm point starts with its neighbour's Jacobian (or the committed one below), updates it by Broyden's rank-one steps, and takes finite-difference columns again only for the states whose steps stop shrinking (`tandem::newton::stalled`): a state outside its tolerance whose step is above what half the last move leaves of the last step. A move capped to a tenth of its step leaves 95 % of it, so that a state crossing a wide distance in capped moves is not taken for a stale column: without that share the first probe of the tt point at -15 dBm renewed 9 to 13 of its 16 columns at most iterations and took 11,858 timepoints, and with it 7,154 (runs of the probe outside the project). A step that never makes the weighted residual fall still renews the whole Jacobian. Tests newton-15 to newton-21 hold the rule: a Jacobian three times too large in one column converges taking that column alone, the same point with its count run out fails, the point's own Jacobian takes no column, and the rule before this section (`renewal whole`, the whole Jacobian where the largest step stops shrinking) is kept for the benchmark. With columns a warm point takes more iterations of fewer trials each, so the pce bench allows a warm point 16 iterations instead of 12 (section 12.3).

Every bench's first point starts from a committed steady state of its corner, load, drive and power in `designs/rect915_1meg/states/` (design review W5): the match step's tt point of each load, the power step's -5 dBm point at every corner, and for every pce and sens run through the committed match the pce bench's first level of -18 dBm, which is also the sensitivity rows' level, with one state a grid step either side (-21 and -15 dBm), so that the first warm point of each direction has two neighbours. A state file holds the Newton states, the other divider nodes' levels, the source's phase and the Jacobian, and names its corner, load, drive, power and match (`lib/tandem/states.tcl`). `make states` (`tandem-sizer states`, outside CI) solves each from the committed state, or cold where none exists. A file that is garbled, names another corner, load, drive or power, or holds a node that the deck has no start source for, stops the bench with one line (tests states-2 to states-8); a node of the deck that the file lacks starts cold and the Jacobian is left out, and a missing file starts the point cold, each with a note (states-9, states-10). A Monte Carlo sample is to start from the nominal state of its corner; no bench runs samples yet (issue of the comp bench).

A stale state costs iterations, never the answer. The benchmark's case `stale` (same run as below) solved the tt point at -18 dBm first through the L-section of the -18 dBm candidate of `match_parts.tsv` (87.46 nH, 0.2197 pF), from the committed state through today's match (784 timepoints, 2 iterations, 2.6149 V), wrote that point as a state, and solved the point through the committed match (73.63 nH, 0.2829 pF) from it: 490 timepoints and 2 iterations to 2.558550 V, against 2.558932 V from the committed state in one trial, 0.07 of the tolerance apart. The rebuild of the states of commit 2602446 was another such run: the match step's L-sections moved in their fourth digit when its tt points started from their committed states (section 12.2), and every pce and sens state through the earlier parts converged through the new ones in 0 to 2 iterations (`make states`, 3,528 timepoints for the 21 states).

The benchmark `tclsh benches/steady/trials.tcl` solves the pce sweep at tt through the committed 1 MOhm match both ways in one run, each in a tclsh of its own: `before` as the bench solved it before this section (starts by `.ic` and `reset`, the whole Jacobian renewed, the first point cold from the record) and `after` as it solves it now. Its run of 25 December on the code of commit 2602446, on two cores of its own (`taskset -c 0,1 ... -j 2 before after stale`) beside a signoff run on five others, gave the figures below, each point's count being its own Newton solve (the cold first point's bridge of 3,724 timepoints is in the sweep's total only).

| level (dBm) | before: timepoints, iterations | after: timepoints, iterations |
|---|---|---|
| -18 | 2,486, 3 (cold) | 98, 0 (committed) |
| -15 | 8,968, 9 | 98, 0 (committed) |
| -12 | 944, 5 | 2,058, 6 |
| -9 | 5,192, 5 | 1,372, 4 |
| -6 | 590, 2 | 2,842, 3 |
| -3 | 2,714, 4 | 1,960, 3 |
| -21 | 4,956, 6 | 98, 0 (committed) |
| -24 | 4,960, 7 | 5,782, 10 |
| -27 | 5,310, 8 | 3,234, 6 |
| -30 | 9,794, 7 | 6,762, 7 |
| -33 | 9,440, 8 | 10,780, 12 |
| -36 | 7,906, 8 | 10,878, 11 |
| window and peak, three points | 3,658 | 3,234 |
| sweep, every run | 70,642 in 605 trials | 49,196 in 502 trials |

A trial took 1.280 s before (1.129 s of it in ngspice) and 0.957 s after (0.806 s), a ratio of 0.748 (0.714 for ngspice), and the sweep's timepoints fell to 0.696 of before. A trial of 118 timepoints became one of 98, and a timepoint's ngspice time fell from 9.57 to 8.22 ms; the element model's balance of the other divider nodes, in Tcl, took the remaining 0.15 s a trial both ways. These times are under the load of the signoff run beside it. On an otherwise idle machine a probe of twenty trials each way on the deck of a tt pce run (one ngspice process each, the same start altered each time, outside the project) took 0.63 s a trial with `reset` and 0.36 s with the sources, a ratio of 0.57. At the twelve grid levels the two sweeps agreed within 0.563 of the tolerance (0.2 % of the output or 1 mV) and 0.028 points of PCE. In an earlier run of the benchmark on seven busy cores, before the states at -21 and -15 dBm and the share of capped moves above, the two sweeps differed at -27 dBm by 1.59 times the tolerance (0.30828 and 0.30986 V), within the sum of the two solves' tolerances.

Through the committed match the pce sweep at tt took 49,196 timepoints in this run and the same in the signoff run of the bench table below, against the budget's 44,000. The points above 3,000 are the low-power ones, -24, -30, -33 and -36 dBm (5,782 to 10,878 each), where the output is 0.76 V down to 4 mV: the output's steps there stay near its 1 mV floor for several iterations, and every iteration that renews columns costs 1 to 17 trials. At ss_cold and at the stretch loads the sweep is longer, for the points named in section 12.8.

The hard points of the plan's probe are cases of the same benchmark (`cold_ss_cold_-20`, `cold_ff_hot_-20`, `cold_ss_cold_-25`, `bridge_ss_cold_-24` and `ss_cold`). Their run of 25 December from 12:27 ran seven cases at once on eight cores, on the code of this section without the states at -21 and -15 dBm and with a warm point held to 12 iterations, not 16:

| case | before this section | this run |
|---|---|---|
| ss_cold, -20 dBm, cold from the record under the ideal drive (test rectifier_sim-1) | 40,572 timepoints (section 12.6) | 58,008 timepoints, 42 iterations, output 1.929 V |
| ff_hot, -20 dBm, the same (test rectifier_sim-2) | 6,860 | 5,096, 10 iterations, 1.733 V |
| ss_cold, -25 dBm, cold under the ideal drive | no answer within 25 minutes (the plan's probe) | 47,914, 42 iterations, 0.750 V |
| ss_cold, -24 dBm, the cold restart through the match (bridge and point) | no answer within 15 minutes (the plan's probe) | 56,440, 13 iterations, 0.2635 V, 1.744 % |
| ss_cold, -24 dBm, warm through the match from -21 dBm | failed in a trial's operating point (the plan's probe) | 7,644, 11 iterations |
| ss_cold, -3 dBm, warm through the match from -6 dBm | failed in 12 iterations, cold restart 71,460 (the plan's probe, through the -18 dBm tt match) | 1,078, 3 iterations |

Every hard point converged. In the same run's ss_cold sweep the warm points at -12, -9, -27 and -30 dBm failed in 12 iterations, 158 to 569 times their tolerance, and started again cold: -12 and -9 dBm took 12,936 and 26,460 timepoints that way, -27 dBm 79,470 (output 15 mV), and the cold restart at -30 dBm was stopped unfinished at 13:25, to leave the machine to the two-core CI run of section 12.8, with 141,896 timepoints spent before it. So the pce bench reaches -36 dBm at ss_cold only through cold restarts of 50,000 to 80,000 timepoints each below -24 dBm, and within its count of 150,000 it does not (section 12.8).

### 12.8 Bench cost in CI

This section is the recount of the band form; section 12.11 recounts the budget on the warped form.

The table gives every bench's timepoints as the `.ci/run` of commit 2602446 measured them, on a clean clone with an empty HOME pinned to two cores (`taskset -c 0,1`), beside its line in the plan's budget (section 8). The run ended in 2,699 s (45 minutes) with SIGNOFF OPEN and 346 tests passed; for its last 15 minutes `make states` of the next commit ran on two other cores of the machine. Its parts: the main job up to the match step took 45 s, the own tests 16 minutes on one core beside signoff, and signoff's benches 2,628 s.

| part | plan's line, timepoints | measured in the run |
|---|---|---|
| record, L-section from one tt point, netlist | 8,000 | the match step: 3 points from their committed states, 98 each |
| sens | 5 x 8,000 = 40,000 | 98 at each of the five runs (490), from the committed states |
| pce | 5 x 44,000 = 220,000 | tt 49,196; ff_hot 34,594; 500 kOhm 40,082; 300 kOhm 59,878; ss_cold stopped at its count of 150,000 (150,022 run): 333,772 |
| power step | 3 x 145,000 = 435,000 | 137,356 at each corner (98 for the point before the step from its committed state, 137,258 for the 4,575 periods after it): 412,068 |
| proof | operating points only | operating points only |
| unit tests | 6 core-minutes | 16 minutes on one core; tests rectifier_sim-1 and rectifier_sim-2 solve their cold points (58,008 and 5,096 timepoints in the benchmark run of section 12.7, the same code path) |
| comp, comp Monte Carlo, stress, startup, steady-state repeat | 1,198,000 | not built yet |

The pce runs above their line are tt (49,196), 300 kOhm (59,878) and ss_cold. At tt the points above 3,000 are -24, -30, -33 and -36 dBm (section 12.7). At 300 kOhm the warm point at -9 dBm failed in 12 iterations, 3.99 times its tolerance, in a signoff run of the code before the warm limit of 16, and started again cold for 15,974 timepoints; in this run, with 16 iterations, that point converged warm in 14 iterations and 8,134 timepoints; the points above 3,000 are the climb from -12 to -3 dBm (4,116 to 8,134 each, 8 to 14 iterations), where the limiter takes the output at that load, and -24 to -33 dBm and the window's upper edge near -6 dBm (3,234 to 9,212). At ss_cold the warm points at -12 and -6 dBm failed in 16 iterations (24.9 and 143 times their tolerance) and started again cold, the first for 25,284 timepoints, and the count ran out in the second, so the sweep gave no figure and its rows stay open. The states of the next commit hold every pce level at ss_cold but -3 dBm (section 12.9).

### 12.9 States at every ss_cold level

At ss_cold the pce bench's warm points through the match fail and start again cold at 13,000 to 80,000 timepoints each (sections 12.7 and 12.8), so `tandem-sizer states` holds a state at every level of the pce grid there for the 1 MOhm load (`tandem::states::every_level`). It solves its states in walks, one ngspice process each: under the source drive, for each load and corner, up from the pce bench's first level of -18 dBm and, seeded by it, down, each level from its committed state where one exists, else warm from the walk's points before it with the Newton core's own limits (30 iterations and three relaxation runs), else cold; a point that fails from a committed or warm start starts again cold (`tandem::states::walk`, test states-12). Its run of 25 December from 14:04 on two cores, beside the last part of the CI run of section 12.8, solved the ss_cold levels as follows (timepoints, iterations, output).

| level (dBm) | walk | timepoints, iterations | output |
|---|---|---|---|
| -12 | up, warm | 12,642, 18 | 3.476 V |
| -9 | up, warm | 4,214, 8 | 3.618 V |
| -6 | up, warm | 23,128, 30 | 3.752 V |
| -3 | up, warm from -6 dBm: failed in 30 iterations and three relaxation runs, 1.1e4 times its tolerance; then cold, the bridge under the ideal drive in 38 trials: failed in 30 iterations and three relaxation runs, 128 times its tolerance, at 15:20 | not committed | |
| -24 | down, warm | 11,074, 13 | 0.2624 V |
| -27 | down, warm | 6,468, 11 | 15.25 mV |
| -30 | down, warm, with relaxation runs | 144,722, 99 | 0.37 mV |
| -33 | down, warm, with relaxation runs | 104,844, 75 | 39 uV |
| -36 | down, warm, with relaxation runs | 55,068, 38 | 2.85 uV |

The states from -36 to -6 dBm are committed; -3 dBm has none, and `make states` fails on it with the sizer's line naming its folder, after copying the states it solved (`signoff/pending`, `unbuilt:sizer:steady_state`). The pce bench at ss_cold run by hand at 14:25 (`benches/pce.tcl` with signoff's environment of the CI run of section 12.8, on the states committed then, -12 to -6 and -24 and -27 dBm among them) solved -18 to -6 dBm from their states at 98 timepoints each, and at -3 dBm the warm point failed in 16 iterations, 5.69 times its tolerance, and its cold restart spent the rest of the count. So the bench at ss_cold still stops at its count before the sweep ends, now at -3 dBm, and its rows stay open with the match sweep's figures. The lower levels, whose warm points took 6,468 to 144,722 timepoints in the walk, start from their states once the sweep reaches them.

### 12.10 Match chosen over the corners

Every source-drive figure of this section was solved with the drive at the band and 30 steps a period, which section 12.11 replaces by the warped form, with the match chosen again in it.

The parts of the L-section are off chip and fixed over the corners, so they are chosen for the block's worst corner, not its typical one (section 3.5 of the plan, design review W1 and W2). The match step of section 12.2 took the L-section of the tt admittance alone; through the tt L-section of -18 dBm a probe put 15.0 % of the available power back at ff_hot and 5.0 % at ss_cold at -18 dBm. `tandem-sizer match --sweep` now chooses each load's parts over its corners in three stages (`tandem::match::sweep`), each writing its tables under `build/match/rect915_1meg/`, which `make match-sweep` copies beside the design as `match_delivered.tsv`, `match_candidates.tsv`, `match_screen.tsv`, `match_rows.tsv` and `match_points.tsv`:

1. **Delivered form.** The pce sweep of section 12.3 under the ideal drive, for each load at each of its corners (the 1 MOhm load at tt, ss_cold and ff_hot, the stretch loads at tt). Each point holds the power the rectifier takes (its level), its output and PCE, and the admittance G + jB at the fundamental at `rf` (`tandem::pce::solve` now returns it).
2. **Screen.** The candidates are the L-sections of every corner's admittance at -24, -21, -18 and -15 dBm (named by corner and power, such as `ss_cold-24`), reaching down to the window's lower edge, and grids of parts spanning them. Every candidate is judged at every corner from the delivered points alone: each point is taken as the same steady state driven through the candidate, so its available power is the power it takes over the share that the L-section passes, one less the squared magnitude of the reflection coefficient of the impedance into the series capacitor (`tandem::match::reflected`), and its PCE falls by that share (`tandem::match::screen`). The window, peak and 1 V level of the screened points give the candidate's margin at the corner as in section 12.2, and its least margin over the corners ranks it. An admittance whose Rp is at or below 50 ohm, which this L-section cannot match, drops its candidate with one line while the others go on (test match-27).
3. **Confirmation.** The best three screened candidates of each load, no two within 5 % of each other in both parts, are swept through the source at every corner of the load, each sweep in a process of its own, and the confirmed candidate with the largest least margin is the load's match (`tandem::match::choose`, tests match-33 to match-37). Each point of these sweeps keeps the share of the available power reflected, read as one less the power the point takes at `rf` over the available power (`match_points.tsv`). The row table's notes name each load's choice and, where its least margin is below zero, by how much it falls short of every corner's rows.

At ss_cold a point above the window through the match fails often: in the first confirmation run, stopped and restarted for the table changes below, two or three warm points of each of the three sweeps between -12 and -6 dBm failed and started again cold, and the cold restart at -6 dBm through `f1.0-02-00` failed in 30 iterations (53.3 times its tolerance), which made the whole sweep a row of `none`, although no figure of the rows depends on that point. A sweep of the match step (never the pce bench of signoff, which fails with the point) therefore leaves out the levels beyond a point that fails after its cold restart, where the point solved before it in that direction lies beyond the largest PCE so far with PCE under 15 % and, going down, an output under 1 V (`tandem::pce::spare` and `tandem::pce::left_out`, tests pce-38 and pce-39): above the window's top the limiter holds the output and PCE falls 1 dB for each dB of input, and below its foot PCE and output fall with the input, so the peak, both edges of the window and the 1 V level lie between solved points. The row table names those levels in its column `spared` and counts their attempts in its timepoints.

The grids. Near a match the reflected share grows with the square of the detuning, so a candidate between two corners' L-sections can reflect less at each than either exact one does at the other (design review W2). A grid over the parts themselves was tried first: 13 shunt and 13 series values from the least to the greatest of the exact L-sections' parts, then fine grids of 9 a side around the best point. Over the parts the least margin runs along a narrow ridge, the parts that match some admittance between the corners', and falls by several points across it within a few per cent of either part: on the coarse grid of the 1 MOhm load (steps of 5.8 % in the shunt inductor and 9.2 % in the series capacitor) it was -3.1 at the best point and -8.5 to -19.3 at the four points one step off it, and the fine grids ended at -1.07 after three walks along the ridge (a run of the screen stage on the delivered table below, on the code before this change's grid). Each pair of parts matches exactly one admittance (`tandem::match::matched`, the inverse of `tandem::match::lsection`, test match-25), so the grids are now laid out by that admittance: the coarse grid takes 13 values a side of Rp and of Cp in equal ratios over the exact L-sections' admittances, and each of three fine grids 9 values a side spanning a step of the grid before it either side of the best point so far; a fine grid whose best point lies on its edge is centred again on it at the same step, up to four times, before the next one refines it (`tandem::match::candidates`, tests match-44 and match-45 with a stand-in screen). The same delivered table then gave a least margin of -0.858 for the best screened candidate. Every candidate of both kinds is a pair of shunt and series values; a grid candidate is named `grid-I-J` or `fL.W-I-J` by its grid, walk and indices, and its Rp and Cp are those it matches exactly.

The match file names each load's candidate, the corner and power of the admittance it was built from, or corner `grid` and power `none` for a grid point, and `tandem-sizer match` (in CI) rebuilds the parts from the same: from one point at that corner and power under the ideal drive, from its committed state, or as the candidate table holds a grid point (design review W1). A match file naming a corner the design lacks, or no corner, stops the pce and sens benches with one line (tests match-41, pce-35 and pce-36). Issue 17's divider search ranks its sets through a match chosen by the same procedures.

The run. `make match-sweep`'s three stages were run on 8 cores, the confirmation on the code of commit 2a08b26 (the next commit only moves code between procedures) and the delivered stage and the screen on earlier states of the same change: the delivered sweeps could not yet leave out a failed level (none of the five failed one), and the screen's tables were written before two changes that leave them as they are (a rerun of the screen on the later code wrote the same tables but for their header's command line, and the picks it printed moved to the ones the confirmation takes from the rounded tables): the delivered stage from 16:56 to 17:17 (`-j 5`), the screen in about a second, and the confirmation from 18:05 to 20:04 (`-j 8`), of which the three ss_cold sweeps alone ran the last 80 minutes. Every figure below is from the tables it wrote, committed as `designs/rect915_1meg/match_*.tsv`. The delivered sweeps took 43,218 timepoints at tt, 35,770 at ff_hot and 134,734 at ss_cold for 1 MOhm, and 70,748 and 61,054 for 500 and 300 kOhm.

The exact L-sections and their screened margins at each corner (the screen table holds all 1,256 candidates, 424 of 1 MOhm and 416 of each stretch load):

| load | candidate | shunt L | series C | Rp | Cp | tt | ss_cold | ff_hot | least |
|---|---|---|---|---|---|---|---|---|---|
| 1meg | tt-24 | 107.9 nH | 0.1514 pF | 26.43 kohm | 0.1293 pF | 5.396 | 2.052 | -9.283 | -9.283 |
| 1meg | tt-21 | 98.4 nH | 0.1801 pF | 18.71 kohm | 0.1279 pF | 4.235 | 1.169 | -6.628 | -6.628 |
| 1meg | tt-18 | 87.43 nH | 0.2198 pF | 12.58 kohm | 0.1272 pF | 2.564 | -0.149 | -3.913 | -3.913 |
| 1meg | tt-15 | 73.65 nH | 0.2828 pF | 7.616 kohm | 0.1299 pF | 0.2602 | -2.123 | -1.692 | -2.123 |
| 1meg | ss_cold-24 | 121 nH | 0.1223 pF | 40.49 kohm | 0.1279 pF | 5.607 | 3.049 | -14.82 | -14.82 |
| 1meg | ss_cold-21 | 108.8 nH | 0.1513 pF | 26.48 kohm | 0.1271 pF | 4.882 | 2.255 | -10.75 | -10.75 |
| 1meg | ss_cold-18 | 98.63 nH | 0.1834 pF | 18.04 kohm | 0.1239 pF | 2.77 | 0.4284 | -8.945 | -8.945 |
| 1meg | ss_cold-15 | 84.34 nH | 0.2363 pF | 10.89 kohm | 0.1235 pF | 1.266 | -0.9441 | -5.197 | -5.197 |
| 1meg | ff_hot-24 | 84.84 nH | 0.2178 pF | 12.81 kohm | 0.1397 pF | 0.619 | -2.734 | 0.0406 | -2.734 |
| 1meg | ff_hot-21 | 78.96 nH | 0.245 pF | 10.13 kohm | 0.1394 pF | 0.2812 | -2.708 | 0.4697 | -2.708 |
| 1meg | ff_hot-18 | 71.03 nH | 0.2893 pF | 7.278 kohm | 0.1386 pF | -0.6399 | -3.224 | -0.3288 | -3.224 |
| 1meg | ff_hot-15 | 61.57 nH | 0.3532 pF | 4.9 kohm | 0.1418 pF | -2.67 | -4.968 | -3.222 | -4.968 |
| 500k | tt-24 | 100.9 nH | 0.1676 pF | 21.58 kohm | 0.1325 pF | 3.551 |  |  | 3.551 |
| 500k | tt-21 | 90.43 nH | 0.2022 pF | 14.84 kohm | 0.133 pF | 3.636 |  |  | 3.636 |
| 500k | tt-18 | 81.39 nH | 0.2409 pF | 10.48 kohm | 0.132 pF | 3.441 |  |  | 3.441 |
| 500k | tt-15 | 72.07 nH | 0.2901 pF | 7.241 kohm | 0.1317 pF | 2.628 |  |  | 2.628 |
| 300k | tt-24 | 97.3 nH | 0.1779 pF | 19.18 kohm | 0.1335 pF | 0.7994 |  |  | 0.7994 |
| 300k | tt-21 | 85.95 nH | 0.2172 pF | 12.88 kohm | 0.1357 pF | 1.192 |  |  | 1.192 |
| 300k | tt-18 | 76.18 nH | 0.2619 pF | 8.873 kohm | 0.1368 pF | 1.215 |  |  | 1.215 |
| 300k | tt-15 | 67.94 nH | 0.3114 pF | 6.289 kohm | 0.1364 pF | 0.9734 |  |  | 0.9734 |

Through the tt L-section of -18 dBm (`tt-18`) the ff_hot admittance at -18 dBm (G 1.374e-4 S, B 7.968e-4 S) reflects 15.03 % (test match-22). No exact L-section reaches a least margin above -2.12 (`tt-15`); the best grid point screened to -0.858 (`f3.0-06-06`). The confirmed candidates, each swept through the source at every corner, with the delivered form's figures beside them and each row's screened margin:

| load | candidate | corner | form | peak PCE | window (15 %) | sensitivity | margin | screened margin | timepoints | spared |
|---|---|---|---|---|---|---|---|---|---|---|
| 1meg | delivered | ff_hot | delivered | 30.47 % at -20.94 dBm | 15.82 dB, -29.28 to -13.46 dBm | -24.25 dBm | 0.47 |  | 0 | - |
| 1meg | f1.0-02-00 | ff_hot | available | 28.3 % at -20.45 dBm | 12.61 dB, -26.48 to -13.87 dBm | -23.75 dBm | -1.696 | -0.8567 | 57918 | - |
| 1meg | f1.0-08-07 | ff_hot | available | 28.49 % at -21 dBm | 13.2 dB, -27.23 to -14.03 dBm | -23.96 dBm | -1.506 | -0.9802 | 49784 | - |
| 1meg | f3.0-06-06 | ff_hot | available | 28.4 % at -21 dBm | 12.82 dB, -26.76 to -13.95 dBm | -23.84 dBm | -1.597 | -0.8577 | 60368 | - |
| 1meg | delivered | ss_cold | delivered | 46.77 % at -17.92 dBm | 15.25 dB, -25.99 to -10.74 dBm | -23.65 dBm | 3.251 |  | 0 | - |
| 1meg | f1.0-02-00 | ss_cold | available | 42.13 % at -17.1 dBm | 11.1 dB, -21.91 to -10.81 dBm | -21.86 dBm | -0.8993 | -1.014 | 916792 | -6;-3 |
| 1meg | f1.0-08-07 | ss_cold | available | 39.61 % at -17.04 dBm | 11.47 dB, -22.34 to -10.87 dBm | -22.12 dBm | -0.529 | -1.035 | 828502 | -6;-3 |
| 1meg | f3.0-06-06 | ss_cold | available | 41.56 % at -17.17 dBm | 11.42 dB, -22.25 to -10.84 dBm | -22.07 dBm | -0.5848 | -0.8564 | 845758 | -6;-3 |
| 1meg | delivered | tt | delivered | 48.04 % at -19.9 dBm | 18.96 dB, -30.81 to -11.85 dBm | -25.01 dBm | 6.963 |  | 0 | - |
| 1meg | f1.0-02-00 | tt | available | 45.56 % at -18.97 dBm | 13.67 dB, -25.65 to -11.98 dBm | -23.82 dBm | 1.672 | 1.869 | 54684 | - |
| 1meg | f1.0-08-07 | tt | available | 44.95 % at -19.22 dBm | 14.36 dB, -26.39 to -12.04 dBm | -24.1 dBm | 2.359 | 2.403 | 88200 | - |
| 1meg | f3.0-06-06 | tt | available | 45.9 % at -19.17 dBm | 14.12 dB, -26.12 to -12 dBm | -23.99 dBm | 2.121 | 2.28 | 63602 | - |
| 300k | delivered | tt | delivered | 46.45 % at -13.48 dBm | 17.93 dB, -23.72 to -5.788 dBm | -19.28 dBm | 1.281 |  | 0 | - |
| 300k | f1.0-01-00 | tt | available | 43.45 % at -13.7 dBm | 16.32 dB, -22.61 to -6.296 dBm | -19.22 dBm | 1.222 | 1.23 | 83300 | - |
| 300k | f1.0-06-03 | tt | available | 42.23 % at -13.63 dBm | 16.57 dB, -22.92 to -6.349 dBm | -19.24 dBm | 1.239 | 1.243 | 77028 | - |
| 300k | grid-07-09 | tt | available | 40.45 % at -13.47 dBm | 16.81 dB, -23.23 to -6.419 dBm | -19.21 dBm | 1.214 | 1.219 | 105154 | - |
| 500k | delivered | tt | delivered | 47.39 % at -16.02 dBm | 18.31 dB, -26.69 to -8.383 dBm | -21.67 dBm | 3.671 |  | 0 | - |
| 500k | f1.0-03-00 | tt | available | 43.65 % at -16.22 dBm | 16.72 dB, -25.62 to -8.892 dBm | -21.63 dBm | 3.629 | 3.644 | 70070 | - |
| 500k | f1.0-08-00 | tt | available | 42.23 % at -16.18 dBm | 16.96 dB, -25.91 to -8.943 dBm | -21.62 dBm | 3.619 | 3.631 | 63308 | - |
| 500k | grid-07-08 | tt | available | 45.25 % at -16.22 dBm | 16.41 dB, -25.24 to -8.825 dBm | -21.58 dBm | 3.582 | 3.615 | 61054 | - |

The step chose for 1 MOhm `f1.0-08-07`, a shunt inductor of 88.48 nH and a series capacitor of 0.2076 pF, which match 14.08 kohm and 0.135 pF exactly. Its least margin is -1.506, set by ff_hot's peak PCE of 28.49 % against the row's 30 %: no confirmed candidate meets every corner's rows, and the best falls 1.51 points short at ff_hot. Its ss_cold margin is -0.53 (a window of 11.47 dB against 12 dB) and its tt margin 2.36. Through the tt L-section of -15 dBm, the match before this change, the sweep of section 12.4 gave a least margin of -2.40 (ff_hot 27.60 %, ss_cold 9.75 dB). In the delivered form ff_hot peaks at only 30.47 %, so no match can give ff_hot more than 0.47 points of margin on its peak; the fixed parts cost ff_hot 1.98 points of peak and 2.62 dB of window, tt 3.09 points and 4.60 dB, and ss_cold 7.16 points and 3.78 dB. For 500 kOhm the step chose `f1.0-03-00` (92.63 nH, 0.1944 pF; least margin 3.63) and for 300 kOhm `f1.0-06-03` (80.50 nH, 0.2408 pF; 1.24); both meet their rows at tt, as every confirmed candidate of theirs does.

The screen held against the confirming sweeps, every confirmed candidate at every corner (screened / swept):

| load | candidate | corner | peak PCE, screened / swept | window, screened / swept | 1 V level, screened / swept |
|---|---|---|---|---|---|
| 1meg | f1.0-02-00 | ff_hot | 29.14 / 28.3 % | 13.49 / 12.61 dB | -23.93 / -23.75 dBm |
| 1meg | f1.0-08-07 | ff_hot | 29.02 / 28.49 % | 14.03 / 13.2 dB | -24.09 / -23.96 dBm |
| 1meg | f3.0-06-06 | ff_hot | 29.14 / 28.4 % | 13.7 / 12.82 dB | -24.01 / -23.84 dBm |
| 1meg | f1.0-02-00 | ss_cold | 39.6 / 42.13 % | 10.99 / 11.1 dB | -21.78 / -21.86 dBm |
| 1meg | f1.0-08-07 | ss_cold | 36.63 / 39.61 % | 10.97 / 11.47 dB | -21.85 / -22.12 dBm |
| 1meg | f3.0-06-06 | ss_cold | 38.83 / 41.56 % | 11.14 / 11.42 dB | -21.91 / -22.07 dBm |
| 1meg | f1.0-02-00 | tt | 44.44 / 45.56 % | 13.87 / 13.67 dB | -23.85 / -23.82 dBm |
| 1meg | f1.0-08-07 | tt | 42.96 / 44.95 % | 14.4 / 14.36 dB | -24.01 / -24.1 dBm |
| 1meg | f3.0-06-06 | tt | 44.36 / 45.9 % | 14.28 / 14.12 dB | -24 / -23.99 dBm |
| 300k | f1.0-01-00 | tt | 42.89 / 43.45 % | 16.68 / 16.32 dB | -19.23 / -19.22 dBm |
| 300k | f1.0-06-03 | tt | 41.41 / 42.23 % | 16.79 / 16.57 dB | -19.24 / -19.24 dBm |
| 300k | grid-07-09 | tt | 39.38 / 40.45 % | 16.83 / 16.81 dB | -19.22 / -19.21 dBm |
| 500k | f1.0-03-00 | tt | 42.55 / 43.65 % | 17.21 / 16.72 dB | -21.64 / -21.63 dBm |
| 500k | f1.0-08-00 | tt | 40.92 / 42.23 % | 17.36 / 16.96 dB | -21.63 / -21.62 dBm |
| 500k | grid-07-08 | tt | 44.52 / 45.25 % | 16.9 / 16.41 dB | -21.61 / -21.58 dBm |

The screen reads ff_hot's peak 0.5 to 0.9 point high and tt's 1.1 to 2.0 points low, and ss_cold's 2.5 to 3.0 points low, so it does not rank the three confirmed candidates as their sweeps do: the screen put `f3.0-06-06` first and the sweeps `f1.0-08-07`, by 0.09 of ff_hot's margin. The screen takes each delivered point as the same steady state behind the L-section, with a pure sine at `rf`; through the L-section `rf` carries the rectifier's harmonics, and the steady state moves. Test match_sim-1 holds one point: the delivered tt point at -18 dBm through the committed parts screened to 39.55 % with 8.70 % reflected at -17.60 dBm, where the point through the parts gave 40.34 % with 5.34 % reflected, past the case's 3 points on the reflected share, and the case is a listed miss (`misses:match_sim-1`). The confirmation, not the screen, chooses.

The share of the available power reflected through the chosen 1 MOhm parts at each level of the pce grid (`match_points.tsv`, in per cent; ss_cold's sweep left out -6 and -3 dBm, where its point failed after its cold restart):

| corner | -36 | -33 | -30 | -27 | -24 | -21 | -18 | -15 | -12 | -9 | -6 | -3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 95 | 86.2 | 62.5 | 34.6 | 16.1 | 8.28 | 5.7 | 7.82 | 19.2 | 33.5 | 47 | 58.4 |
| ss_cold | 98.5 | 98.5 | 99.7 | 84.9 | 45.9 | 22.4 | 16 | 11.9 | 13.8 | 25.7 |  |  |
| ff_hot | 58.5 | 42.5 | 29.5 | 18.1 | 8.75 | 5.89 | 10.1 | 19.9 | 32.3 | 44.7 | 55.6 | 64.6 |

At ss_cold the rectifier's Rp is highest and the parts reflect 46 % at -24 dBm, which sets its window's foot at -22.34 dBm; at ff_hot they reflect 5.9 to 10 % from -21 to -18 dBm, around its peak. Through the stretch loads' parts at tt:

| load, corner | -36 | -33 | -30 | -27 | -24 | -21 | -18 | -15 | -12 | -9 | -6 | -3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 500 kOhm, tt | 92 | 75.8 | 41.9 | 15 | 3.65 | 1.16 | 4.1 | 11.3 | 23.7 | 37.8 | 50.7 | 61.4 |
| 300 kOhm, tt | 97.2 | 93 | 72.4 | 36.6 | 11.9 | 2.32 | 1.55 | 5.82 | 13.8 | 26.7 | 40.3 | 52.4 |

The pce and sens benches of a `signoff run` on the build of commit 2a08b26 (before the commit, on three cores with `taskset -c 5,6,7`, beside the end of the confirmation) ran through these parts: tt 44.95 % and 14.36 dB (42,336 timepoints), ff_hot 28.53 % and 13.21 dB (43,610), 500 kOhm 43.64 % and 16.73 dB (48,902), 300 kOhm 42.23 % and 16.57 dB (55,762), and every sens run 98 timepoints from its committed state, 2.584 V at tt, 1.995 V at ff_hot and 2.404 V at ss_cold at -18 dBm. At ss_cold the bench stopped at its count of 150,000 timepoints at -6 dBm, where its warm point failed and its cold restart took the rest of the count: `tandem-sizer states` solved every ss_cold level through these parts from the earlier states but -6, -3 and -36 dBm (-6 dBm failed from its committed state and again cold, which ended the walk to -3 dBm, and the run was stopped during -36 dBm's cold restart), so the committed states at -6 and -36 dBm are those through the earlier match. The rows peak_pce/schematic and pce15_range/schematic stay in `signoff/pending` with these figures. The match step in CI now runs no point: every load's choice is a grid point, rebuilt from the candidate table, where the step before solved three points of 98 timepoints each.

### 12.11 Warped form of the drive

Through the L-section the step of a thirtieth of a period biased every source-drive figure: the trapezoid rule gives each capacitor and inductor the reactance of a frequency 0.37 % above the band, which detunes the parts at their loaded Q near 16 by a share of the power that differs by corner (design review X1). Every transient through the L-section (the pce and sens benches, the confirming sweeps of the match step and `tandem-sizer states`), and every delivered-form sweep whose admittances the match screen reads, now runs its source at the band times x/tan(x), x = pi/30, with the step a thirtieth of that period and the parts at the band (`tandem::rectifier::form`, `doc/steady_state.md`, section 2.3). The study, the chain sweep and the power step run at the band. Each committed state names its form (`form warped 30` or, for the power step's points, `form band 30`), and a state of another form is reported stale (tests states-13 to states-15).

`make match-sweep` was run again in the warped form on commit da5391a on 6 cores, to choose the match by the same rule: the delivered stage and the screen from 23:45 to 00:09, and the confirmation from 00:09 to 02:44, of which the three ss_cold sweeps ran alone from about 00:50. They ran on the Newton core before section 12.12, so at ss_cold the sweeps through `f3.0-06-06` and `f1.0-02-00` left out -6 and -3 dBm and the two lowest levels, where their points failed after their cold restarts, and the sweep through `f1.0-07-06` left out -3 dBm; no figure of the rows depends on those levels (`tandem::pce::spare`). Every figure below is from the tables it wrote, committed as `designs/rect915_1meg/match_*.tsv`.

| load | candidate | corner | form | peak PCE | window (15 %) | sensitivity | margin | timepoints | spared |
|---|---|---|---|---|---|---|---|---|---|
| 1meg | delivered | ff_hot | delivered | 30.45 % at -21 dBm | 15.82 dB, -29.27 to -13.45 dBm | -24.25 dBm | 0.45 | 0 | - |
| 1meg | f1.0-02-00 | ff_hot | available | 29.06 % at -21 dBm | 13.13 dB, -26.98 to -13.85 dBm | -23.94 dBm | -0.9433 | 50176 | - |
| 1meg | f1.0-07-06 | ff_hot | available | 29.15 % at -21 dBm | 13.68 dB, -27.66 to -13.98 dBm | -24.12 dBm | -0.8499 | 50764 | - |
| 1meg | f3.0-06-06 | ff_hot | available | 29.16 % at -21 dBm | 13.46 dB, -27.37 to -13.92 dBm | -24.02 dBm | -0.8387 | 39200 | - |
| 1meg | delivered | ss_cold | delivered | 46.77 % at -17.92 dBm | 15.24 dB, -25.98 to -10.74 dBm | -23.65 dBm | 3.24 | 0 | - |
| 1meg | f1.0-02-00 | ss_cold | available | 40.44 % at -16.88 dBm | 10.88 dB, -21.7 to -10.82 dBm | -21.73 dBm | -1.118 | 786076 | -36;-33;-6;-3 |
| 1meg | f1.0-07-06 | ss_cold | available | 38 % at -16.68 dBm | 10.97 dB, -21.84 to -10.87 dBm | -21.81 dBm | -1.026 | 1160298 | -3 |
| 1meg | f3.0-06-06 | ss_cold | available | 39.56 % at -16.86 dBm | 11.04 dB, -21.89 to -10.84 dBm | -21.84 dBm | -0.9569 | 718562 | -36;-33;-6;-3 |
| 1meg | delivered | tt | delivered | 48.04 % at -19.9 dBm | 19.01 dB, -30.86 to -11.85 dBm | -25.01 dBm | 7.008 | 0 | - |
| 1meg | f1.0-02-00 | tt | available | 44.58 % at -18.87 dBm | 13.56 dB, -25.53 to -11.97 dBm | -23.77 dBm | 1.558 | 66150 | - |
| 1meg | f1.0-07-06 | tt | available | 43.47 % at -18.96 dBm | 13.89 dB, -25.91 to -12.03 dBm | -23.89 dBm | 1.888 | 66248 | - |
| 1meg | f3.0-06-06 | tt | available | 44.43 % at -18.97 dBm | 13.83 dB, -25.83 to -12 dBm | -23.88 dBm | 1.833 | 55664 | - |
| 300k | delivered | tt | delivered | 46.49 % at -13.48 dBm | 17.94 dB, -23.73 to -5.787 dBm | -19.28 dBm | 1.281 | 0 | - |
| 300k | f1.0-00-00 | tt | available | 43.8 % at -13.74 dBm | 16.25 dB, -22.53 to -6.281 dBm | -19.23 dBm | 1.233 | 97902 | - |
| 300k | f1.0-05-01 | tt | available | 42.57 % at -13.68 dBm | 16.48 dB, -22.81 to -6.334 dBm | -19.25 dBm | 1.252 | 102508 | - |
| 300k | grid-07-10 | tt | available | 40.55 % at -13.51 dBm | 16.73 dB, -23.14 to -6.413 dBm | -19.23 dBm | 1.228 | 93100 | - |
| 500k | delivered | tt | delivered | 47.39 % at -16.02 dBm | 18.3 dB, -26.68 to -8.383 dBm | -21.67 dBm | 3.671 | 0 | - |
| 500k | f1.0-03-00 | tt | available | 43.54 % at -16.23 dBm | 16.66 dB, -25.55 to -8.887 dBm | -21.65 dBm | 3.651 | 56448 | - |
| 500k | f1.0-08-00 | tt | available | 42.13 % at -16.2 dBm | 16.87 dB, -25.81 to -8.939 dBm | -21.64 dBm | 3.637 | 58800 | - |
| 500k | grid-07-09 | tt | available | 45.21 % at -16.23 dBm | 16.41 dB, -25.23 to -8.819 dBm | -21.62 dBm | 3.616 | 58310 | - |

The step chose for 1 MOhm `f3.0-06-06`, a shunt inductor of 85.07 nH and a series capacitor of 0.2237 pF, which match 12.14 kohm and 0.1328 pF exactly. Its least margin is -0.957, set by ss_cold's window of 11.04 dB against the row's 12 dB; its ff_hot margin is -0.839 (a peak of 29.16 % against 30 %) and its tt margin 1.833. No confirmed candidate meets every corner's rows. In the delivered form ff_hot peaks at 30.45 %, so no match can give ff_hot more than 0.45 point of margin on its peak. For 500 kOhm the step chose `f1.0-03-00` again (92.78 nH, 0.1944 pF; least margin 3.651) and for 300 kOhm `f1.0-05-01` (80.03 nH, 0.2437 pF; 1.252), both meeting their rows at tt. The 500 kOhm grid point now matches a Cp of 0.1323 pF where it matched 0.1328 pF in the band form, the 0.37 % that the band form's delivered admittances read high.

The share of the available power reflected through the chosen parts at each level of the pce grid (`match_points.tsv`, in per cent; a blank is a level the sweep left out):

| load, corner | -36 | -33 | -30 | -27 | -24 | -21 | -18 | -15 | -12 | -9 | -6 | -3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 MOhm, tt | 96.13 | 90.56 | 69.66 | 42.07 | 21.51 | 10.9 | 5.672 | 5.307 | 15.63 | 29.78 | 43.57 | 55.43 |
| 1 MOhm, ss_cold |  |  | 99.1 | 89.33 | 53.71 | 27.24 | 17.48 | 10.59 | 10.65 | 21.97 |  |  |
| 1 MOhm, ff_hot | 53.78 | 39.47 | 27.22 | 16.52 | 7.333 | 3.88 | 7.021 | 16.08 | 28.38 | 41.02 | 52.34 | 61.85 |
| 500 kOhm, tt | 93.82 | 82.46 | 47.84 | 16.82 | 3.324 | 0.5713 | 4.006 | 11.47 | 23.57 | 37.55 | 50.48 | 61.28 |
| 300 kOhm, tt | 97.87 | 95.4 | 78.47 | 41.97 | 13.79 | 2.374 | 0.9909 | 5.151 | 13.13 | 25.87 | 39.51 | 51.75 |

The figures of the pce and sens benches in the warped form through the parts chosen in the band form (1 MOhm `f1.0-08-07`, 500 kOhm `f1.0-03-00`, 300 kOhm `f1.0-06-03`), before the match was chosen again, are those of the `.ci/run` of commit 1acfad2 on a clean clone with an empty HOME, pinned to two cores (`taskset -c 0,1`), each read from the bench's `command.log` under `build/signoff/rectifier/spec/`. Beside them are the band-form figures of the same parts from section 12.10.

| bench | load | corner | warped form | band form (section 12.10) | timepoints |
|---|---|---|---|---|---|
| pce | 1 MOhm | tt | peak 42.34 %, window 13.72 dB | 44.95 %, 14.36 dB | 62,524 |
| pce | 1 MOhm | ff_hot | peak 29.22 %, window 13.87 dB | 28.53 %, 13.21 dB | 37,828 |
| pce | 1 MOhm | ss_cold | peak 36.63 %, window 10.74 dB | none (the count was spent at -6 dBm) | 59,584 |
| pce | 500 kOhm | tt | peak 43.46 %, window 16.61 dB | 43.64 %, 16.73 dB | 70,756 |
| pce | 300 kOhm | tt | peak 42.29 %, window 16.49 dB (the `.ci/run` of commit 002f698) | 42.23 %, 16.57 dB | 59,094 (the same run, from the states of section 12.10) |
| sens | 1 MOhm | tt | 2.541 V at -18 dBm | 2.584 V | 98 |
| sens | 1 MOhm | ff_hot | 2.006 V | 1.995 V | 98 |
| sens | 1 MOhm | ss_cold | 2.253 V | 2.404 V | 98 |
| sens | 500 kOhm | tt | 1.786 V | not given there | 98 |
| sens | 300 kOhm | tt | 1.21 V | not given there | 98 |

The warped form moves tt's peak down by 2.6 points and ss_cold's sensitivity output down by 0.15 V, and ff_hot's peak up by 0.7 point, as the probe of the plan's section 4.2 found. Through those parts ff_hot missed peak_pce by 0.78 point and ss_cold missed pce15_range by 1.26 dB. At ss_cold the pce bench ran its whole grid within its count, -6 and -3 dBm from their committed states (section 12.12), and sensitivity_1v/schematic passed at every corner.

The states were rebuilt in the warped form through the chosen parts by `make states` on commit 0c9908e with the new match, on two cores (`JOBS=6`, `taskset -c 6,7`), from the states of commit 1acfad2 (warped, through `f1.0-08-07`) as starts stale by their match, in 122,786 timepoints for the 27 states. Every state converged from its committed start, ss_cold's -6 and -3 dBm in 2,548 and 2,156 timepoints (3 and 4 iterations); the states above 5,200 timepoints were ss_cold's -9, -30, -33 and -36 dBm (7,938, 14,994, 51,932 and 17,052). The run of the same command on commit 002f698 through `f1.0-08-07`, from the band form's states, had solved them in 307,884 timepoints, -3 dBm warm from -9 and -6 dBm (4,116) since it had no state, and ss_cold's -30, -33 and -36 dBm in 62,026, 179,806 and 28,126. The power step's three points under the ideal drive at the band converged in 0 iterations, because they differ from the states before only by their form line.

The step study of `benches/steady/form.tcl` holds the warped form against 240 steps at the band at each corner's peak, window edges and 1 V level of the chosen 1 MOhm parts; every point holds PCE within 0.5 point and the reflected share within 1 point (`doc/steady_state.md`, section 2.3). Test match_sim-1, the screen of the delivered tt point at -18 dBm through the committed parts against the point through them, now passes: screened 41.31 % with 4.64 % reflected at -17.79 dBm, and 41.28 % with 5.25 % through the parts, where in the band form the two reflected shares were 8.70 % and 5.34 %. Most of that listed miss was the bench's step, not the screen.

The budget of the plan's section 8 recounted on the warped form: the table gives every bench's timepoints in the `.ci/run` of commit 1acfad2 on a clean clone with an empty HOME pinned to two cores (`taskset -c 0,1`), through the parts `f1.0-08-07`, `f1.0-03-00` and `f1.0-06-03` and their states in the warped form. The run took 2,371 s (40 minutes), with SIGNOFF OPEN and 387 own tests passed; signoff's spec check took 2,147 s of it. For all of it other runs shared the machine on its other six cores (the match sweep's last confirming sweep, a `.ci/run` of the next commit on four cores, and `make states` and the step study of this change).

| part | plan's line, timepoints | measured in the run |
|---|---|---|
| record, L-section, netlist | 8,000 | the match step runs no point: every load's match is a grid point |
| sens | 5 x 8,000 = 40,000 | 98 at each of the five runs (490), from the committed states |
| pce | 5 x 44,000 = 220,000 | tt 62,524; ff_hot 37,828; ss_cold 59,584; 500 kOhm 70,756; 300 kOhm 76,244: 306,936 |
| power step | 3 x 145,000 = 435,000 | 137,356 at each corner (98 for the point before the step from its committed state, the rest for the 4,575 periods after it): 412,068 |
| proof | operating points only | operating points only |
| unit tests | 6 core-minutes | form_sim-1 adds 6,188 timepoints (2,548 in the bench form and 3,640 at 240 steps) |
| comp, comp Monte Carlo, stress, startup, steady-state repeat | 1,198,000 | not built yet |

The pce line is passed by 87,000 timepoints: every run but ff_hot is above its 44,000, ss_cold now among them because its sweep runs through instead of stopping at its count.

### 12.12 ss_cold above the window

At ss_cold through the match the points at -6 and -3 dBm, above the window's top where the limiter holds the output near 3.8 V, failed from every start (sections 12.9 and 12.10), so `make states` stopped there and the pce bench at ss_cold spent its count. A probe of -6 dBm from its committed state on commit da5391a showed why. The Newton Jacobian there is near singular along one direction: the odd chain nodes (n1, n3, n5 and n7), their taps (g3 and g5) and the shunt node's start `vrf0` moving up together while the inductor current's start moves down. A start along it is erased within a quarter period by the chain's first conduction (two trials started 0.1 V apart along it differed by 0.005 V at a quarter period), so a trial's last period barely sees it, and the Newton step ran along it by 20 to 300 V. Scaled down whole to its caps it moved every other state by under 3 mV, and the odd nodes and `vrf0` each kept a change of 0.0255 V a period for 356 trials.

Two changes to the Newton core mend it (`lib/tandem/newton.tcl`). A step past its caps is replaced by the Levenberg-Marquardt step of least weighted residual within them (`tandem::newton::limited`, tests newton-22 to newton-25), instead of the Newton step scaled whole. Where the scaled Jacobian's smallest singular value is below 1e-3 of its largest and the Newton step runs along that direction, one trial moved along it measures how much of a start the trial keeps there; where it forgets at least half, the step's part along the direction is replaced by one Newton step onto the trial's own end state there, and the step is judged by the same tolerances (`tandem::newton::null`, `settle` and `split`, tests newton-26 and newton-27). Along a slow mode that the trial keeps, as at tt and -18 dBm, the step is left as it was. A relaxed start now takes each node at the run's stop time from the table's final row, not from the last uniform sample, which lay 0.85 of a step early (10 degrees of the drive) because ngspice ends a run with a shortened step (`tandem::steady::boundary`, test steady-17). The convergence test, every tolerance and every cap are unchanged.

The probes below ran in the warped form through the 1 MOhm match `f1.0-08-07`, one ngspice process a point, with the sweep's warm limits of 16 iterations: the rows marked before on the code of commit da5391a, the others on the Newton core and shooting of commit 002f698 before that commit was made, from the states of commit 73b6563.

| point | start | timepoints | iterations | output | PCE | reflected |
|---|---|---|---|---|---|---|
| tt, -18 dBm, before and after | committed state | 392 | 2 | 2.5407 V | 40.73 % | 10.9 % |
| ss_cold, -9 dBm | committed state | 2,842 | 5 | 3.5701 V | 10.12 % | 26.31 % |
| ss_cold, -6 dBm, before | committed state | no convergence after 356 trials | | | | |
| ss_cold, -6 dBm, after | committed state | 4,802 | 7 | 3.6919 V | 5.426 % | 39.97 % |
| ss_cold, -3 dBm, after | from -9 and -6 dBm, as a sweep starts it | 4,116 | 7 | 3.8166 V | 2.906 % | 52.96 % |

A level started from one neighbour alone, by the square root of the power step, still fails at these two levels, because the output starts above the limiter's clamp (5.2 V at -3 dBm from -6 dBm); a sweep and the states' walk start them from two neighbours.

### 12.13 Dividers of long cells

The dividers of section 8.3 hold their lower elements in `div_seg_long` cells of L 8 um (section 8.7), 51 divider transistors where the dividers of 1 um segments held 295. The record, the netlist and the 27 committed states were rebuilt on them (`make views` and `make states` on six cores, 730,134 timepoints for the states, every walk from a cold or warm start because the states of the old netlist held divider nodes that the new one does not have). The match parts are grid points, so `make match` gives the same parts as before.

The cost of one rectifier timepoint is measured by `tclsh benches/steady/timepoint.tcl`: one transient at tt at the record's drive of -18 dBm under the ideal source, 100 periods at 30 steps from the operating point (3,008 timepoints), in a process of its own on a machine that ran other work on two of its eight cores. Its results for both netlists are given below.

| netlist | divider transistors | timepoints | ngspice analysis time (s) | time a timepoint (ms) |
|---|---|---|---|---|
| dividers of 1 um segments (commit 3f21993) | 295 | 3,008 | 7.64 | 2.538 |
| dividers of `div_seg_long` cells (this change) | 51 | 3,008 | 2.79 | 0.927 |

The difference gives 6.6 us a divider transistor and 0.59 ms for the chain and limiter on this machine (hand, from the two rows), where the plan counts 10.8 us and 1.1 ms on the machine of its measurement.

The figures of the benches through the unchanged match, before and after, are given below. Before are those of the `.ci/run` of commit e942774 on four cores (pce) and of sections 9.3 and 10.2 (proof and power step) on the dividers of 1 um segments; after are those of the `.ci/run` of commit 38dcb07 on a clean clone with an empty HOME pinned to two cores (`taskset -c 0,1`), read from each bench's `command.log` under `build/signoff/rectifier/spec/`.

| bench | load | corner | figure | before | after |
|---|---|---|---|---|---|
| pce | 1 MOhm | tt | peak PCE, window (15 %) | 44.46 %, 13.84 dB | 46.66 %, 14.11 dB |
| pce | 1 MOhm | ss_cold | peak PCE, window | 39.56 %, 11.04 dB | 43.06 %, 11.66 dB |
| pce | 1 MOhm | ff_hot | peak PCE, window | 29.21 %, 13.46 dB | 29.93 %, 12.79 dB |
| pce | 500 kOhm | tt | peak PCE, window | 43.55 %, 16.67 dB | 43.70 %, 16.60 dB |
| pce | 300 kOhm | tt | peak PCE, window | 42.55 %, 16.48 dB | 42.56 %, 16.45 dB |
| sens | 1 MOhm | tt, ss_cold, ff_hot | output at -18 dBm | not given in that run's note | 2.617 V, 2.541 V, 2.059 V |
| sens | 500 kOhm, 300 kOhm | tt | output at -18 dBm | not given in that run's note | 1.781 V, 1.202 V |
| proof | 1 MOhm | tt, ss_cold, ff_hot | error_pct | 3.147, 5.105, 8.047 % | 3.929, 5.019, 10.29 % |
| step | 1 MOhm | tt, ss_cold, ff_hot | least margin | 175.9, 255.0, 87.1 mV | 177.7, 265.2, 95.24 mV |

Every row that passed before passes again (sensitivity_1v/schematic, vcomp_prediction/schematic and power_step/schematic at every corner, the stretch rows at 500 and 300 kOhm, stack_drift_ratio), and every fault is caught. Every corner's peak PCE rose. The dividers draw less at ff_hot (13.31 nA at -20 dBm against 20.74 nA), and their compensations at ss_cold sit nearer the study's band (section 8.4), but the share of each in the rise was not run apart. ff_hot's peak still misses peak_pce by 0.07 point and ss_cold's window misses pce15_range by 0.34 dB through the match chosen on the old dividers. The proof's largest error rose from 8.05 to 10.29 % at ff_hot, where the long cells run in moderate inversion at -5 dBm.

The budget of the plan's section 8 is recounted below on the counts of every bench in the same two-core run. The run took 694 s (11.6 minutes) from start to end, with SIGNOFF OPEN, faults 7 of 7 and 397 own tests passed, where the two-core run of commit e942774 took 2,323 s. The main job up to the match took 27 s, the own tests 144 s on one core beside signoff, drc 66 s, and signoff's spec check 630 s. A bench's core-minutes are its command's wall time, each command on one core with two at a time.

| part | plan's line, timepoints | plan's core-minutes | measured timepoints | measured core-minutes |
|---|---|---|---|---|
| record, L-section, netlist | 8,000 | 5 | no point: every load's match is a grid point | 0.5 |
| drc, lvs, pex | | 6 | | 1.3 |
| sens | 5 x 8,000 = 40,000 | 2 | 98 at each of the five runs (490) | 0.2 |
| pce | 5 x 44,000 = 220,000 | 11 | tt 69,776; ff_hot 46,452; ss_cold 14,112; 500 kOhm 66,738; 300 kOhm 90,552: 287,630 | 11.4 |
| power step | 3 x 145,000 = 435,000 | 22 | 137,356 at each corner: 412,068 | 7.2 |
| proof | operating points only | 1 | operating points only | 0.1 |
| unit tests | | 6 | | 2.4 |
| faults | | 10 | | 0.6 |
| comp, comp Monte Carlo, stress, startup, steady-state repeat | 978,000 | 50 | not built yet | |

The pce runs cost 2.38 ms a timepoint of one core and the power step 1.05 ms (hand, from the table), against the 3 ms a timepoint that the plan counts, because every trial of a pce point also balances the other divider nodes in Tcl. At those costs the benches not yet built would take about 29 core-minutes (their 978,000 timepoints, the steady-state benches at the pce's cost and the startup and repeat at the power step's), so CI would take about 52 core-minutes, well inside its 120. The pce line is still passed in timepoints: tt, ff_hot and both stretch loads take more than 44,000 each, and the cost check that holds each bench to its line is not written yet (`unbuilt:sizer:steady_state`).

### 12.14 Match chosen again on the long cells

The rectifier's admittance moved with the dividers, so the match was chosen again by the rule of section 12.10 in the warped form: `make match-sweep JOBS=6` on a worktree of commit 38dcb07 took 26 minutes 15 s on six cores (the delivered-form sweeps, the screen of 424 candidates for 1 MOhm and 416 for each stretch load, and the confirming sweeps of the best three of each). Its five tables are committed beside the design (commit b993fb5), and the chosen parts are given below with the least margin of their confirming sweeps.

| load | candidate | shunt L (nH) | series C (pF) | matches Rp, Cp | least margin | set by |
|---|---|---|---|---|---|---|
| 1 MOhm | f3.0-02-01 | 88.62 | 0.2076 | 14.09 kohm, 0.1346 pF | -0.1053 | ss_cold's window, 11.89 dB |
| 500 kOhm | f1.0-02-02 | 91.46 | 0.1963 | 15.76 kohm, 0.1351 pF | 3.646 | |
| 300 kOhm | f1.0-05-01 | 79.55 | 0.2432 | 10.28 kohm, 0.1383 pF | 1.245 | |

The grid is spanned by the L-sections of the new admittances, so a candidate's name gives its place on the new grid and 300 kOhm's f1.0-05-01 holds other parts than before. Through the 1 MOhm parts the confirming sweeps read a peak PCE of 46.11 % at tt, 41.40 % at ss_cold and 30.02 % at ff_hot, and a window of 14.49, 11.89 and 13.06 dB; the best confirmed match before the long cells fell 0.957 short (section 12.11), and f3.0-06-06 on the new dividers 0.34 dB short (section 12.13). The 27 states were rebuilt through the new parts (`make states` on eight cores, 235,176 timepoints from the states of the old match).

The figures of the benches through the new parts are those of the signoff run of `make test` on commit b993fb5 on eight cores, read from each bench's `command.log`, and are given below.

| bench | load | corner | figure | timepoints |
|---|---|---|---|---|
| pce | 1 MOhm | tt | 46.10 %, 14.49 dB | 55,370 |
| pce | 1 MOhm | ss_cold | 41.39 %, 11.90 dB | 12,838 |
| pce | 1 MOhm | ff_hot | 29.96 %, 13.06 dB | 50,568 |
| pce | 500 kOhm | tt | 44.02 %, 16.55 dB | 63,798 |
| pce | 300 kOhm | tt | 42.74 %, 16.41 dB | 100,548 |
| sens | 1 MOhm | tt, ss_cold, ff_hot | 2.602 V, 2.497 V, 2.044 V at -18 dBm | 98 each |
| sens | 500 kOhm, 300 kOhm | tt | 1.795 V, 1.210 V | 98 each |

The proof and power-step figures are those of section 12.13, because neither runs through the match. ff_hot misses peak_pce by 0.04 point and ss_cold misses pce15_range by 0.10 dB, so both schematic items stay in `signoff/pending`. ff_hot's point at -21 dBm reads 1.542 V and 29.93 % from its committed state and 1.544 V and 30.02 % in the confirming sweep, within the steady state's tolerance of 0.2 % of the output, so peak_pce at ff_hot lies within that tolerance of its limit through these parts and is not claimed. The pce line of the budget is passed by 63,122 timepoints in this run (283,122 against 220,000).

### 12.15 Match chosen from the extracted netlist

The match of sections 12.10 and 12.14 was chosen from the schematic, whose leaf cells carry no diffusion areas and no wiring. The layout's netlist, as `signoff extract` writes it from the tiled rectifier, takes 774.9 fF at `rf` against the schematic's 129.6 fF at tt and -18 dBm (`doc/layout.md`, section 3), so a schematic match reflects nearly all the power from it. The match is therefore chosen again by the rule of section 12.10, in the warped form, on the extracted netlist (design review R3), and the match file holds both, each load's line naming its view. The benches take the match of the view of the netlist that signoff gives them (tandem::match::view_of, a netlist that places the leaf cells being the schematic and one of the kit's devices only the extracted one), and each view's states lie in its own folder, `designs/rect915_1meg/states/` and `designs/rect915_1meg/extracted/states/`.

The extracted sweep ran `tandem-sizer match --sweep` with a build folder whose netlist was the extracted netlist of the layout of commit 98b7c50, on six cores, from 08:18:22 to 08:50:59 (32 minutes 37 s): 294,098 timepoints in the delivered-form sweeps and 2,220,894 in the confirming sweeps, 852,814 of them in the ss_cold sweep through f3.0-07-04. Its five tables are committed in `designs/rect915_1meg/extracted/`, with `layout.txt` naming that commit; `make match-sweep VIEW=extracted` writes the same after `make extract`. The two matches are given below, each with the least margin of its confirming sweeps over the load's corners.

| load | view | candidate | shunt L (nH) | series C (pF) | matches Rp, Cp | least margin |
|---|---|---|---|---|---|---|
| 1 MOhm | schematic | f3.0-02-01 | 88.62 | 0.2076 | 14.09 kohm, 0.1346 pF | -0.1053 |
| 1 MOhm | extracted | f3.0-07-04 | 29.04 | 0.2581 | 9.130 kohm, 0.7853 pF | -4.821 |
| 500 kOhm | schematic | f1.0-02-02 | 91.46 | 0.1963 | 15.76 kohm, 0.1351 pF | 3.646 |
| 500 kOhm | extracted | f2.0-00-02 | 30.90 | 0.1831 | 18.10 kohm, 0.7966 pF | 3.14 |
| 300 kOhm | schematic | f1.0-05-01 | 79.55 | 0.2432 | 10.28 kohm, 0.1383 pF | 1.245 |
| 300 kOhm | extracted | f1.0-04-04 | 29.60 | 0.2232 | 12.19 kohm, 0.7997 pF | 1.1 |

The 1 MOhm figures of the confirming sweeps through each match are given below, with the share of the available power reflected at the peak and at the window's edges, read from the nearest point of each sweep in `match_points.tsv`. The extracted rectifier's delivered form already reads 45.96 %, 45.45 % and 29.96 % at the peak at tt, ss_cold and ff_hot, against 48.34 %, 47.34 % and 32.26 % on the schematic.

| view | corner | peak | window | sensitivity | reflected at peak, low edge, high edge |
|---|---|---|---|---|---|
| schematic | tt | 46.11 % at -19.34 dBm | 14.49 dB | -24.19 dBm | 5.3, 29.3, 19.5 % |
| schematic | ss_cold | 41.40 % at -17.33 dBm | 11.89 dB | -22.38 dBm | 13.1, 29.0, 18.6 % |
| schematic | ff_hot | 30.02 % at -21 dBm | 13.06 dB | -24.01 dBm | 6.5, 19.6, 25.5 % |
| extracted | tt | 37.66 % at -18.24 dBm | 10.65 dB | -22.36 dBm | 17.6, 46.4, 6.6 % |
| extracted | ss_cold | 34.25 % at -15.1 dBm | 7.47 dB | -18.42 dBm | 5.2, 38.1, 4.7 % |
| extracted | ff_hot | 25.18 % at -21 dBm | 13.06 dB | -23.59 dBm | 15.0, 15.0, 14.5 % |

Through the extracted match the 1 MOhm rows miss by up to 4.821 points (ff_hot's peak, 25.18 % against 30 %), and the windows at tt and ss_cold shrink to 10.65 and 7.47 dB. The reflected shares show that the extracted admittance moves further with power than the schematic's through a fixed shunt inductor. The likely cause, reasoned and not separated by a run, is that about a third of the added capacitance is the chain's diffusion junctions, whose capacitance follows the node voltages and so the power. The rows that the extracted rectifier misses stay in `signoff/pending` with these figures.

CI rebuilds both matches (`make match`), the extracted one from `build/extracted/rectifier.spice`, and holds the extracted tables to the layout of the same run: at every corner of each load the admittance is solved once in the delivered form at the level of the chosen candidate's point, or for a grid point at the delivered level nearest the peak of its confirming sweep, and each of G and B must lie within 2 % of the committed delivered table there (tandem::match::stale_points and stale_judge, tests match-48 to match-50). In `make match` on the tree of this change the five points lay within 0.04 % in G and 0.01 % in B, at 5,782 to 12,152 timepoints each. A layout change that moves one further stops `make match` with one line naming the corner and asking for `make extract` and `make match-sweep VIEW=extracted`. Test match_sim-2 checks the susceptance against a hand sum: the extracted netlist's 415 capacitors, put into the schematic rectifier, add 437.3 fF at `rf` at tt and -18 dBm, against 472.8 fF summed over the capacitors from a net that swings with `rf` to a quiet one, within its 10 %. The pce and sens benches print the match they take with its view, and the fault `match_view_ignored`, whose patch makes them take the schematic's match on any netlist, fails test pce-40.

The figures of the benches on the extracted netlist through the extracted match are those of the signoff run of `make test` on a worktree of the tree of this change, on eight cores, read from each bench's `command.log`, and are given below. The 27 extracted states were solved by `make states VIEW=extracted JOBS=6` from copies of the schematic's states (693,286 timepoints); the down walk of ss_cold failed at -24 dBm from its copied state and again cold, so ss_cold has no state below -21 dBm.

| bench | load | corner | figure | timepoints |
|---|---|---|---|---|
| pce | 1 MOhm | tt | 37.65 %, 10.65 dB | 126,714 |
| pce | 1 MOhm | ss_cold | none, the count spent at -24 dBm | 150,022 |
| pce | 1 MOhm | ff_hot | 25.2 %, 13.07 dB | 80,066 |
| pce | 500 kOhm | tt | 34.26 %, 15.14 dB | 128,870 |
| pce | 300 kOhm | tt | 37.69 %, 15.78 dB | 77,518 |
| sens | 1 MOhm | tt, ss_cold, ff_hot | 2.435 V, 1.821 V, 1.934 V at -18 dBm | 98 each |
| sens | 500 kOhm, 300 kOhm | tt | 1.642 V, 1.188 V | 98 each |
| step | 1 MOhm | tt, ss_cold, ff_hot | 214.1, 304.5, 115.8 mV | 137,356 each |
| proof | 1 MOhm | tt, ss_cold, ff_hot | 3.929, 3.83, 10.29 % | operating points |

The pce runs took 563,190 timepoints against the plan's line of 220,000, most of them at levels below the window where the match reflects 65 to 93 % of the power and no committed state exists. sensitivity_1v, vcomp_prediction and power_step are met on the extracted netlist, and the schematic items of the rows are no longer judged, because the cell has a layout. `.ci/run` on a clean clone of commit 000aa9a with an empty HOME, pinned to two cores, passed in 1,094 s (18.2 minutes): drc 321 s with the density rules, spec 968 s, faults 87 s, and the 423 own tests beside signoff, with the same bench figures and timepoints as the eight-core run above.

## 13 Flow

`tandem-sizer flow --design FILE` (`make flow DESIGN=FILE`) sizes a design from its design file alone, in one order written in `lib/tandem/flow.tcl`, into the flow's own build folder `build/flow/NAME/`. Each step reads only the tables that the steps before it wrote in that folder, never a committed file, and its own tables are its checkpoint. `make flow` then copies the tables of the final pass (`build/flow/NAME/tables/*.tsv`) into `designs/NAME/`, where `make record`, `make`, `make match` and `make views` read a design's tables. The steps are listed below.

| step | reads | writes |
|---|---|---|
| fit | the design | the device fit at every corner |
| study_open | the fit | `tables/open/study.tsv`, the study without a limiter |
| chain_open | the open study | `tables/open/chain.tsv`, `nodes.tsv`, `currents.tsv` |
| record_open | the open study and chain | `tables/open/record.tcl`, the partial record of study and chain |
| limiter | the partial record | the five limiter tables |
| record_limited | the open tables and the limiter's | `tables/open/limited.tcl`, the record with the limiter |
| study | the limited record | `tables/study.tsv`, the study with the limiter |
| chain | that study and the limited record | `tables/chain.tsv`, `nodes.tsv`, `currents.tsv` |
| divider | the fit and every table | the record with the dividers |
| netlist | that record | `netlist/rectifier.spice` |
| match_sweep | the netlist | the five match tables of the schematic view |
| match | the record and the match tables | the match file and the full record |

A run takes every step from the first one whose outputs are missing or older than one of its inputs, so a step that runs again makes every later step run again, and `--from STEP` reruns from a given step, `--to STEP` stops after one. A step whose inputs are missing stops the run with one line naming the step that writes them. Each step prints a line as it starts and one as it ends with its time, the rows of its tables and the sum of their timepoints columns, and the run ends with the chosen chain, limiter, dividers and match and each corner's study figures, read from the record. `tandem-sizer study`, `size --step chain`, `size --step limiter` and `record` still read the committed tables and record, as `make study`, `make chain`, `make limiter` and `make` use them, and each stops with one line naming the missing file and the step that writes it when run on a design that has no tables, such as the limiter of a design without a record (test sizer-14).

The grids of the sweeps are design-file keys, each `grid NAME VALUES` line replacing today's value, given below. A grid line with a value of the wrong kind, an unknown name or a second line of one name stops the sizer with one line naming the file, line and key (test design-19).

| key | default | meaning |
|---|---|---|
| study_start_dbm, study_top_dbm | -14, -2 | the study's first power and the top it rises to |
| study_bottom_dbm, study_floor_dbm | -26, -40 | the power it falls to, and on below until PCE drops under 15 %, at most to the floor |
| study_step_db | 1 | the power step, whole dB |
| study_coarse_v, study_fine_v | 0.05, 0.0125 | the compensation steps of the coarse and fine searches |
| study_m1_reach | 4 | the coarse steps each side of M1's tracked value in its coarse search |
| chain_pmos_units, chain_pmos_l, chain_nmos_units, chain_mim_units | 1 to 24, 0.35 and 0.5, 1 to 4, 8 to 24 | the chain's candidate lists, 198 chains |

Tests flow-1 to flow-9 run the flow with a stand-in for each step that writes its outputs: from no tables every step runs once in order, a complete folder runs nothing, a removed table reruns its step and those after it, a table older than its input reruns from its step, `--from` and `--to`, a step without its inputs and an unknown step, a step that leaves out an output, the counts of a step's tables and a garbled count, and the progress lines. The run ends with the chosen chain, limiter, dividers and match, each corner's study figures, the largest predicted drift of any divider at each corner, and, where the match was swept, each load's rows at each corner as the confirming sweep through its chosen candidate read them (peak PCE, 15 % window and 1 V sensitivity); test flow-12 reads them from the committed record and row table of the default design.

The limiter solves the chain's node voltages with its chosen limiter on a 1 dB grid whatever the study's step, because the divider step reads them at any whole dBm of the study's bands; on a 4 dB grid the divider step stopped at tt and -19 dBm.

### 13.1 Short designs in CI

The short design `tests/cases/flow/short.tcl` is the default design on coarse grids: powers in 5 dB steps from -15 dBm up to -5 dBm and down to -30 dBm (on to -35 dBm while PCE holds 15 %), compensation steps of 0.2 and 0.1 V, one coarse step each side of M1's tracked value (`study_m1_reach 1`, a grid key whose default of 4 is the study's former constant), and two chains (8 and 16 PMOS units of L 0.5 um, one NMOS unit, 8 MIM units). `tests/cases/flow/band868.tcl` is the same design at 868 MHz into 500 kOhm.

The grids were set by the following runs, outside CI on the code of commits ba63f5e and 4f940c8:

- The study must reach -30 dBm, because the limiter's lower bound needs the chain's PCE to cross 35 % on the study's grid. With the study stopped at -21 dBm (`study_bottom_dbm -20`, `study_floor_dbm -21`) the limiter stopped with `limiter: the chain's PCE never reaches 35.0 % on its grid`, because the chain already gave 45 to 50 % at -20 dBm.
- A study point starts from the straight line through its two solved neighbours in dB. On the way down an 8 dB step put the drive at minus half its amplitude (2 - 10^(8/20) = -0.51 of it), and the shooting stopped on a negative cap (`newton: the cap '-0.00544584975283986' is not a step above zero`). Where that line leaves the drive at or below zero, the start is now the neighbour scaled by the square root of the power ratio (`tandem::study::guess`, tests study-21 to study-23). On a 1 dB grid the line keeps the drive above zero (2 - 10^(1/20) = 0.88), so the default design's starts do not change. A line in the drive's amplitude carries a state proportional to the amplitude exactly, and it was tried on the short grid. With it a column at ss_cold with 0.8 V of compensation, where the chain is nearly off below -15 dBm, failed at one point within its 30 iterations, so the line in dB stays.
- With a fine step equal to the coarse one (0.2 V), the fine search took columns two coarse steps past the best, 0.8 V at ss_cold. The 868 MHz design's study with the limiter then stopped at that column (`newton: no convergence in 30 iterations, the last step 3.88 times its tolerance`, at an amplitude of 0.065 V) after three fall-backs, and one failed point stops the whole study. The fine step is 0.1 V, so the columns stay within 0.1 V of the coarse best.

The flows of both designs to the netlist were run outside CI on one job each, under other runs on the machine, on the code of commit 4f940c8 with the grids that the case files hold since commit 05bdb90. Their steps are given below.

| step | short: time (s) | points | timepoints | band868: time (s) | points | timepoints |
|---|---|---|---|---|---|---|
| study_open | 190.0 | 168 | 603,762 | 155.0 | 158 | 483,728 |
| chain_open | 141.4 | 38 | 94,766 | 128.8 | 37 | 84,966 |
| limiter | 360.8 | 167 | 203,361 | 298.3 | 160 | 172,213 |
| study | 229.8 | 168 | 565,150 | 209.9 | 158 | 491,078 |
| chain | 148.9 | 38 | 97,510 | 132.6 | 37 | 86,926 |
| divider | 16.9 | | | 14.8 | | |
| all | 1,089.5 | | 1,564,549 | 941.0 | | 1,318,911 |

Both chose the chain of 16 PMOS units and a limiter of 3 levels of 2 units. The short design sized 48 divider transistors and the 868 MHz design 64, with their own study optima (PMOS 0.1 V and M1 0.3401 V at tt for the short design, 0.2 V and 0.4401 V for the 868 MHz one) and windows.

The tests in `tests/flow.test` are listed below.

- flow-10 starts both flows in the background on one job each, so that they share CI's two cores with signoff, and waits for the short design's. It writes a signoff configuration of its own with the flow's netlist as the rectifier's schematic and the proof bench reading the flow's record, runs `signoff sim` of that bench at every corner, and holds signoff's line for the row to `met`. On the netlist of the run above, `signoff sim` of a configuration of the same form, outside CI, met vcomp_prediction/schematic with 3.841 % at tt, 3.493 % at ss_cold and 11.14 % at ff_hot (at most 15 %).
- flow-11 waits for the 868 MHz design's flow and holds its record's study and divider lines to differ from the short design's.
- flow-13 runs the same proof on the 868 MHz design's netlist. On the netlist of the run above, outside CI, it missed the row at ff_hot with 52.87 % (14.34 % at tt, 7.456 % at ss_cold), worst at M5 at -12.5 dBm (0.0633 V predicted, 0.0967 V simulated). At ff_hot the element model reads 15 to 53 % low on dividers A to E, most on D and E, whose predicted compensations lie between 0.015 and 0.082 V. The case is listed as `misses:flow-13`. The divider step has no floor on the predicted compensation yet; the plan's constraint of at least the model's absolute error over 0.15 (section 3.4 of the plan) belongs to the divider model and search of its steps 11 and 12.

Each short flow costs about 1.3 to 1.6 million timepoints and 16 to 18 minutes of one core, far past the few core-minutes that issue 18 asks of the test. In the `.ci/run` of commit b82c40b on a clean clone with an empty HOME pinned to two cores (`taskset -c 0,1`), the two flows ran beside signoff and took 2,160.1 s (short) and 1,996.6 s (868 MHz) of their own clocks, the spec group took 1,934 s, and the whole run ended in 39 min 35 s with 444 own tests passed, `misses:flow-13` failing as listed, and SIGNOFF OPEN. The two flows' 34 or so core-minutes lie outside the plan's budget table (section 8 of the plan), whose line for the unit tests counts 6 core-minutes; the run stays within the 60 minutes, and the overrun is written here. The study's two passes take three quarters of the timepoints: each of about 25 compensation columns starts cold, and a 5 dB step costs a point about 3,500 timepoints, against 811 on the default design's 1 dB grid. The cost stands as measured, and no cheaper short flow is built.

The 868 MHz design's match was swept outside CI, because the match sweep on a netlist with its dividers costs more than the rest of the short flow. Its flow resumed from match_sweep on three jobs, on the code that commit 05bdb90 holds with the fix of `tandem::match::loads` below, before that commit, and took 2,563.2 s (2,784 points, 6,163,734 timepoints). It chose f3.0-03-01 for its own 500 kOhm load at every corner (95.94 nH and 0.2138 pF at 868 MHz, least margin 2.171 over the corners) and f1.0-02-02 for 300 kOhm at tt (84.51 nH and 0.2576 pF, least margin 1.269). The default design's committed match holds 88.62 nH and 0.2076 pF for 1 MOhm at 915 MHz. Through its 500 kOhm parts the confirming sweeps read a peak PCE of 43.37 % at tt, 44.77 % at ss_cold and 32.62 % at ff_hot, and windows of 16.36, 14.17 and 14.66 dB; the drift that the divider step predicts is 214.3, 260.1 and 174 mV. An earlier start of this sweep listed the 500 kOhm load twice, once as the design's own load and once as a stretch load of the specification, so it swept that load twice at tt; it was stopped, `tandem::match::loads` now judges a stretch load that is the design's own once at its corners (test match-52), and the sweep ran again.

The first short design of issue 18 is replaced, and was not a test case, because its 2,068,673 timepoints could not run in CI. Its grids were powers from -29 to -5 dBm in 4 dB steps, compensation steps of 0.1 and 0.05 V, M1's reach of 4 coarse steps and chains of 2 NMOS and 16 MIM units. Outside CI on the code of commit 7f72a58 its netlist missed vcomp_prediction/schematic at ff_hot with 50.62 % (4.767 % at tt, 9.186 % at ss_cold). The worst point was M4 at -5 dBm, 0.0417 V predicted and 0.0628 V simulated, because the divider step put divider C's compensation near zero at ff_hot, where an error of about 20 mV is a large part of a small value. The same design at 868 MHz into 500 kOhm missed the row with 91.32 % at ss_cold and 60.76 % at ff_hot. Those two runs are named here, and their weakness is the one that `misses:flow-13` holds.

### 13.2 The default design from its flow

`make flow DESIGN=designs/rect915_1meg.tcl JOBS=5` ran on a worktree of commit 08955a0 from no tables to the match in 4,596.7 s, on five jobs with other runs on the machine. Every step's points and timepoints were the same as in the run of the same flow on six jobs of commit 6c85455, whose times the table gives beside. This change's edits to the steps leave the default design's tables as they were, by reading: the study's start falls back to the scaled neighbour only where the line would bring the drive to zero, which a 1 dB step never does, and M1's reach keeps its value of 4.

| step | time (s), five jobs | time (s), six jobs | points | timepoints | share of the five-job run |
|---|---|---|---|---|---|
| fit | 0.6 | 0.5 | | | 0.0 % |
| study_open | 152.2 | 123.9 | 2,067 | 1,676,290 | 3.3 % |
| chain_open | 1,315.5 | 1,343.9 | 6,493 | 4,563,762 | 28.6 % |
| limiter | 120.5 | 85.1 | 177 | 213,265 | 2.6 % |
| study | 185.2 | 139.8 | 2,068 | 1,501,164 | 4.0 % |
| chain | 1,451.5 | 1,425.2 | 6,490 | 4,497,220 | 31.6 % |
| divider | 17.5 | 17.2 | | | 0.4 % |
| netlist | 0.0 | 0.0 | | | 0.0 % |
| match_sweep | 1,352.4 | 1,314.7 | 4,321 | 4,945,582 | 29.4 % |
| match | 0.0 | 0.0 | | | 0.0 % |

The two chain sweeps of 198 candidates take 60 % of the run and the match sweep 29 %. The plan's goal of a new design sized within 30 minutes on eight cores is not met: the run took 77 minutes on five jobs. A coarse-to-fine chain search, which issue 18 allows where it reaches the same choice, is not built.

The flow's tables differ from the committed ones, which the single steps of earlier commits made, as listed below.

- The study with the limiter moved in the third digit (PCE 13.49 % against 13.41 % at ff_hot, -33 dBm and the first M1 setting) and holds one row fewer, because the single steps read the limiter of an earlier record where the flow reads the limiter it sized on the open study and chain.
- The limiter bounds moved by up to 0.044 V (ff_hot's lower bound 1.458 against 1.502 V). The limiter is the same, 3 levels of 2 units.
- The chain is the same, 16 PMOS units of L 0.5 um, one NMOS unit, 8 MIM units (window 23.05 against 23.04 dB in the sweep).
- The dividers moved with the study's bands, as given below in the record's words.

| divider | compensating element | lower elements | transistors |
|---|---|---|---|
| A (M2) | `stack 4` (committed: `stack 3`) | `long 2 2` | 8 (7) |
| B (M3) | `par 4` (committed: `stack 6`) | `long 1 3` (committed: `long 3 3`) | 7 (15) |
| C (M4) | `stack 3` | `long 1 5` | 8 |
| D (M5) | `stack 4` (committed: `par 1`) | `long 2 6` (committed: `long 1 6`) | 16 (7) |
| E (M6) | `stack 3` | `long 1 8` | 11 |
| F (M1) | `long 1`, last | `long 1 2` | 3 |

The flow's dividers take 53 transistors (51 committed), 298 segments and 498.5 um2, with a drift floor of 131.5 mV (127.4 mV) and a least band excess of 69.55 mV (72.83 mV). Its match sweep on its netlist chose f3.0-07-08 for 1 MOhm (89.98 nH and 0.2030 pF), with a least margin of +0.1534 over the corners in its confirming sweeps on the schematic, where the committed f3.0-02-01 has -0.1053 on the committed dividers. For 500 and 300 kOhm it chose f1.0-03-02 and f1.0-05-00.

The flow's tables were put in place of the committed ones and the rest was rebuilt on them, in commits that were then reverted. The record that `make record` built from them was the flow's own record line for line, comments aside. Then followed `make netlist layout extract` (276 instances, 42,239.2 um2, lvs clean), `make match-sweep VIEW=extracted JOBS=3` on the layout (44 min 13 s; 1 MOhm chose f1.0-08-05 with a least margin of -4.869), `make match`, `make views`, `make states` for both views (844,876 timepoints for the schematic's 27 states; the extracted view's ss_cold walk again failed below -21 dBm), and `make test` on the tree of commit 8b84d21. That signoff run met power_step, sensitivity_1v and the stretch rows at 500 and 300 kOhm. It missed vcomp_prediction at ff_hot with 24.68 % (3.763 % at its best corner) on the extracted netlist, where the committed dividers give 10.29 %. The worst point is M3 at -5 dBm, 0.0781 V predicted and 0.0974 V simulated: the flow's divider B, four parallel `div_seg` over three `long 1` elements, holds M3's compensation at ff_hot to 0.033 to 0.078 V, where the element model's error of 6 to 19 mV is a large part of the value. The faults n_doubled, m3_gate_on_drain and ma0_widened could then catch nothing, because the row they are caught by failed without them. A row once met may not be missed, so the committed tables stay those of the single steps, and `make flow` on the default design does not reproduce them. This is the weakness that `misses:flow-13` holds for the 868 MHz design: the divider step has no floor on the predicted compensation. The plan's constraint of at least the model's absolute error over 0.15 at every corner and power (section 3.4 of the plan, design review U4) would keep B's `par 4` out at ff_hot. It belongs to the divider search of the plan's steps 11 and 12, and with it the flow's dividers, their layout, the extracted match and the states must be rebuilt before the flow can reproduce the default design. The runs of this trial are named here and in the closing note of the change.

# Sizer

## 1 Design

tandem-sizer is a Tcl 8.6 package under `lib/tandem/` with the command `bin/tandem-sizer`. It reads one design file, runs ngspice in folders of its own under `build/runs/`, and writes each step's result under `build/`. The device fit is the first step. It gives the subthreshold slope factor n and the threshold Vth of each device flavour at each corner, which equation (1) of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section II) needs for the divider sizing.

The commands are listed below.

| command | result |
|---|---|
| `tandem-sizer fit --corner NAME [--corner NAME ...] [--design FILE] [-j N] [--build DIR]` | n and Vth of pfet_01v8_lvt and nfet_01v8_lvt, printed and written to `build/fit/DESIGN/CORNER.tcl` |
| `tandem-sizer fit --corner all` | the same at every corner of the design |
| `make fit` | the fit of the default design at every corner, `-j` set to the number of cores |

With one corner the figures are printed as `pfet_n = 1.416`, and with several as `tt.pfet_n = 1.416`. Each ngspice run prints a progress line on stderr as it ends.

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

## 5 Tests

The sizer's tests are tcltest files under `tests/` run by `make test`. Their inputs are in `tests/cases/`. The files are listed below.

| file | what it holds |
|---|---|
| design.test | the default design, its unit sizes against `cells/*.spice`, and every error line of the reader, with a bracketed command that must not run |
| ngspice.test | run folders, parallel runs, values and tables, and each failure: an ngspice error, a failed measure, a garbled, missing or twice-printed value, a missing or garbled table, a library section without its end, a missing R and C file |
| equation1.test | equation (1) and its inverse against a hand calculation at one bias, a round trip and bad currents |
| fit.test | equation (1) samples in both sweep directions within 1 %, a curve into moderate inversion, the 2 % bound and the five-point least from both sides, the least n picked from either side, the 10 fA floor from both sides, bad samples, the model card, and the hand check of section 4.3 |
| sizer.test | the command at one corner and at all three in parallel, the record, and its error lines, among them a missing ngspice |

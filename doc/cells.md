# Leaf cells

## 1 Design

The rectifier is tiled from eight hand-drawn leaf cells. Each rectifying device of the chain is a group of parallel stage units, each divider element is a series or parallel group of segments, and each capacitor is an array of MIM units. The unit sizes are listed below.

| cell | device | W (um) | L (um) | tiled as |
|---|---|---|---|---|
| rect_stage_p | sky130_fd_pr__pfet_01v8_lvt, one finger, own n-well on the cathode | 5 | 0.35 | parallel units for M2 to M8, two units for the paper's 10 um |
| rect_stage_p_l050 | the rect_stage_p device at the longer length the chain sweep chose (`doc/sizer.md`, section 7), its drain side drawn 0.15 um further out | 5 | 0.5 | parallel units for M2 to M8 |
| lim_stage_p | sky130_fd_pr__pfet_01v8 (standard threshold), drawn like rect_stage_p_l050 | 5 | 0.5 | parallel units for each level of the output limiter (`doc/limiter.md`) |
| rect_stage_n | sky130_fd_pr__nfet_01v8_lvt, one finger, drawn like rect_stage_p | 2.25 | 0.35 | parallel units for M1, two units for the paper's 4.5 um |
| div_seg | diode-connected pfet_01v8_lvt, n-well tied to its source | 0.42 | 1 | series and parallel groups per divider element |
| div_seg_stack | the div_seg device with its gate as a port | 0.42 | 1 | series stacks on one gate, acting as one long-channel device |
| div_seg_long | the div_seg_stack device at eight times the length, n-well on its source, gate as a port | 0.42 | 8 | one cell as a diode (gate on its drain) for an element of 8 um, or stacks of two to four on one gate for 16 to 32 um, each cell in place of eight div_seg_stack segments |
| mim_unit | sky130_fd_pr__cap_mim_m3_1 | 11.03 | 11.03 | 16 units for each 4 pF capacitor |

The paper's widths and coupling capacitor (10 um PMOS, 4.5 um NMOS, 4 pF) are given in *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems*, section III. Its optimum compensation of about half the threshold voltage (200 mV for a 424 mV threshold) is given in section II. The pfet_01v8_lvt has no bin below L = 0.35 um in the kit, so the PMOS unit is at the shortest length that the models cover. The div_seg_long length of 8 um is an edge of the kit's model bins at W = 0.42 um (ngspice takes the bin from 8 to 20.2 um there), and of the lengths tried at such edges it gave the dividers the least drift floor and the fewest transistors (section 5.4).

## 2 Runs

Every figure in this document comes from run unit_op or from a hand calculation marked as such, except in section 5.4, which names its own runs. Run unit_op is the deck `benches/unit_op.sp`, run with ngspice-45 from the repository root as follows.

```
mkdir -p build/runs/unit_op && cd build/runs/unit_op
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/unit_op.sp > unit_op.log 2>&1
```

The deck loads the kit library as `.lib sky130.lib.spice tt`. ngspice expands no environment variable in a `.lib` line, so the library is found through `NGSPICE_INPUT_DIR`. The first two lines of the `.spiceinit` are those of the kit's own `spinit`. The run was made in a fresh folder with `PDK_ROOT=/opt/pdk`, took about 9 s on one thread, and printed no error or warning. Every figure is printed as a `name = value` line in SI units, and the tables below give that name.

All figures outside section 5.4 are at tt and 27 C. The deck holds one operating point for the stage units and segments, a DC sweep for the constant-current thresholds and the NMOS gate match, and one AC point at 915 MHz for the MIM units. Its subcircuits carry the same device lines as `cells/*.spice`. The stage units add the source and drain areas of the drawn cells, which have 0.52 um of diffusion on each side of the gate (ad = as = 0.52 W, pd = ps = 2 W + 1.04). The segments carry no diffusion areas, as in their cell netlists.

## 3 Thresholds

The threshold voltages at the unit sizes are given below. The op figure is the BSIM4 `vth` of the operating point, printed as a magnitude, at |Vds| = 50 mV and Vsb = 0, except for div_seg, which is read at its own 1 nA bias (|Vgs| = |Vds| = 0.232 V, Vsb = 0). The constant-current figure is the gate-source voltage at which |Id| = 100 nA x W/L at |Vds| = 50 mV.

| device | W/L (um) | op vth (V) | name | constant-current Vth (V) | name |
|---|---|---|---|---|---|
| rect_stage_p | 5/0.35 | 0.3361 | stage_p_vth | -0.3987 | stage_p_vth_cc |
| rect_stage_n | 2.25/0.35 | 0.5396 | stage_n_vth | 0.5082 | stage_n_vth_cc |
| nfet_01v8_lvt | 2.25/0.15 | 0.6016 | stage_n_l015_vth | 0.5992 | n_l015_vth_cc |
| div_seg | 0.42/1 | 0.4160 | div_seg_vth_1n | not run | |

In these models the lvt NMOS has a lower threshold at L = 0.35 um than at 0.15 um, by 62 mV (op) or 91 mV (constant current). The lvt NMOS threshold is 0.11 to 0.20 V above the lvt PMOS threshold at these sizes, so the NMOS is the weaker flavour here. The paper quotes one threshold of 424 mV for its process. Half the PMOS unit threshold is 0.168 V (op) or 0.199 V (constant current).

## 4 Stage units

### 4.1 Bias

The stage units are biased as in the chain. A PMOS unit has its cathode and n-well at 0 V. When compensated, its gate is 0.2 V below the cathode, and when diode-connected its gate is on the cathode. An NMOS unit has its anode and bulk on vss at 0 V, and a compensated gate 0.2 V above vss. The forward drop is V(anode) minus V(cathode). In blocking, the cathode is 1 V above the anode with the gate held as before, so a compensated unit blocks with 0.2 V of gate drive. The blocking current is read at the terminal driven 1 V away (the anode of a PMOS unit, the cathode of an NMOS unit), so it includes the reverse-biased junction of the drawn diffusion.

### 4.2 PMOS unit

The figures of one rect_stage_p unit from run unit_op are given below.

| figure | compensated 0.2 V | name | diode-connected | name |
|---|---|---|---|---|
| Id at 50 mV forward | 180.6 nA | stage_p_id_comp_50m | 2.450 nA | stage_p_id_diode_50m |
| Id at 100 mV forward | 784.4 nA | stage_p_id_comp_100m | 17.01 nA | stage_p_id_diode_100m |
| on-resistance at 50 mV | 276.8 kohm | stage_p_ron_comp_50m | | |
| blocking current at 1 V | 393.9 nA | stage_p_leak_comp_1v | 3.605 nA | stage_p_leak_diode_1v |

Compensation by 0.2 V raises the forward current 74 times at 50 mV and 46 times at 100 mV. It raises the blocking current 109 times. With 0.2 V of gate drive at 1 V the unit passes more current in blocking (393.9 nA) than forward at 50 mV with 0.25 V of drive (180.6 nA), and half its forward current at 100 mV (hand, from the table).

### 4.3 Two PMOS units against the paper's device

Two parallel units are compared below with one 10 um device at the same length. The two-unit figures are twice the single-unit figures of section 4.2 (hand), and the 10 um figures are from run unit_op.

| figure | two units | one 10/0.35 device | name | ratio |
|---|---|---|---|---|
| Id at 50 mV, compensated | 361.3 nA | 329.8 nA | p_w10_id_comp_50m | 1.095 |
| Id at 100 mV, compensated | 1.569 uA | 1.437 uA | p_w10_id_comp_100m | 1.091 |
| on-resistance at 50 mV | 138.4 kohm | 151.6 kohm | | 0.913 |
| blocking current at 1 V | 787.8 nA | 726.3 nA | p_w10_leak_comp_1v | 1.085 |

The two units carry 9 % more current and 8.5 % more blocking current than one 10 um device. The kit model has width-dependent terms, among them a 1/W term in its threshold adjustment, so two narrow units are not quite one wide device. The ratio of blocking to forward current is the same within 1 %, so two units stand in for the paper's PMOS.

### 4.4 PMOS channel length

The PMOS unit was also run at L = 0.5 um with the same width, to show how close the 0.35 um unit sits to the threshold roll-off. The figures from run unit_op are given below.

| figure | L = 0.35 um | L = 0.5 um | name at 0.5 um |
|---|---|---|---|
| Id at 50 mV, compensated | 180.6 nA | 32.11 nA | p_l050_id_comp_50m |
| Id at 100 mV, compensated | 784.4 nA | 157.5 nA | p_l050_id_comp_100m |
| blocking current at 1 V, compensated | 393.9 nA | 35.67 nA | p_l050_leak_comp_1v |
| blocking over forward at 100 mV (hand) | 0.502 | 0.226 | |

Going from 0.35 to 0.5 um cuts the forward current 5.0 to 5.6 times and the blocking current 11 times. The 0.35 um unit gives the most forward current for its area. Scaled by width to the same forward current at 100 mV, the 0.5 um device would block 2.2 times less current at 5 times the width and junction area (hand, assuming current in proportion to width). Which is better for PCE can only be settled by a chain sweep, which was not run here.

### 4.5 NMOS unit

The figures of one rect_stage_n unit from run unit_op are given below.

| figure | compensated 0.2 V | name | diode-connected | name |
|---|---|---|---|---|
| Id at 50 mV forward | 1.238 nA | stage_n_id_comp_50m | 5.238 pA | stage_n_id_diode_50m |
| Id at 100 mV forward | 7.314 nA | stage_n_id_comp_100m | 33.70 pA | stage_n_id_diode_100m |
| on-resistance at 50 mV | 40.40 Mohm | stage_n_ron_comp_50m | | |
| blocking current at 1 V | 425.9 pA | stage_n_leak_comp_1v | 2.667 pA | stage_n_leak_diode_1v |

At the same 0.2 V compensation the NMOS unit carries 146 times less current than the PMOS unit at 50 mV and 107 times less at 100 mV (hand). A DC sweep of the NMOS gate in run unit_op finds the gate voltage at which one NMOS unit carries the 180.6 nA of one compensated PMOS unit at 50 mV forward, and the NMOS blocking current at that gate.

| figure | value | name |
|---|---|---|
| NMOS gate above vss for 180.6 nA at 50 mV | 0.3932 V | n_gate_match_50m |
| NMOS blocking current at 1 V with that gate | 75.77 nA | n_leak_match_1v |

With its gate near 0.39 V, one NMOS unit matches one PMOS unit in forward current and blocks with a fifth of the PMOS unit's 393.9 nA.

### 4.6 NMOS channel length and two units

The NMOS unit is compared below with the same width at L = 0.15 um, and two units with one 4.5 um device at both lengths, all compensated by 0.2 V. The two-unit figures are twice those of section 4.5 (hand), and the rest are from run unit_op.

| device | Id at 50 mV | Id at 100 mV | blocking at 1 V | names |
|---|---|---|---|---|
| one unit, 2.25/0.35 | 1.238 nA | 7.314 nA | 425.9 pA | stage_n_* |
| one 2.25/0.15 device | 0.5200 nA | 2.871 nA | 828.4 pA | n_l015_* |
| two units, 2 x 2.25/0.35 | 2.475 nA | 14.63 nA | 851.7 pA | hand |
| one 4.5/0.35 device | 2.784 nA | 16.74 nA | 937.1 pA | n_w45_* |
| one 4.5/0.15 device | 1.219 nA | 6.949 nA | 1543 pA | n_w45_l015_* |

At L = 0.35 um the unit carries 2.4 to 2.5 times the forward current of the 0.15 um device and half its blocking current, so the longer channel is better on both counts in these models. Two units carry 11 to 13 % less current and 9 % less blocking current than one 4.5 um device at L = 0.35 um.

## 5 Divider segments

### 5.1 One segment

The source-to-drain drop of one diode-connected div_seg, with its current forced from source to drain, is given below from run unit_op.

| current | drop (V) | name |
|---|---|---|
| 0.1 nA | 0.1389 | div_seg_drop_100p |
| 1 nA | 0.2319 | div_seg_drop_1n |
| 3.2 nA | 0.2849 | div_seg_drop_3n2 |
| 10 nA | 0.3420 | div_seg_drop_10n |
| 100 nA | 0.4794 | div_seg_drop_100n |

The drop rises by 93 mV over the decade from 0.1 to 1 nA, 110 mV from 1 to 10 nA and 137 mV from 10 to 100 nA (hand). The drop passes the segment's own threshold of 0.416 V between 10 and 100 nA, so the segment is below threshold over the whole nanoampere range.

### 5.2 Groups at 1 nA

The drops of segment groups carrying 1 nA in total are given below from run unit_op. A parallel group has every segment as its own diode. A stack is a series of div_seg_stack segments with one shared gate tied to the bottom drain.

| element | drop (V) | name |
|---|---|---|
| 16 segments in parallel | 0.1215 | parallel16_drop_1n |
| 4 segments in parallel | 0.1743 | parallel4_drop_1n |
| 2 segments in parallel | 0.2024 | parallel2_drop_1n |
| 1 segment | 0.2319 | div_seg_drop_1n |
| stack of 2 | 0.2626 | stack2_drop_1n |
| stack of 4 | 0.2943 | stack4_drop_1n |
| stack of 16 | 0.3642 | stack16_drop_1n |
| 4 diode segments in series | 0.9275 | series4_drop_1n |

The segment cells span a range of drops at one current in both directions. Parallel groups give stronger elements, and stacks give weaker ones whose drop grows slowly with length, while diodes in series add their drops.

### 5.3 Drop change for 100 times the current

Every element of a divider carries the same current, so the compensation voltage moves by the change of its top element's drop. The drop of three elements is given below at four currents from run unit_op, with its change over a factor of 100 in current.

| element | 0.1 nA (V) | 1 nA (V) | 10 nA (V) | 100 nA (V) | move 0.1 to 10 nA (V) | move 1 to 100 nA (V) |
|---|---|---|---|---|---|---|
| 1 segment | 0.1389 | 0.2319 | 0.3420 | 0.4794 | 0.2031 | 0.2475 |
| 4 diode segments in series | 0.5558 | 0.9275 | 1.368 | 1.918 | 0.8123 | 0.9901 |
| stack of 4 | 0.1928 | 0.2943 | 0.4201 | 0.6065 | 0.2273 | 0.3123 |

The names are div_seg_drop_*, series4_drop_* and stack4_drop_*, and the moves are div_seg_move_*, series4_move_* and stack4_move_*. Four diodes in series move 4.0 times as much as one segment, because each is its own diode at the same current. A stack of four moves only 1.12 times as much as one segment from 0.1 to 10 nA and 1.26 times from 1 to 100 nA, where its drop passes the threshold. A weaker top element can therefore be built from stacked segments without multiplying the drift of the compensation voltage, which is the reason for the second segment cell.

### 5.4 One long segment against a stack of eight

One div_seg_long of L 8 um takes the place of a stack of eight div_seg_stack segments on one gate. The length was chosen from runs of the divider step's procedures from a script outside the repository on the committed tables and fit (`doc/sizer.md`, section 8.7), one with stacks of 1 um segments only and one with the long cell at each model-bin edge of 2, 4 and 8 um. L 8 um gave the least drift floor (127.4 mV, against 128.1 mV with 1 um segments only and 136.5 and 137.4 mV at 2 and 4 um) and the fewest divider transistors (51, against 295 with 1 um segments only), at a band excess of 72.83 mV, within 10 mV of the least (70.09 mV at 2 um), with the terms of `doc/sizer.md`, section 8.

The long segment is compared below with the stack of eight, both with the gate on the bottom drain and the current forced from top to bottom. The drops at tt are from run unit_op (long_drop_* and stack8_drop_*), and the difference, long minus stack, is hand.

| current | div_seg_long (V) | stack of eight (V) | difference (mV) |
|---|---|---|---|
| 0.1 nA | 0.2400 | 0.2211 | 18.9 |
| 1 nA | 0.3537 | 0.3279 | 25.8 |
| 10 nA | 0.4933 | 0.4658 | 27.5 |
| 100 nA | 0.7358 | 0.6941 | 41.7 |

The same two elements at the other corners are given below from runs unit_op_ss_cold and unit_op_ff_hot. These are copies of `benches/unit_op.sp` under `/tmp` with the `.lib` line set to ss and `.temp` to -40, or to ff and 85, run as run unit_op is, and they were run outside the committed bench. The ss_cold and ff_hot corners of signoff also set the resistors and capacitors high or low, which these runs leave nominal. The segments contain neither.

| current | ss_cold long (V) | ss_cold stack (V) | ss_cold difference (mV) | ff_hot long (V) | ff_hot stack (V) | ff_hot difference (mV) |
|---|---|---|---|---|---|---|
| 0.1 nA | 0.4885 | 0.4915 | -3.1 | 0.03019 | 0.02338 | 6.8 |
| 1 nA | 0.5920 | 0.5882 | 3.8 | 0.1341 | 0.1032 | 30.8 |
| 10 nA | 0.7102 | 0.7094 | 0.8 | 0.2878 | 0.2490 | 38.8 |
| 100 nA | 0.9110 | 0.9025 | 8.5 | 0.5642 | 0.5046 | 59.6 |

The long segment drops more than the stack at every point but one, by 0.8 to 59.6 mV, and 3.1 mV less at ss_cold and 0.1 nA. The difference grows with the current and is largest at ff_hot. Part of it comes from the wells. Each stacked segment sits in its own n-well on its own source, while the long device has one well on its top. A stack of eight in one well on its top drops 8.0, 9.6, 13.4 and 24.8 mV more than the stack of own wells at tt at the four currents above (run long_well, outside the repository), and the rest lies in the model, which serves the long device from its bin of 8 to 20.2 um and the segments from the bin of 1 to 1.5 um. From 1 to 100 nA the long segment moves 1.544, 1.442 and 1.797 times as much as one div_seg at tt, ss_cold and ff_hot, and the stack of eight 1.479, 1.421 and 1.676 times (hand, from the div_seg_drop_* figures of the same runs).

A div_seg_long is held to within 60 mV of the stack of eight at 0.1, 1, 10 and 100 nA and at tt, ss_cold and ff_hot. This tolerance is the largest difference measured above, 59.6 mV at ff_hot and 100 nA, rounded up to the next 10 mV.

The kit gives each pfet_01v8_lvt a threshold shift of `sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)`, with l and w in um, in the delvto term of its subcircuit (`libs.tech/combined/continuous/models_fet.spice`). MC_MM_SWITCH is 1 in the tt_mm section of the library, mismatch_factor is 1, and the draw has a sigma of 1. The parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt is 1.089e-2 V um (`continuous/models_global.spice`). The decks here and signoff load `libs.tech/combined`, so the parameters were read there. The sigma of the threshold is therefore 10.89 mV / sqrt(0.42 x 8) = 5.94 mV for div_seg_long and 10.89 mV / sqrt(0.42 x 1) = 16.80 mV for one div_seg_stack (hand). If each of eight independent segments moved the stack's drop by an eighth of its own shift, the drop would spread by 16.80 mV x sqrt(8) / 8 = 5.94 mV, the same as the long device with one-for-one weight, because both have 3.36 um2 of gate (hand).

The weights were measured at tt and 1 nA by raising the delvto of one device at a time by 1 mV from its nominal value of zero (run long_sens, outside the repository). A rise of delvto by 1 mV lowers the magnitude of the threshold by 1 mV, and the drop falls by the weight. The spread was sampled over 30 mismatch draws of the tt_mm section at 1 nA with `.option seed=1` to `seed=30`, one draw a run (run long_mc, outside the repository). The results are given below.

| figure at 1 nA, tt | stack of eight | div_seg_long | from |
|---|---|---|---|
| sigma of one device's threshold | 16.80 mV | 5.94 mV | hand, kit formula |
| sigma of the drop, equal weights | 5.94 mV | 5.94 mV | hand |
| drop change per threshold change | 0.102, 0.105, 0.107, 0.111, 0.115, 0.120, 0.130, 0.127 (top to bottom) | 0.912 | run long_sens |
| sigma of the drop, measured weights | 5.47 mV | 5.42 mV | hand, from run long_sens |
| sampled sigma of delvto | 17.34 mV (240 devices) | 7.11 mV (30 devices) | run long_mc |
| sampled sigma of the drop | 6.10 mV | 6.48 mV | run long_mc |

The long device and the stack of eight spread alike. A sigma sampled from 30 draws lies within 0.74 to 1.26 times the true one with 95 % confidence (hand, chi-square with 29 degrees of freedom). The sampled drop sigmas are 1.12 (stack) and 1.20 (long) times those from the measured weights, and the long device's 30 draws of delvto spread 1.20 times the kit's 5.94 mV, so its drop follows its draws. In every draw the stack drops 0.8 to 5.9 mV more than its weights predict from the drawn delvto values, a second-order term of the stack that the weights leave out, while the long device stays within 0.01 mV of its prediction (hand, from runs long_sens and long_mc).

### 5.5 Targets

The divider current target is below 1 % of the load current at -20 dBm into 1 Mohm. Table I of *A Wide-Range Highly Power Efficient RF-to-DC Rectifier for RF Energy Harvesting Systems* (section III) gives a PCE of 25.3 % at -20 dBm, which is 2.53 uW into 1 Mohm, 1.59 V and 1.59 uA (hand). The target for all five dividers is therefore 15.9 nA, or about 3.2 nA each (hand). This is close to the 1.5 V estimate that the target was first based on. The output of this design at -20 dBm is not known until the chain is sized.

The top element should drop about half the PMOS threshold, 0.168 to 0.199 V by the two definitions of section 3, at nanoamperes. The segment meets this within the budget, as follows (from the tables of sections 5.1 to 5.3).

| top element | drop near 0.17 to 0.20 V at |
|---|---|
| 1 segment | between 0.1 and 1 nA (0.1389 and 0.2319 V) |
| 2 segments in parallel | 1 nA (0.2024 V) |
| 4 segments in parallel | 1 nA (0.1743 V) |
| stack of 4 | 0.1 nA (0.1928 V) |

A parallel group of N identical segments carrying I drops what one segment drops at I/N. One segment reaches 0.168 to 0.199 V at about 0.2 to 0.44 nA (hand, log interpolation between the 0.1 and 1 nA points). At the full 3.2 nA budget a single segment drops 0.2849 V, which is above half the threshold, so a top element that carries the whole budget needs about 7 to 16 segments in parallel (hand). A divider held to 0.1 to 1 nA is met by one to four segments or by a short stack. The 0.42/1 um segment therefore reaches half the threshold below the budget, and whole-cell groups move that current up (parallel) or down (stacks).

## 6 MIM unit

The kit model gives the unit 2 fF/um2 x (w + 0.15 um)(l + 0.15 um) at tt. For w = l = 11.03 um this is 2 fF/um2 x 124.99 um2 = 0.2500 pF, and 16 units are 3.9998 pF (hand). Run unit_op drives one unit and an array of 16 with 1 V of AC at 915 MHz and takes C from the imaginary part of the current, with the results below.

| element | C | name |
|---|---|---|
| 1 unit | 0.2500 pF (249.98 fF) | mim_unit_c |
| 16 units | 3.9998 pF | mim16_c |

The simulated and hand figures agree to the fifth digit, so 16 units give the 4 pF coupling capacitor.

## 7 Findings on the chosen sizes

The figures support the chosen units, with the points below.

1. The NMOS unit does not argue against itself, but the paper's proportion of 4.5 um NMOS to 10 um PMOS does not carry over at equal compensation. At 0.2 V the NMOS unit carries 146 times less current than the PMOS unit, so two NMOS units would make M1 by far the weakest device of the chain, and matching it by width would take about 146 times as many units (hand). M1 should instead get its own compensation, which is 0.39 V for equal current (section 4.5), and its blocking current is then a fifth of a PMOS unit's.
2. L = 0.35 um is the right length for the NMOS unit in these models. It gives 2.4 to 2.5 times the forward current and half the blocking current of the 0.15 um device.
3. The PMOS current changes steeply with length near 0.35 um, falling 5 times at 0.5 um. This gives the most current per area, but the blocking current compensated by 0.2 V is half the forward current at 100 mV, and the 0.5 um device has a ratio of 0.226. This argues for including the PMOS length in the chain sweep, not against the drawn unit.
4. Two stage units differ from the paper's single devices by 9 to 13 % in current, which is far smaller than the step of one unit in a width sweep.
5. The segment and stack cells give the half-threshold top element within the 3.2 nA budget, and the stack keeps the drift of a weak element near that of one segment.
6. Sixteen MIM units give 3.9998 pF at tt.

## 8 Not run

The figures are for tt at 27 C only, except in section 5.4, where div_seg_long and the stack of eight were also run at ss_cold and ff_hot and with mismatch at tt. The ss and ff corners and mismatch of every other element, the junction and gate capacitance of the stage units, the junction areas of the segments, the extracted cells, and any chain or PCE run were not run for this document. The NMOS gate of 0.39 V in section 4.5 is an equal-current figure, not an optimum, which is for the compensation study to find.

# Limiter

## 1 Design

The output limiter is a shunt from `out` to `vss` that conducts once the output rises past its onset, so that the top of the input power range holds every device of the chain inside its rating. It is a stack of three levels of diode-connected pfet_01v8 (standard threshold), each level two `lim_stage_p` cells in parallel (W 5 um and L 0.5 um each). Every level sits in the n-wells of its own cells, tied to the level's source, so no terminal pair of any transistor sees more than one level's drop. The limiter uses only 1.8 V transistors, so it adds no rating row of its own, and it has no ideal element.

The limiter's ports are listed below.

| port | description |
|---|---|
| top | the chain's output, `out` |
| bottom | `vss` |

The cell `lim_stage_p` is drawn by `cells/lim_stage_p.tcl` through the shared stage drawing `cells/stage_p.tcl`, which also draws `rect_stage_p` and `rect_stage_p_l050`. It passes drc, lvs and pex in signoff as a member of `[library]`. The stack is written by `tandem::limiter::netlist` as the subcircuit `limiter`, every unit its own instance.

All figures below come from one run of `tandem-sizer size --step limiter -j 7` (1 min 43 s on 7 cores), whose tables are committed in `designs/rect915_1meg/` as `limiter_bounds.tsv`, `limiter_stack.tsv`, `limiter_stress.tsv`, `limiter_nodes.tsv` and `limiter_startup.tsv`, and of the record that `make record` rebuilds from them. The chain is the chosen chain of `doc/sizer.md` (section 7, one NMOS unit) at each corner's study optimum, driven in the delivered form, so the chain takes the whole input power at the fundamental. The run was repeated after the study and the chain sweep were read again with the limiter in place, which changed the chain by one NMOS unit and left the stack as it was.

## 2 The case

Without a limiter the chain's output at -5 dBm reaches 15 to 16 V, and the largest peak voltage across any 1.8 V transistor and any MIM capacitor exceeds both ratings at every corner, as listed below.

| corner | output (V) | 1.8 V transistor (V) | device, terminal pair | MIM capacitor (V) | device, terminal pair |
|---|---|---|---|---|---|
| tt | 15.93 | 4.473 | M2, n2 and n1 | 14.03 | C7, n7 and rf |
| ss_cold | 16.05 | 4.518 | M2, n2 and n1 | 14.20 | C7, n7 and rf |
| ff_hot | 15.20 | 4.252 | M8, out and n7 | 13.30 | C7, n7 and rf |

The ratings are 1.95 V and 5.0 V. M2 takes the full swing of n1 in blocking, and C7 holds nearly the whole output. The step prints each figure as `CORNER.stress.fet_1v8_v` and `CORNER.stress.mim_v` with its device and terminal pair, and the stress table holds both.

## 3 Bounds

The onset must lie between two bounds at every corner. The lower bound is the output at which the chain's PCE first reaches 35 %, the 30 % of the peak row with 5 points of margin, or the output at which the window's top, read as V² / (R P) = 15 %, lies 15 dB above the window's lower edge, the 12 dB of the window row with 3 dB of margin, whichever is higher. The margins stand for the loss of the fixed off-chip match, which the delivered form leaves out. The upper bound is the output at which the first kind reaches its rating, read from the stress of the chain without a limiter at -22, -19, -16 and -14 dBm and interpolated in the output.

| corner | lower bound (V) | upper bound (V) | power to hold at -5 dBm (uW) |
|---|---|---|---|
| tt | 1.246 | 5.615 | 253.8 |
| ss_cold | 1.651 | 5.491 | 257.4 |
| ff_hot | 1.502 | 5.713 | 231.1 |

The power to hold is the chain's DC output power at -5 dBm, which the limiter must take at its held output.

## 4 Sizing

A passive stack of diode-connected low-threshold PMOS cannot serve. The fitted pfet_01v8_lvt threshold runs from 0.098 V at ff_hot to 0.529 V at ss_cold (`doc/sizer.md`, section 4.2), so a stack that stays off at 1 V at ff_hot sits far too high at ss_cold. The standard-threshold pfet_01v8 moves much less over the corners, and the stack's exponential knee keeps its current at 1 V at picoamperes.

`tandem-sizer size --step limiter` swept every stack of 2, 3 or 4 levels of 2, 4, 6, 10, 16 or 24 units by a DC sweep at each corner. It reads the onset as the output at which the stack draws the load's own current, V / R, the current at 1 V (the sensitivity row's output), and the output at which the stack alone takes the power to hold. A stack is valid when at every corner its onset lies inside the bounds, its current at 1 V is at most 1 % of the load's (10 nA), and its held output lies below the upper bound. Of the valid stacks the one with the widest margin is chosen, the margin being the smallest over the corners of the onset's height above the lower bound and the held output's depth below the upper bound. Of the 18 stacks 13 are valid, 2 levels of 2 units and every stack of 3 and 4 levels. Two levels of 4 or more units draw more than 10 nA at 1 V at ff_hot, and from 6 units their onset there also falls below the lower bound. Three levels of 2 units has the widest margin, 1.03 V at ff_hot, where the onset sits 1.03 V above the lower bound.

The chosen stack's figures are given below.

| corner | onset (V) | current at 1 V | held output at -5 dBm (V) | current sunk at -5 dBm (uA) |
|---|---|---|---|---|
| tt | 2.941 | 1.186 pA | 3.810 | 66.6 |
| ss_cold | 3.388 | 0.687 pA | 4.099 | 62.8 |
| ff_hot | 2.528 | 86.5 pA | 3.507 | 65.9 |

The onset spreads by 0.86 V over the corners, inside a gap of at least 3.8 V between the bounds. The current at 1 V is at most 86.5 pA, against the 10 nA allowed.

## 5 Chain with the limiter

The chain with the limiter was solved at -5 dBm at each corner for the stress figures. Both stay inside their ratings on the schematic at every corner.

| corner | output (V) | 1.8 V transistor (V) | device, terminal pair | MIM capacitor (V) | device, terminal pair |
|---|---|---|---|---|---|
| tt | 3.595 | 1.451 | M2, n2 and n1 | 3.228 | C7, n7 and rf |
| ss_cold | 3.915 | 1.521 | M2, n2 and n1 | 3.563 | C7, n7 and rf |
| ff_hot | 3.317 | 1.350 | M8, out and n7 | 2.897 | C7, n7 and rf |

The chain and limiter were also swept over the power grid at each corner. The window now ends below the top of the grid, where the held output makes PCE fall 1 dB for each dB of input power, and the peak lies near the onset. Sensitivity is the input power at which the output reaches 1 V.

| corner | window (dBm) | width (dB) | peak PCE (%) at (dBm) | sensitivity for 1 V (dBm) |
|---|---|---|---|---|
| tt | -34.85 to -11.80 | 23.05 | 51.33 at -20 | -25.74 |
| ss_cold | -32.41 to -10.70 | 21.71 | 53.25 at -18 | -25.27 |
| ff_hot | -33.23 to -12.97 | 20.26 | 44.12 at -21 | -25.39 |

## 6 Startup

The startup bench starts the chain and limiter at -10 dBm from every node at 0 V, with every compensated gate on its cathode and M1's gate on `vss`, the state right after RF is applied, and with the 10 pF hold capacitor. The drive is the amplitude that the shooting finds for the same bench at -10 dBm, and the run stops when the output crosses 90 % of that steady output. The chain reaches the limiter at every corner, so the startup does not wait for the taps.

| corner | steady output (V) | t90 (us) | timepoints |
|---|---|---|---|
| tt | 3.216 | 0.602 | 16,545 |
| ss_cold | 3.553 | 0.213 | 5,866 |
| ff_hot | 2.928 | 0.619 | 16,996 |

Every crossing lies far inside the 50 us of the startup row and the 20 us that the budget counts.

## 7 Not covered yet

The figures are those of the schematic in the delivered form. The stress and startup rows of the specification are judged on the extracted rectifier with the fixed match and the dividers, which do not exist yet, so `rectifier:spec:stress_1v8`, `rectifier:spec:stress_mim` and `rectifier:spec:startup_90pct` stay pending. The node table also holds the DC average of every chain node with the limiter, which the record keeps as its `limited` lines and the divider step sizes the dividers from (`doc/sizer.md`, section 8).

# Steady state

## 1 Method

The rectifier's figures are taken at periodic steady state, which a cold-start transient reaches only after tens of microseconds and the divider taps after milliseconds. The sizer finds it by shooting on the period-averaged charge balance instead (`lib/tandem/steady.tcl`, with the Newton core in `lib/tandem/newton.tcl`).

The state is the voltage of every capacitor node of the chain (n1 to n7 and `out`) at the start of a trial, and, on a bench that sets a power, the amplitude of the drive. A trial sets each node's `.ic` value by `alterparam`, resets, and runs three RF periods without `uic`, so ngspice holds the nodes for the initial operating point and releases them at t = 0. The residual of a node is its change over the last period. A linear capacitor's average current over a period is C times that change, so the change is the charge balance in volts. It does not need the large displacement current of a coupling capacitor averaged to a few parts in ten million, which an averaged current would. The residual of the drive is the logarithm of the power the chain takes over its target.

Every trial runs on a fixed step of a thirtieth of the RF period. The truncation tolerance (`trtol`) is raised so that the step never falls below that, which keeps the trial a smooth function of its start and puts the last period on a uniform grid. Over a whole period of uniform samples the trapezoid rule is exact for a periodic wave, so the node changes, the input power, the load power and the average output are read from the samples of the last period (`wrdata`), not from `meas`, which keeps seven digits and interpolates at the ends. A last period that is not on the uniform grid fails the trial.

Newton steps use a forward-difference Jacobian (0.1 mV a node, 0.01 % of the amplitude), reused with Broyden's rank-one updates while the steps shrink to half, and renewed when they do not. Each step is capped at the larger of 0.5 V and a quarter of a node's voltage, and at 30 % of the amplitude, and halved until a residual norm weighted by the Jacobian's diagonal falls. A point has converged when the Newton step of the output is below 0.2 % of the output, that of every other node below 1 mV and that of the amplitude below 0.1 %, because the step is the estimate of the remaining error. A point that has not converged in 30 iterations runs the chain for 300 periods from Newton's last state and starts again from there, up to three times, and then fails with its folder named. Every fall-back is counted in the point's timepoints.

The first point of a study column starts from a Dickson estimate at -14 dBm: the output of a 30 % PCE shared evenly over the eight devices, and an amplitude of one device's share plus 0.5 V. Every later point starts from a straight line through its two neighbours in dB. Each column keeps one `ngspice -p` process, so the kit library is read once.

## 2 Checks

### 2.1 Cold start

The method was held against cold-start transients on the study chain at the study optimum of each corner (`designs/rect915_1meg/record.tcl`), at -10 and -18 dBm, at tt and ss_cold. Each was run by the command below, which solves the point by shooting and then runs the same chain from every node at 0 V at the amplitude the shooting found, for 50,000, 100,000 and 200,000 periods (55, 109 and 219 us), each run from 0 V.

```
tclsh benches/steady/coldstart.tcl CORNER PIN_DBM 200000
```

The results are given below. PCE is the delivered form over the last period of each run.

| point | shooting output (V) | shooting PCE (%) | shooting iterations, timepoints | cold output at 50,000 / 100,000 / 200,000 periods (V) | cold PCE at 200,000 periods (%) | output difference | PCE difference (points) |
|---|---|---|---|---|---|---|---|
| tt, -10 dBm | 8.16663 | 66.6310 | 4, 2,254 | 8.16742 / 8.16742 / 8.16742 | 66.6887 | +0.010 % | +0.058 |
| tt, -18 dBm | 2.82011 | 50.1426 | 6, 3,332 | 2.82047 / 2.82047 / 2.82047 | 50.1893 | +0.013 % | +0.047 |
| ss_cold, -10 dBm | 8.27165 | 68.4229 | 6, 3,430 | 8.27126 / 8.27126 / 8.27127 | 68.3968 | -0.005 % | -0.026 |
| ss_cold, -18 dBm | 2.79251 | 49.2268 | 8, 4,410 | 2.79250 / 2.79250 / 2.79250 | 49.2223 | -0.000 % | -0.005 |

The cold runs took 1,500,008, 3,000,008 and 6,000,008 timepoints, a thirtieth of a period a step. Every cold run had settled by 50,000 periods, to the sixth digit of the output between its three lengths. The shooting agrees with the settled runs within 0.013 % of the output and 0.058 point of PCE, against the 0.5 % and 0.5 point that the plan allows, at 2,254 to 4,410 timepoints from a cold estimate.

### 2.2 Step

The step of a thirtieth of a period was held against a hundredth at two points, each solved by shooting with both steps by the command below.

```
tclsh benches/steady/steps.tcl CORNER PIN_DBM
```

| point | steps a period | output (V) | PCE (%) | timepoints |
|---|---|---|---|---|
| tt, -10 dBm | 30 | 8.16663 | 66.6310 | 2,254 |
| tt, -10 dBm | 100 | 8.16548 | 66.6103 | 7,084 |
| ss_cold, -18 dBm | 30 | 2.79251 | 49.2268 | 4,410 |
| ss_cold, -18 dBm | 100 | 2.79320 | 49.2524 | 13,860 |

The two steps agree within 0.03 point of PCE, against the 0.5 point that the plan allows.

### 2.3 Step through the L-section

Through the L-section the step of section 2.2 does not hold by itself. The trapezoid rule gives a capacitor or inductor at a step h the reactance of the frequency (2/h) tan(wh/2), 0.37 % above the band at 30 steps a period, and at the match's loaded Q near 16 that detunes the parts by a share of the power that differs by corner. Every transient that drives the rectifier through the L-section, and every delivered-form sweep of the match step, therefore runs its source at the band times x/tan(x), x = pi/30, with the step a thirtieth of that period and the parts at the band, which puts every charge and flux of the deck back at its reactance at the band at the fundamental (`tandem::rectifier::form`, the form `warped`). The method is pinned to the trapezoid rule there. Each bench prints its form, for example `form warped, drive at 911.6529 MHz (the band 915 MHz times 0.996342), 30 steps a period, trapezoid rule`. The study, the chain sweep and the power step run under the ideal drive at the band (the form `band`), where section 2.2 holds.

The form was held against 240 steps a period with the drive at the band at each corner's peak, both edges of its 15 % window and its 1 V level, as the confirming sweep of the committed 1 MOhm candidate found them in the bench form (`designs/rect915_1meg/match_rows.tsv`), by the command below, on the schematic netlist of the build. Each level starts from the committed state nearest it and walks there in grid steps, and the point at 240 steps starts from the bench form's solution.

```
tclsh benches/steady/form.tcl 1meg CORNER
tclsh benches/steady/form.tcl delivered tt -18
```

The table gives each point in the bench form and at 240 steps, from runs of the bench on commit 1acfad2 through the committed match `f1.0-08-07`, each starting from that commit's states. The levels are those of the match sweep's confirming sweep of that candidate in `designs/rect915_1meg/match_rows.tsv`, which ran with the drive at the band, because the sweep in the warped form had not ended (`unbuilt:sizer:match_warped`); the bench form's own peak, edges and 1 V level were not found again for this table. The timepoints of the bench form count the walk's last point only.

| point | level (dBm) | PCE, bench form | reflected, bench form | output, bench form | timepoints, bench form | PCE, 240 steps | reflected, 240 steps | output, 240 steps | timepoints, 240 steps | PCE difference (points) | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| peak, tt | -19.22 | 42.22 % | 12.52 % | 2.248 V | 3,234 | 42.28 % | 12.36 % | 2.249 V | 2,912 | -0.06 | holds |
| window foot, tt | -26.39 | 12.54 % | 38.09 % | 0.5366 V | 5,390 | 12.43 % | 37.43 % | 0.5343 V | 2,912 | +0.11 | holds |
| window top, tt | -12.04 | 15.00 % | 19.25 % | 3.062 V | 3,234 | 15.00 % | 19.19 % | 3.063 V | 8,736 | -0.00 | holds |
| 1 V, tt | -24.10 | 22.39 % | 23.08 % | 0.9333 V | 3,136 | 22.61 % | 23.07 % | 0.9379 V | 2,912 | -0.22 | holds |
| peak, ff_hot | -21.00 | 29.22 % | 3.78 % | 1.524 V | 98 | 29.22 % | 3.73 % | 1.524 V | 728 | +0.00 | holds |
| window foot, ff_hot | -27.23 | 17.23 % | 10.94 % | 0.571 V | 1,764 | 16.91 % | 11.11 % | 0.5658 V | 2,912 | +0.31 | holds |
| window top, ff_hot | -14.03 | 15.04 % | 23.01 % | 2.438 V | 1,372 | 15.04 % | 22.97 % | 2.438 V | 728 | +0.00 | holds |
| 1 V, ff_hot | -23.96 | 26.14 % | 4.14 % | 1.025 V | 5,292 | 26.14 % | 4.13 % | 1.025 V | 728 | +0.00 | holds |
| peak, ss_cold | -17.04 | 35.48 % | 23.14 % | 2.649 V | 4,214 | 35.60 % | 22.95 % | 2.653 V | 3,640 | -0.11 | holds |
| window foot, ss_cold | -22.34 | 11.56 % | 40.39 % | 0.8213 V | 2,548 | 11.63 % | 40.08 % | 0.8238 V | 2,912 | -0.07 | holds |
| window top, ss_cold | -10.87 | 14.90 % | 19.10 % | 3.492 V | 30,674 | 14.90 % | 18.97 % | 3.492 V | 8,736 | -0.00 | holds |
| 1 V, ss_cold | -22.12 | 12.55 % | 38.53 % | 0.8776 V | 3,038 | 12.65 % | 38.26 % | 0.8812 V | 2,912 | -0.10 | holds |

Every point holds PCE within 0.5 point (the largest difference is 0.31 point, ff_hot's window foot) and the reflected share within 1 point (the largest is 0.66 point, tt's window foot) of 240 steps. A point at 240 steps took 728 to 8,736 timepoints from the bench form's solution. The delivered point below, under the ideal drive at the band, ran on commit 73b6563 and holds as section 2.2 found.

| point | level (dBm) | PCE, bench form | reflected, bench form | output, bench form | timepoints, bench form | PCE, 240 steps | reflected, 240 steps | output, 240 steps | timepoints, 240 steps | PCE difference (points) | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delivered, tt | -18.00 | 43.32 % | - % | 2.621 V | 3,724 | 43.31 % | - % | 2.62 V | 1,456 | +0.01 | holds |

### 2.4 In CI

Test form_sim-1 (`tests/form_sim.test`) solves ss_cold at -18 dBm through the committed 1 MOhm match in the bench form and at 240 steps at the band, and the two must agree within 0.5 point of PCE and 1 point of reflected share. The fault `drive_at_band` drives the source at the band again with 30 steps, and form_sim-1 must fail. Run outside signoff on a patched copy of the tree before commit 73b6563, the bench form gave 36.47 % with 16.01 % reflected against 32.12 % with 22.91 % at 240 steps, and signoff's fault check caught it in the `.ci/run` of commit 002f698 (6 of 6 faults caught). On the unpatched code form_sim-1 gave 32.03 % with 23.15 % reflected against 32.12 % with 22.90 % (2,548 and 3,640 timepoints).

Test steady-4 (`tests/steady.test`) solves the tt optimum at -18 dBm and holds it for 1,000 periods (about 30,000 timepoints) from the method's solution, and the output must stay within 0.1 %. Test steady-1 finds the DC level of a slow node, a sine plus 0.7 V through 1 GOhm into 1 pF (a 1 ms time constant, about 900,000 periods), within 1 mV from below and from above in at most four iterations. Test steady-3 holds the study bench at 0 V against the chain with every gate on its cathode within 0.5 point of PCE.

## 3 Not covered yet

The divider taps and the inner nodes of the dividers are not states yet, so the runs with dividers (at least 200 us from the method's solution at the four points above and at -5 dBm at tt) and the 10 us in-CI repeat on the rectifier netlist are not run. They are held in `unbuilt:sizer:steady_state`.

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

The table gives each point in the bench form and at 240 steps, from runs of the bench through the committed match `f3.0-06-06`, on the code of commit 0c9908e with this change's match and states, each starting from the committed state nearest its level. The levels are those of the match sweep's confirming sweep of that candidate in the warped form (`designs/rect915_1meg/match_rows.tsv`). The timepoints of the bench form count the walk's last point only.

| point | level (dBm) | PCE, bench form | reflected, bench form | output, bench form | timepoints, bench form | PCE, 240 steps | reflected, 240 steps | output, 240 steps | timepoints, 240 steps | PCE difference (points) | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| peak, tt | -18.97 | 44.42 % | 7.55 % | 2.373 V | 2,156 | 44.42 % | 7.48 % | 2.373 V | 728 | +0.00 | holds |
| window foot, tt | -25.83 | 15.06 % | 32.85 % | 0.6272 V | 2,744 | 15.01 % | 32.38 % | 0.6262 V | 2,912 | +0.05 | holds |
| window top, tt | -12.00 | 15.00 % | 15.63 % | 3.077 V | 2,842 | 15.01 % | 15.59 % | 3.077 V | 7,280 | -0.00 | holds |
| 1 V, tt | -23.88 | 24.27 % | 21.04 % | 0.9966 V | 7,546 | 24.22 % | 20.79 % | 0.9956 V | 2,912 | +0.05 | holds |
| peak, ff_hot | -21.00 | 29.21 % | 3.69 % | 1.523 V | 882 | 29.16 % | 3.73 % | 1.522 V | 2,184 | +0.05 | holds |
| window foot, ff_hot | -27.37 | 14.94 % | 17.32 % | 0.5231 V | 686 | 14.70 % | 17.48 % | 0.5189 V | 2,912 | +0.24 | holds |
| window top, ff_hot | -13.92 | 14.99 % | 20.29 % | 2.465 V | 1,470 | 14.99 % | 20.27 % | 2.465 V | 728 | +0.00 | holds |
| 1 V, ff_hot | -24.02 | 24.77 % | 7.24 % | 0.9907 V | 882 | 24.92 % | 7.33 % | 0.9938 V | 2,912 | -0.16 | holds |
| peak, ss_cold | -16.86 | 39.65 % | 16.63 % | 2.858 V | 5,586 | 39.71 % | 16.41 % | 2.861 V | 2,912 | -0.07 | holds |
| window foot, ss_cold | -21.89 | 14.94 % | 33.40 % | 0.9834 V | 3,430 | 14.95 % | 33.10 % | 0.9836 V | 1,456 | -0.01 | holds |
| window top, ss_cold | -10.84 | 14.92 % | 14.25 % | 3.507 V | 15,680 | 14.93 % | 14.13 % | 3.508 V | 10,192 | -0.00 | holds |
| 1 V, ss_cold | -21.84 | 15.23 % | 33.08 % | 0.9985 V | 1,862 | 15.22 % | 32.74 % | 0.9982 V | 2,184 | +0.01 | holds |

Every point holds PCE within 0.5 point (the largest difference is 0.24 point, window foot, ff_hot) and the reflected share within 1 point (the largest is 0.47 point, window foot, tt) of 240 steps. A point at 240 steps took 728 to 10,192 timepoints from the bench form's solution. The same study through the band form's match `f1.0-08-07`, at the levels of its band-form sweep, held too, with at most 0.31 point of PCE and 0.66 point of reflected share (commit 1acfad2). The delivered point below, under the ideal drive at the band, ran on commit 73b6563 and holds as section 2.2 found.

| point | level (dBm) | PCE, bench form | reflected, bench form | output, bench form | timepoints, bench form | PCE, 240 steps | reflected, 240 steps | output, 240 steps | timepoints, 240 steps | PCE difference (points) | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delivered, tt | -18.00 | 43.32 % | - % | 2.621 V | 3,724 | 43.31 % | - % | 2.62 V | 1,456 | +0.01 | holds |

### 2.4 In CI

Test form_sim-1 (`tests/form_sim.test`) solves ss_cold at -18 dBm through the committed 1 MOhm match in the bench form and at 240 steps at the band, and the two must agree within 0.5 point of PCE and 1 point of reflected share. The fault `drive_at_band` drives the source at the band again with 30 steps, and form_sim-1 must fail. Through the committed match, on a patched copy of this change run outside signoff, the bench form gave 39.20 % with 12.03 % reflected against 35.67 % with 17.38 % at 240 steps, and on the unpatched code 35.58 % with 17.48 % against 35.70 % with 17.33 % (98 and 2,912 timepoints from the committed state). Through the band form's match the fault was caught by signoff's fault check in the `.ci/run` of commits 002f698 and 1acfad2 (6 of 6 faults caught).

Test steady-4 (`tests/steady.test`) solves the tt optimum at -18 dBm and holds it for 1,000 periods (about 30,000 timepoints) from the method's solution, and the output must stay within 0.1 %. Test steady-1 finds the DC level of a slow node, a sine plus 0.7 V through 1 GOhm into 1 pF (a 1 ms time constant, about 900,000 periods), within 1 mV from below and from above in at most four iterations. Test steady-3 holds the study bench at 0 V against the chain with every gate on its cathode within 0.5 point of PCE.

## 3 Not covered yet

The divider taps and the inner nodes of the dividers are not states yet, so the runs with dividers (at least 200 us from the method's solution at the four points above and at -5 dBm at tt) and the 10 us in-CI repeat on the rectifier netlist are not run. They are held in `unbuilt:sizer:steady_state`.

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

### 2.3 In CI

Test steady-4 (`tests/steady.test`) solves the tt optimum at -18 dBm and holds it for 1,000 periods (about 30,000 timepoints) from the method's solution, and the output must stay within 0.1 %. Test steady-1 finds the DC level of a slow node, a sine plus 0.7 V through 1 GOhm into 1 pF (a 1 ms time constant, about 900,000 periods), within 1 mV from below and from above in at most four iterations. Test steady-3 holds the study bench at 0 V against the chain with every gate on its cathode within 0.5 point of PCE.

## 3 Not covered yet

The divider taps and the inner nodes of the dividers are not states yet, so the runs with dividers (at least 200 us from the method's solution at the four points above and at -5 dBm at tt) and the 10 us in-CI repeat on the rectifier netlist are not run. They are held in `unbuilt:sizer:steady_state`.

# Design review table

Each finding of the design review of the plan is answered by a test, a run or a part of the project. The table below names that answer for findings R1 to R17. Where the part is not built yet, the table names the part that will answer the finding and the row of `signoff/pending` that holds it open.

## 1 First review

The first review read the plan with three reviewers side by side. Its findings are answered as follows.

| finding | answer | state |
|---|---|---|
| R1 study bench drives M1 the wrong way | the study bench places the M1 source between gate and `vss`, and a test holds the study bench at 0 V against the uncompensated chain within 0.5 point of PCE | not built (`unbuilt:sizer:vcomp_study`) |
| R2 divider drift floor and M1's element | divider sizing with series and parallel elements, M1's own element, drift as the objective with its floor printed, and the divider A sweep kept as a test case; the leaf cells `div_seg` and `div_seg_stack` give the elements (section 2, case 3) | cells drawn, sizing not built (`unbuilt:sizer:divider`) |
| R3 match judged on the extracted netlist | the match step computed from `signoff extract` at tt and committed with the design | not built (`unbuilt:sizer:match`) |
| R4 m3_gate_on_drain escapes the proof | the proof bench finds each main device by its anode and cathode nets and reads its gate net; the fault m3_gate_on_drain | not built (`rectifier:spec:vcomp_prediction`, `unbuilt:rectifier:fault_m3`) |
| R5 n_doubled changes nothing signoff reads | the proof computes its prediction at run time; n_doubled also runs as a command fault on the equation (1) test | not built (`unbuilt:rectifier:fault_n`) |
| R6 forced start lost at the transient | `.ic` without `uic`, values set by `alterparam` and `reset`, in the steady-state method | not built (`unbuilt:sizer:steady_state`) |
| R7 settling test accepts a slow tail | the settling rule on three windows with an extrapolated residual, with tests on rising and falling exponentials | not built (`unbuilt:sizer:steady_state`) |
| R8 faults and pending rows across milestones | each fault aimed at an item that passes when it lands; the five `rectifier:faults:` rows are dropped until their faults exist, and `unbuilt:rectifier:fault_*` rows hold the patches open | pending list in place |
| R9 CI budget counted too low | `make bench-cost`, which fails a bench over its timepoint count | not built (`unbuilt:sizer:steady_state`) |
| R10 cold-start comparison cannot run in CI | four cold-start runs outside CI with a committed report, and one bounded in-CI repeat | not built (`unbuilt:sizer:steady_state`) |
| R11 sweeps cannot be rebuilt in CI | study and chain tables committed beside their generator; CI rebuilds the record from them | not built (`unbuilt:sizer:vcomp_study`, `unbuilt:sizer:chain`) |
| R12 faults budgeted at half their cost | the proof as operating points with forced chain nodes | not built (`rectifier:spec:vcomp_prediction`) |
| R13 PCE window edges undefined | the widest contiguous window, edges at the grid end reported as a lower bound, with tests for each case | not built (`rectifier:spec:pce15_range`) |
| R14 `[[rebuilt]]` compared a file with itself | every step writes under `build/`, and `make views` copies to the committed places; the leaf cells already follow this (`[[rebuilt]]` on `cells/*.mag` against `build/cells/*.mag`, run by `make test`) | in place for the cells |
| R15 startup judged against a late final value | a true cold-start bench including the taps, and the 10 us tap time constant at -10 dBm as a sizing target | not built (`rectifier:spec:startup_90pct`) |
| R16 swapped MSB weight has nothing to fail | a command fault on an own test of the DAC weights | not built (`unbuilt:sar_adc:fault_msb`) |
| R17 dividers B and D rectify part of the RF | the tap-current correction of step 4 of the steady-state method | not built (`unbuilt:sizer:steady_state`) |

## 2 Second review

A second review of the plan raised four cases by reading alone. Each was run as the shortest simulation that could show it, at tt and 27 C with the leaf cells in stand-in circuits, or worked by hand where no block exists yet. The decks are in `benches/review/` and each is run from an empty folder under `build/runs/` whose `.spiceinit` holds `set ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1`, as follows.

```
NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/review/NAME.sp
```

The cases and their answers are summarised below.

| case | verdict | answer | state |
|---|---|---|---|
| 1 tap filters to vss hold M2, M4 and M6 off after a drop in power | holds in part | the tap filters of M2, M4 and M6 return to n2, n4 and n6, with an own test that steps the input from -5 to -18 dBm | rule recorded, dividers not built (`unbuilt:sizer:divider`) |
| 2 no clamp, so devices are overstressed inside the power range | holds | the clamp is designed before the Release 2 layout, with an own binding test of every transistor and capacitor voltage up to -5 dBm | open (`unbuilt:ldo_clamp:block`) |
| 3 diode-connected segments cannot form a weak top element | holds | the cell `div_seg_stack`, whose gate is brought out so that a series stack acts as one long device, with the own row `stack_drift_ratio` and the fault `stack_gate_on_drain` | cell, row and fault in place; divider sizing not built (`unbuilt:sizer:divider`) |
| 4 the CI budget omits runs and the settling windows do not fit it | holds in part | a steady-state method that fits the timepoint counts, and a budget that counts bench-cost and the 500 kOhm and 300 kOhm drift rows | rule recorded, method not built (`unbuilt:sizer:steady_state`) |

### 2.1 Case 1

Run `tap_hold.sp` (transient to 20 ms, 2,022 timepoints) drives a stand-in divider E of 36 div_seg segments, tap one segment below its drain, with the drain falling from 7.3 V to 1.5 V in 20 us. With the tap filter to vss, the tap stays above its drain for the whole 20 ms with 1 pF and for 5.6 ms with 0.25 pF. The excess is 0.50 V at 100 us and 0.34 V at 1 ms with 1 pF. The case overstates the hold, because the top segment conducts backwards through its well junction and caps the excess at 0.6 to 0.76 V within about 8 us. With the filter returned to the drain, the tap stays 0.18 to 0.20 V below the drain through the whole fall.

Run `stage_forward.sp` (DC sweeps) gives the cost of a gate above the cathode. At 0.3 V forward one rect_stage_p unit carries 18.3 uA with its gate 0.2 V below the cathode, 98 nA with it 0.2 V above and 1.0 nA with it 0.4 V above. M6 is therefore off while its tap is held high. The collapse of the output below 1 V needs the chain and was not run. Returning the filters to the cathodes also means that M2, M4 and M6 start uncompensated on a cold start, so startup_90pct must be read with this arrangement.

### 2.2 Case 2

Worked by hand. At -5 dBm and 30 % PCE the output into 1 MOhm is 9.74 V, 1.22 V for each of the eight devices, and the peak RF at the chain input is at most 1.78 V for an input resistance of 5 kOhm. Every device then sees 2.2 to 3.0 V between its gate and a diffusion, against the 0 to 1.95 V range of the kit's 1.8 V device models (SkyWater SKY130 PDK documentation, device details). The overstress starts near -10 to -8 dBm. The case understates the capacitors, because C5 (6.1 V), C6 (7.3 V) and C7 (8.5 V) exceed the 5.0 V range of cap_mim_m3_1 given by the same documentation. signoff does not check device voltages, so the own test of the answer is what guards them.

### 2.3 Case 3

Run `div_drift.sp` (operating points and one DC sweep) forces current through one div_seg, four div_seg in series and four div_seg_stack segments on one gate. From 1 to 100 nA their drops move by 247.5 mV, 990.1 mV (4.00 times) and 312.3 mV (1.26 times). The weak-inversion slope of one segment gives n Vt = 36.3 mV, so the case's exp(150/36) = 64 and its 3,777 cells stand. The case's 60 elements are too few. A stand-in divider E with a 64-segment stack over 60 single segments drifts 143 mV from a drain of 1.3 V to 7.3 V, and over 120 single segments 98 mV, because the lower segments sit at 10 to 20 mV where the current falls faster than the exponential.

The same stand-in carries only picoamperes (3.97 pA at 4.3 V over 120 segments), which gives a tap time constant near 2.3 ms with a 0.25 pF filter, against the 10 us target at -10 dBm. A divider current near 0.9 nA would be needed, so the time-constant target rather than the top element may set the divider area. This point was found by the same run and is held open with the divider sizing.

The row `stack_drift_ratio` of `signoff/rectifier.toml` keeps the case. Its bench `benches/seg_drift.sp` measures the drop change of four shared-gate segments from 1 to 100 nA over that of one div_seg on the extracted cells, and the row allows at most 1.5, where a stack wired as diodes gives 4. `signoff sim signoff/rectifier.toml segdrift` gave 1.262 at tt, 1.222 at ss_cold and 1.397 at ff_hot on the extracted cells. The tt figure agrees with the 312.3 mV over 247.5 mV (1.262) of `div_drift.sp` on the schematic cells, a second simulation of the same measurement. The fault `stack_gate_on_drain` ties the poly of each segment to its drain in both views, which passes LVS and gives 4 at every corner.

### 2.4 Case 4

Worked by hand against the budget of the plan, and `signoff help spec` was read. The 500 kOhm and 300 kOhm drift rows add 7.2 core-minutes that the budget omits. `make bench-cost` runs about 2,020,000 timepoints, 15.5 minutes at 0.46 ms a timepoint, where 5 minutes are allowed with the unit tests. Three settling windows of 6 us take 494,000 timepoints, against 120,000 for a point and 20,000 for a Monte Carlo point. The claim that vcomp_drift_mc runs at three corners does not hold. The help text says that samples run "at the typical corner or its corners", the locked row names no corners, and a small probe configuration outside the project ran the samples of such a row at tt alone. The Monte Carlo row stays at 18 core-minutes, and the corrected total is about 149 core-minutes before the settling shortfall, still above 120.

A chain node between two compensated devices has a time constant near 0.6 us (4 pF over two devices of two units each, at a zero-bias conductance of 1.60 uS a unit from `stage_forward.sp`), and n7 between the uncompensated M7 and M8 near 71 us at zero bias, so 3 us is plausible but not shown.

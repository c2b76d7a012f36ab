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

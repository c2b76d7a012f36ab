=====================
Design review table
=====================

1 Cases
=======

Every case of the design review of the plan is listed below with its failing case, its severity, the fix made to the plan and what covers it in the project. R1 to R17 come from the first review, S1 to S4 from the second, T1 to T6 from the third, U2, U5, V2 and V3 from the fourth and fifth, the cases of those two reviews that the match and the pce and sens benches answer, W1 to W5 from the sixth, which the match chosen over the corners, the trials without re-reading the circuit, the committed starting states and the tiler's labels answer, and X1 to X4 from the seventh, which the warped form of the source drive, the divider cell of longer L and the match rebuilt from the extracted netlist answer. A case marked serious needs a test or run in the project. Where the part is not built yet, the last column names the row of ``signoff/pending`` that holds the case open.

.. list-table:: Design-review cases
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, or the pending row
   * - R1
     - The study bench placed the ideal source between gate and cathode for M1 as for M2 to M6. The cathode of M1 is its source, so M1 conducted in its blocking half-cycle and spoiled the whole PCE map.
     - serious
     - For M1 the source sits between gate and ``vss``, with the gate higher. The study bench at 0 V must reproduce the uncompensated chain, which is a test.
     - Test steady-3 (``tests/steady.test``): the study bench with every source at 0 V against the chain with every gate on its cathode, within 0.5 point of PCE at -20 dBm at tt.
   * - R2
     - With equal segments and a wider top segment, divider A drifted 250 to 280 mV from -20 to -5 dBm for every mix tried, and M1's gate moved from 57 to 416 mV.
     - serious
     - Elements of several segments in series or in parallel, a sized element for M1, the drift as the sizing objective with its floor printed, and design changes as the attempts of the out-of-reach rule. The divider A sweep is kept as a test case.
     - Leaf cells ``div_seg``, ``div_seg_stack`` and ``div_seg_long`` with the rows ``stack_drift_ratio`` and ``long_drift_ratio`` (section 2.3). The divider step of ``doc/sizer.md`` (section 8) sizes parallel and stacked elements and M1's divider F, prints its drift floor (127.4 mV) and writes it into the record. The drift row on the extracted rectifier is ``rectifier:spec:vcomp_drift``.
   * - R3
     - A match tuned on the schematic loses 16 % of the power to 30 fF of wiring at ``rf``, so the PCE rows would read low for a reason outside the rectifier.
     - serious
     - The sign-off match comes from the extracted netlist at tt and is committed with the design.
     - The match is chosen again on the netlist that ``signoff extract`` writes from the tiled layout, by the rule of W1 and W2 in the warped form (``make match-sweep VIEW=extracted``, outside CI), and its tables are committed in ``designs/rect915_1meg/extracted/`` with the layout's commit (``doc/sizer.md``, section 12.15). ``designs/rect915_1meg/match.tcl`` holds both matches, each load's line naming its view, and the pce and sens benches take the one of their netlist's view (tests match-46, match-47 and pce-40, and the fault ``match_view_ignored``, whose patch makes the benches take the schematic's match on any netlist, fails pce-40). Test match_sim-2 puts the extracted netlist's capacitors into the schematic and holds the susceptance they add at ``rf`` at tt and -18 dBm (437.3 fF) against the sum of the capacitors from nets that swing with ``rf`` to quiet ones (472.8 fF) within 10 %. Through the extracted match the 1 MOhm rows miss by up to 4.821 points, so ``rectifier:spec:peak_pce``, ``pce15_range`` and ``sensitivity_1v`` stay in ``signoff/pending`` with their figures.
   * - R4
     - The fault m3_gate_on_drain patches both views, so LVS passes, and divider B is untouched. A proof that reads V(n3) minus V(tap) is unchanged by it.
     - serious
     - The proof bench finds each main device by its anode and cathode nets and reads its gate net.
     - Fault m3_gate_on_drain in ``signoff/rectifier.toml`` failed ``spec:vcomp_prediction/schematic`` with 100 % at every corner (``doc/sizer.md``, section 9.4), and test proof-2 finds the gates of M2 and M3 swapped. Since the configuration takes the layout, the fault's build runs the tiler after the netlist writer, so the patch reaches both views through the netlist that the tiler places, and the fault names ``spec:vcomp_prediction`` on the extracted netlist.
   * - R5
     - The fault n_doubled changed the sizer's prediction but nothing that signoff reads.
     - serious
     - The proof computes its prediction at run time, and n_doubled also runs as a command fault on the equation (1) test against its hand calculation.
     - Faults n_doubled (``spec:vcomp_prediction/schematic``, 8.7 to 50.6 %) and n_doubled_equation (``tests/equation1.test`` fails at case equation1-2) in ``signoff/rectifier.toml`` (``doc/sizer.md``, section 9.4).
   * - R6
     - ngspice recomputes the operating point at the start of a transient, so a node forced with ``alter`` starts cold.
     - serious
     - ``.ic`` without ``uic``, with values from parameters set by ``alterparam`` and ``reset``.
     - ``unbuilt:sizer:steady_state``
   * - R7
     - Two windows within 0.2 % pass a slow tail, so a true 0.95 V at -18 dBm could pass sensitivity_1v as 1 V.
     - serious
     - Windows of twice the slowest time constant and an extrapolated residual, later replaced by shooting (S4), whose Newton step is the estimate of the remaining error.
     - Tests newton-3 to newton-6 (each convergence limit from both sides), steady-1 (a 1 ms node found within 1 mV) and steady-4 (a settled point held for 1,000 periods within 0.1 %), and the cold-start runs of ``doc/steady_state.md``.
   * - R8
     - n_doubled aimed at a row that fails for lack of a layout cannot turn a passing item into a failing one, and Release 1 could not be cut.
     - serious
     - Each fault is aimed at an item that passes when it lands and is moved later. Releases 1 and 2 are milestones cut by ``signoff run --release``.
     - ``signoff/pending``: the ``rectifier:faults:`` rows are dropped until their faults exist, and the ``unbuilt:rectifier:fault_*`` rows hold the patches open. n_doubled, ma0_widened and m3_gate_on_drain were aimed at ``spec:vcomp_prediction/schematic``, which passed on the schematic, and were caught there; since the configuration takes the layout they are aimed at ``spec:vcomp_prediction`` on the extracted netlist, which passes, and the layout faults cap_shorted and stage_opened at lvs (``doc/layout.md``, section 2).
   * - R9
     - Counted bench by bench, the specification line alone took at least 94 core-minutes against 50, and the pce sweep had no bound.
     - serious
     - The budget is counted in timepoints per bench, a cost check fails a bench over its count, the pce grid is bounded and Monte Carlo samples start warm.
     - ``unbuilt:sizer:steady_state``
   * - R10
     - A cold start with taps that settle in milliseconds takes hours of one core and cannot run in CI.
     - serious
     - Four cold-start runs outside CI in a committed report, and a bounded in-CI check that a settled point stays settled.
     - The four cold-start runs of the study chain in ``doc/steady_state.md`` and test steady-4. The runs with dividers are ``unbuilt:sizer:steady_state``.
   * - R11
     - The study and chain sweeps are hundreds of steady-state points and do not fit CI.
     - serious
     - Their tables are committed beside their generator, and CI rebuilds the record from them and the quick steps.
     - ``designs/rect915_1meg/study.tsv``, ``chain.tsv``, ``nodes.tsv`` and ``currents.tsv``, written by ``tandem-sizer study`` and ``tandem-sizer size --step chain``. ``make test`` rebuilds ``record.tcl`` and the plots from them, and the ``[[rebuilt]]`` entries of ``signoff/rectifier.toml`` compare them with the committed copies.
   * - R12
     - Three faults rebuild the layout and rerun LVS and extraction, and each re-ran nine steady-state points, which the budget counted at half their cost.
     - serious
     - The proof is a set of operating points with forced chain nodes, which costs seconds, and the faults are budgeted anew.
     - The command bench ``proof`` (``benches/proof.tcl``) runs three operating points a corner. ``rectifier:spec:vcomp_prediction`` waits for the extracted rectifier.
   * - R13
     - A PCE window touching the end of the sweep, in two pieces, or with its peak at the end was undefined.
     - not serious
     - The widest contiguous window, reported at the grid end as a lower bound with a note, and a peak at the end reported as the end value, with a test for each case.
     - ``rectifier:spec:pce15_range``
   * - R14
     - ``[[rebuilt]]`` compared a file with itself, because ``make`` wrote the record and netlist in place.
     - not serious
     - Every step writes under ``build/``, ``make views`` copies to the committed places and ``[[rebuilt]]`` compares the two.
     - ``[[rebuilt]]`` entries for the leaf cells, the record, the plots and ``netlists/rectifier.spice`` against ``build/``, checked in every ``make test``.
   * - R15
     - After RF is applied the taps charge through nanoampere dividers, so startup was judged against a final value that they reach much later.
     - not serious
     - The startup bench is a true cold start including the taps. T2 replaced its tap time-constant target.
     - ``rectifier:spec:startup_90pct``
   * - R16
     - The converter's rows are all stretch, so the swapped MSB weight had nothing to fail.
     - not serious
     - A command fault on an own test of the DAC weights.
     - ``unbuilt:sar_adc:fault_msb``
   * - R17
     - The taps of dividers B and D carry the RF of n3 and n5, so an operating point without RF misses a shift of the tap.
     - not serious
     - A correction of the taps from their average current, later replaced by the inner divider nodes as states of the shooting (T4).
     - The inner divider nodes and taps as states of the power-step bench (T4, ``doc/sizer.md``, section 10). The comp bench that reads the taps under RF is ``rectifier:spec:vcomp_drift``.
   * - S1
     - With tap capacitors to ``vss``, a step from -5 to -18 dBm leaves the tap of divider E 0.6 to 0.76 V above its drain for over 20 ms, and a stage unit with its gate 0.4 V above its cathode carries 1 nA where it should carry 18 uA.
     - serious
     - Every PMOS tap capacitor goes across the top element to the cathode, and the own row ``power_step`` holds every compensated gate below its cathode 5 us after the step.
     - Runs ``tap_hold`` and ``stage_forward`` (section 2.1). The netlist writer puts every PMOS tap capacitor across its top element (test netlist-4). The own row ``power_step`` passes on the schematic at every corner, every gate at least 67.7 mV below its cathode 5 us after the step (``doc/sizer.md``, section 10).
   * - S2
     - At -5 dBm into 1 MOhm the output reaches about 9.7 V, every device sees 2.2 to 3.0 V against 1.95 V, and C5 to C7 exceed the 5 V of the MIM capacitor.
     - serious
     - An output limiter sized before the dividers, and the binding rows stress_1v8 and stress_mim in the locked specification. A passive diode stack cannot both stay off at the sensitivity point and clamp below the rating.
     - Hand calculation (section 2.2). The limiter of ``doc/limiter.md`` and its stress figures on the schematic at -5 dBm from ``tandem-sizer size --step limiter``. The rows on the extracted rectifier are ``rectifier:spec:stress_1v8`` and ``rectifier:spec:stress_mim``.
   * - S3
     - Diode-connected segments in series drift as many times as they have segments, so they cannot form a weak top element.
     - serious
     - The cell ``div_seg_stack`` with its gate brought out, the own row ``stack_drift_ratio`` and the fault ``stack_gate_on_drain``.
     - Run ``div_drift`` (section 2.3). Row ``stack_drift_ratio`` and fault ``stack_gate_on_drain`` in ``signoff/rectifier.toml``, run by every ``make test``. The divider step builds weak elements as shared-gate stacks only, of up to six ``div_seg_stack`` or of one to four ``div_seg_long`` cells.
   * - S4
     - Three settling windows at a 3 us time constant take 494,000 timepoints against 120,000 for a point, and taps fed by picoamperes never settle by waiting.
     - serious
     - Steady state by shooting on the period-averaged charge balance of every capacitor node and tap, with Newton steps as the error estimate, and a recounted budget.
     - Hand count (section 2.4). The shooting method on the chain nodes (``doc/steady_state.md``), with tests newton-1 to newton-9 and steady-1 to steady-9, and the study's timepoints (``doc/sizer.md``, section 6.3). The divider nodes as states are ``unbuilt:sizer:steady_state``.
   * - T1
     - At -20 dBm n2 sits near 0.43 V, and the compensation of M2 (near 0.2 V) and of M1 (near 0.39 V) add to 0.59 V on divider A. No middle section gives less than 134 mV of drift on M1.
     - serious
     - M1 takes its gate from its own string, divider F, from an even node with its tap capacitor to ``vss``.
     - Divider F of the divider step, from n2, n4 or n6 (the search chose n2), its compensating element last (``doc/sizer.md``, section 8.3), and test netlist-3.
   * - T2
     - One segment at 0.2 V carries 471 pA at tt, 0.27 pA at ss_cold and 38 nA at ff_hot, so a 10 us tap time constant at ss_cold draws over 1 uA at ff_hot.
     - serious
     - The tap time constant is printed at every corner and is not a constraint, the current limit is taken at ff_hot, and the startup row is met by the limiter's design, shown by a startup run at ss_cold on the chain and limiter.
     - The divider step holds the current at ff_hot and prints the tap time constant at every corner, 89.6 to 137 us at tt, 13 to 45 ms at ss_cold and 12.5 to 16.7 us at ff_hot (``doc/sizer.md``, section 8.3). The startup run at ss_cold is in ``doc/limiter.md`` (section 6), and the row on the extracted rectifier is ``rectifier:spec:startup_90pct``.
   * - T3
     - Rerunning each bench for its cost, cold first points of Monte Carlo samples, about 70 library loads and the in-CI repeat were not counted.
     - serious
     - The cost check reads the timepoint counts from signoff's logs of the same run, and the budget counts the other items, 105 core-minutes in all.
     - ``unbuilt:sizer:steady_state``
   * - T4
     - The element below an RF-carrying tap rectifies part of the RF, so the inner divider nodes sit at other DC levels under RF, and each shooting trial restarted them at the wrong level.
     - serious
     - Every inner node of every divider is a state, with its Jacobian block from the operating point's conductances, and the long-run check includes -5 dBm.
     - The rectifier's steady state (``tandem::rectifier``, used by the step, pce and sens benches) takes every tap as a Newton state and balances every other divider node on the period-averaged currents of the element model over each trial's waveforms (``doc/sizer.md``, section 12.1), and tests rectifier-5 and rectifier-6 hold that balance against the divider solve and a bisection. The long-run check at -5 dBm is ``unbuilt:sizer:steady_state``.
   * - T5
     - The stress bench took the extracted capacitance from ``out`` to ``vss`` for a MIM capacitor, so stress_mim would fail with no MIM overstressed.
     - serious
     - The bench selects transistors and ``cap_mim_m3_1`` instances by model name, and a test puts a parasitic capacitor at 5.5 V that must leave the figure unchanged.
     - Tests stress-1 (devices by model name through subcircuits), stress-2 (an unknown kind fails) and stress-5 (a wiring capacitor at 5.5 V leaves ``stress.mim_v`` unchanged). The stress bench on the extracted rectifier is ``rectifier:spec:stress_mim``.
   * - T6
     - ngspice adds 1e-12 S across every junction and converges currents to 1 pA, while a divider at ss_cold carries 0.03 to 0.3 pA a segment, so the simulated divider would be set by ``gmin``.
     - serious
     - Every bench that contains a divider lowers ``gmin`` and ``abstol`` below its currents, and a test shows the divider's operating point unchanged when both are lowered by another decade.
     - The device fit sets both to 1e-18 (``doc/sizer.md``, section 4.1). The record holds both for every corner from the least divider current, the proof bench takes them, and test divider_sim-2 moves divider A's operating point at ss_cold by 17 uV with both a decade lower (``doc/sizer.md``, section 8.5).
   * - U2
     - The divider and match steps were no longer quick, but CI reran them: each match-power trial on the extracted netlist costs about 5.5 core-minutes.
     - serious
     - The choice of match power is a sweep table committed with its timepoint counts and rerun outside CI; CI rebuilds the L-section of each load from one tt point at the chosen power.
     - ``tandem-sizer match --sweep`` (``make match-sweep``, outside CI) writes the part and row tables with every point's and sweep's timepoints, each sweep in a process of its own, and they were committed as ``designs/rect915_1meg/match_parts.tsv`` and ``match_rows.tsv`` from the run of ``doc/sizer.md``, section 12.4; since the match chosen over the corners (W1, W2) the sweep writes five tables (``match_delivered.tsv``, ``match_candidates.tsv``, ``match_screen.tsv``, ``match_rows.tsv`` and ``match_points.tsv``, section 12.10). ``make``, ``make test`` and ``make views`` run ``tandem-sizer match``, which rebuilds each load's L-section from the candidate the tables chose, from one point at its corner and power or, for today's grid points, from the candidate table without a point, and signoff's ``rebuilt`` check holds ``designs/rect915_1meg/match.tcl`` to it. Tests match-22 to match-27 hold the choice and the sweep process.
   * - U5
     - The margins were ranked before the fixed match existed; a reflection of 0.081 erases the delivered-form margin at ff_hot.
     - medium
     - The match and the pce and sens benches come first, and the corners are solved through the parts of the tt match.
     - The benches ``pce`` and ``sens`` run in ``signoff run`` through the committed match at every corner (``doc/sizer.md``, sections 12.3 and 12.5). The sweep of ``doc/sizer.md``, section 12.4, gives both forms at every corner: through the chosen -15 dBm match the fixed parts cost tt 6.19 points of peak PCE and 6.96 dB of window, ff_hot 2.90 points and 3.92 dB, and ss_cold 7.23 points and 5.49 dB. ff_hot misses peak_pce and pce15_range through every candidate, and ss_cold misses pce15_range through the chosen one: ``rectifier:spec:peak_pce/schematic`` and ``rectifier:spec:pce15_range/schematic`` in ``signoff/pending``, with their figures.
   * - V2
     - A pce grid from -27 dBm could not see the window of a lower limiter onset.
     - serious
     - The grid runs from -36 to -3 dBm, below the window's lower edge at every corner.
     - Test pce-1 holds the grid from -36 to -3 dBm, and the pce bench runs it in signoff. In the sweep of ``doc/sizer.md``, section 12.4, the grid reached below the window's lower edge at every corner in both forms (edges from -20.52 to -30.84 dBm). The limiter's bounds were read before this issue and are not re-read here.
   * - V3
     - The budget counted points of a chain without the loop through the dividers.
     - serious
     - Finite-difference columns for every tap and M1's gate, and the budget recounted on the counts that the benches measure with the dividers.
     - ``tandem::rectifier`` carries a column for every tap, M1's gate among them (``doc/sizer.md``, section 12.1), and tests rectifier_sim-1 and rectifier_sim-2 solve the -20 dBm points at ss_cold and ff_hot that failed before. The counts of the match point and of cold points at -20 and -5 dBm at every corner are in ``doc/sizer.md``, section 12.6, and each pce and sens run in signoff prints its timepoints (section 12.5): the pce sweeps through the committed matches took 68,430 to 105,188 timepoints at tt, ff_hot and the stretch loads in the sweep run and 586,170 at ss_cold, against 44,000 in the budget. The pce bench holds each run to 150,000 timepoints (tests steady-10, steady-11 and pce-34), so at ss_cold it stops before its sweep ends. The recount of the plan's section 8 and the cost check are ``unbuilt:sizer:steady_state``.

   * - W1
     - With the ff_hot L-section chosen, CI would still rebuild the match from one tt point, so the rebuilt check would fail on every run, and the extracted match and the divider search would again use a tt match.
     - serious
     - The match file names the corner and power (or grid point) of its candidate, CI and the extracted match rebuild it from the same, and the divider search ranks its sets through a match chosen by the same rule.
     - The match file names each load's candidate with the corner and power of the admittance it was built from, or corner ``grid`` and power ``none`` for a point of the grid (tests match-7, match-40 and match-41). ``tandem-sizer match``, which ``make``, ``make test`` and ``make views`` run, rebuilds the parts from the same: from one point at that corner and power under the ideal drive from its committed state, or the grid point as ``designs/rect915_1meg/match_candidates.tsv`` holds it (``doc/sizer.md``, sections 12.2 and 12.10), and signoff's ``rebuilt`` check holds ``designs/rect915_1meg/match.tcl`` to it in every run. The committed states follow the corner the match file names (test states-11), and the pce and sens benches stop with one line on a match naming a corner the design lacks, or none (tests pce-35 and pce-36). The match from the extracted netlist is chosen by the same rule and rebuilt the same way from its own tables (``doc/sizer.md``, section 12.15), and the divider search that ranks its sets through the same procedures is issue 17's (the ``vcomp_drift`` rows of ``signoff/pending``).
   * - W2
     - Exact L-sections alone miss the compromise: the tt L-section reflects 15.0 % at ff_hot, while a shunt value between the two would put about a quarter of that on each.
     - serious
     - A grid of shunt and series values spanning the corners' L-sections joins the candidates, screened from every corner's admittance and output against delivered power, and the best few are confirmed by pce sweeps through the source.
     - ``tandem-sizer match --sweep`` screens, besides the L-sections of every corner's admittance at -24, -21, -18 and -15 dBm, a coarse grid and three fine grids of parts (424 candidates for 1 MOhm) from the delivered-form sweeps at every corner, and confirms the best three by pce sweeps through the source at every corner (``doc/sizer.md``, section 12.10). The best exact L-section screened to a least margin of -2.12 (``tt-15``) and the best grid point to -0.858; of the confirmed candidates ``f1.0-08-07`` (88.48 nH and 0.2076 pF, matching 14.08 kohm and 0.135 pF exactly) had the largest least margin, -1.51, set by ff_hot's peak PCE of 28.49 %, where the tt L-section of the step before gave -2.40 at ff_hot (27.60 %) in the sweep of section 12.4. In the warped form of X1 the sweep chose ``f3.0-06-06`` (85.07 nH and 0.2237 pF), least margin -0.957, set by ss_cold's window of 11.04 dB (section 12.11). On the dividers of ``div_seg_long`` cells of X3 it chose ``f3.0-02-01`` (88.62 nH and 0.2076 pF), least margin -0.1053, set by ss_cold's window of 11.89 dB (section 12.14). Tests match-22 and match-23 hold the reflected share against a hand calculation and ngspice's power balance, match-26 the screen of a point by hand, match-44 and match-45 the fine grids, match-30 to match-37 the picks and the choice, and match_sim-1 the screen against the point through the committed parts (a listed miss on its reflected share in the band form, passing in the warped form). No candidate meets every corner's rows, so ``rectifier:spec:peak_pce/schematic`` and ``rectifier:spec:pce15_range/schematic`` stay in ``signoff/pending`` with their figures.
   * - W3
     - A trial of three periods through an L-section of Q near 16 would read its last period before the ring-up ends; the plan did not say that the L-section's own state is shot.
     - checked, plan only
     - The voltage at ``rf`` and the shunt inductor's current at t = 0 are Newton states under the source drive; the inductor's current is set by a current source across it that conducts only at t = 0.
     - ``tandem::rectifier`` holds both as states (``doc/sizer.md``, section 12.1). Since section 12.7 the voltage is set by a behavioural voltage source in the inductor's branch and the current by a behavioural current source across the inductor, each conducting only at t = 0 and fed by a DC source that a trial changes by ``alter`` (``tandem::rectifier::drive_lines``). Every pce and sens run of signoff solves through them; the benchmark ``benches/steady/trials.tcl`` compares the pce sweep at tt through the match with the earlier pwl form (section 12.7).
   * - W4
     - About 283 of the 297 forced nodes were inner divider nodes, which the plan did not label; Magic names an unlabelled net by its position, so a bench on the extracted netlist could not force them, and under a layout fault only labelled nets can be probed.
     - serious
     - The tiler labels every inner divider node with its netlist name from the record.
     - ``tandem-sizer layout`` labels every net of the record's netlist on its wires (``doc/layout.md``, section 2). Test layout-14 tiles the default record and finds all 57 nets of its netlist, and no other, by name in Magic's own flat extraction of the written cell (tandem::layout::check_labels), and test layout-15 tiles it with a copy of the tiler that ``tests/faults/label_dropped.patch`` changes to leave out the label of the divider node ``b3_2``, which the check names. That layout still passes lvs, because signoff's extraction names every net after the schematic net that lvs pairs it with, so the check reads Magic's extraction and not signoff's (section 4).
   * - W5
     - At the measured pce counts the pce line rises from 11 to about 20 core-minutes and the total past 120, and about 55 cold points remain in CI; cheaper trials do not make them fewer.
     - serious
     - Every bench's first point starts from a committed steady state of its corner and power, each Monte Carlo sample from the nominal state, and section 8 is recounted on the measured counts before the divider search starts.
     - ``tandem-sizer states`` (``make states``, outside CI) solves and commits the states in ``designs/rect915_1meg/states/``: the match step's tt point of each load, the power step's -5 dBm point at every corner, and the pce and sens levels of every run through the committed match (-18 dBm, with -21 and -15 dBm, and at ss_cold every level of the pce grid, -3 dBm among them since the Newton core's near null step of ``doc/sizer.md``, section 12.12). The match step, the power step and the pce and sens benches start their first points from them, and CI runs no cold point where one exists (``doc/sizer.md``, section 12.7); the five sens runs of a signoff run took 98 timepoints each, against 83,530 in all before. Tests states-1 to states-11 hold the file's reading, its faults and the list of states; the benchmark's case ``stale`` solved a point from a state one match old to within 0.07 of the tolerance of the point from its own state. The Monte Carlo samples start from the nominal state once a bench runs them (the comp bench's issue). The recount of section 8 on the measured counts is the bench table of ``doc/sizer.md``, section 12.8; the cost check that holds each bench to its line is ``unbuilt:sizer:steady_state``.
   * - X1
     - Scaling the L-section's two parts by x/tan(x) leaves the rectifier's own capacitance and the wiring that extraction adds read 0.37 % high by the trapezoid rule at 30 steps, and the screen's delivered-form admittances carry the same warp, so the parts were tuned to a Cp 0.37 % high.
     - serious
     - Every transient through the L-section, and every delivered-form sweep of the match step, drives its source at the band times x/tan(x), x = pi/30, with the step a thirtieth of that period and the parts at the band, with the method pinned to the trapezoid rule. The study, the chain sweep and the power step stay at the band.
     - ``tandem::rectifier::form`` sets the form in one place and each bench prints it (tests rectifier-15 to rectifier-19: the factor against its hand value of 0.996342 at 30 steps and 0.9999429 at 240, a step count of zero, too few or garbled failing with one line). Test form_sim-1 solves ss_cold at -18 dBm through the committed match in the bench form and at 240 steps at the band, and must agree within 0.5 point of PCE and 1 point of reflected share; the fault ``drive_at_band`` drives the source at the band again and must fail it. The step study of ``benches/steady/form.tcl`` takes the same pair at every corner's peak, window edges and 1 V level (``doc/steady_state.md``, section 2.3).
   * - X2
     - With pre-warped parts only 60 steps would pass at every corner, which doubles every line that drives through the match.
     - serious
     - The drive's pre-warp keeps 30 steps, and each committed state names the form it was solved in, so that states of another form are known stale.
     - State files carry a line ``form KIND STEPS`` (``lib/tandem/states.tcl``); a state of another form or of none is reported stale and costs iterations, never the answer (tests states-13 to states-15). The bench costs at 30 steps are the step study's timepoint columns (``doc/steady_state.md``, section 2.3).
   * - X3
     - The bench-cost cure, longer divider elements, came after the comp, Monte Carlo, stress, startup and repeat benches that need it; at 295 divider segments of L 1 um a timepoint cost about 5.8 ms in a 2-core CI, and those benches would have added about 80 core-minutes.
     - serious
     - The divider element's length is chosen for the bench cost before the tiler places the dividers and before those benches land.
     - The cell ``div_seg_long`` (pfet_01v8_lvt W 0.42 um, L 8 um, a bin edge) with the own row ``long_drift_ratio`` and the fault ``long_gate_on_top``; the fit ``pfet_long`` at every corner; the divider step re-run by the same rule on stacks of it, 51 transistors in place of 295, drift floor 127.4 mV against 128.1 mV (``doc/sizer.md``, sections 8.3 and 8.7). ``benches/steady/timepoint.tcl`` runs the same 3,008-timepoint transient on both netlists: 2.538 ms a timepoint with 295 transistors and 0.927 ms with 51 (section 12.13). Tests divider-21 to divider-24, divider_sim-9 (the cell's drop against equation (1) with the fitted n and I0) and divider_sim-10 (against the stack of eight it replaces from 0.1 to 100 nA at every corner, within the 60 mV of ``doc/cells.md``, section 5.4).
   * - X4
     - The match ran before the layout it must be built from, and CI rebuilt an exact L-section from one point of the schematic, so an extracted match would fail the rebuilt check on every run.
     - serious
     - The match follows the netlist, the layout and its extraction, the match file names the netlist view each match was built from, and CI rebuilds each from the same view.
     - ``make``, ``make test`` and ``make views`` run the netlist, the layout, ``make extract`` (``signoff extract``) and then ``tandem-sizer match``, which rebuilds the schematic match from ``build/netlist/rectifier.spice`` and the extracted one from ``build/extracted/rectifier.spice``, and writes the view on each load's line; signoff's ``rebuilt`` check holds ``designs/rect915_1meg/match.tcl`` to it (``doc/sizer.md``, section 12.15). The same run solves the extracted admittance at every corner's match point and holds it within 2 % in G and B of the committed tables, which name the layout's commit (tests match-48 to match-50).

2 Runs of the second review
===========================

Each case of the second review was run as the shortest simulation that could show it, at tt and 27 C with the leaf cells in stand-in circuits, or worked by hand where no block exists yet. The decks are in ``benches/review/``. Each is run from an empty folder under ``build/runs/`` whose ``.spiceinit`` holds ``set ngbehavior=hsa``, ``set ng_nomodcheck`` and ``set num_threads=1``, as follows.

.. code-block:: sh

   NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/review/NAME.sp

2.1 Tap hold (S1)
-----------------

Run ``tap_hold.sp`` (transient to 20 ms, 2,022 timepoints) drives a stand-in divider E of 36 div_seg segments, tap one segment below its drain, with the drain falling from 7.3 V to 1.5 V in 20 us. With the tap capacitor to ``vss``, the tap stays above its drain for the whole 20 ms with 1 pF and for 5.6 ms with 0.25 pF, by 0.50 V at 100 us and 0.34 V at 1 ms with 1 pF. The top segment conducts backwards through its well junction, which caps the excess at 0.6 to 0.76 V within about 8 us. With the capacitor returned to the drain, the tap stays 0.18 to 0.20 V below the drain through the whole fall.

Run ``stage_forward.sp`` (DC sweeps) gives the cost of a gate above the cathode. At 0.3 V forward one rect_stage_p unit carries 18.3 uA with its gate 0.2 V below the cathode, 98 nA with it 0.2 V above and 1.0 nA with it 0.4 V above. The collapse of the output needs the chain and was not run.

2.2 Stress (S2)
---------------

Worked by hand. At -5 dBm and 30 % PCE the output into 1 MOhm is 9.74 V, 1.22 V for each of the eight devices, and the peak RF at the chain input is at most 1.78 V for an input resistance of 5 kOhm. Every device then sees 2.2 to 3.0 V between its gate and a diffusion, against the 1.95 V of the 1.8 V devices (*SkyWater SKY130 PDK documentation*, device details), and C5 (6.1 V), C6 (7.3 V) and C7 (8.5 V) exceed the 5.0 V of cap_mim_m3_1. The overstress starts near -10 to -8 dBm.

2.3 Segment drift (S3)
----------------------

Run ``div_drift.sp`` (operating points and one DC sweep) forces current through one div_seg, four div_seg in series and four div_seg_stack segments on one gate. From 1 to 100 nA their drops move by 247.5 mV, 990.1 mV (4.00 times) and 312.3 mV (1.26 times). A stand-in divider E with a 64-segment stack over 60 single segments drifts 143 mV from a drain of 1.3 V to 7.3 V, and over 120 single segments 98 mV. The 120-segment stand-in carries 3.97 pA at 4.3 V, which gives a tap time constant near 2.3 ms with a 0.25 pF capacitor.

The row ``stack_drift_ratio`` holds the drop change of four shared-gate segments from 1 to 100 nA over that of one div_seg to at most 1.5 on the extracted cells. ``signoff sim signoff/rectifier.toml segdrift`` gave 1.262 at tt, 1.222 at ss_cold and 1.397 at ff_hot. The tt figure agrees with the 312.3 mV over 247.5 mV (1.262) of ``div_drift.sp`` on the schematic cells, a second simulation of the same measurement. The fault ``stack_gate_on_drain`` ties the poly of each segment to its drain in both views, which passes LVS and gives 4 at every corner. The row ``long_drift_ratio`` holds one diode-connected ``div_seg_long`` of L 8 um, which replaces a stack of eight, to at most 2.0 times the move of one div_seg on the extracted cell; the signoff run of ``make test`` on commit 38dcb07 gave 1.544 at tt, 1.442 at ss_cold and 1.797 at ff_hot, and the fault ``long_gate_on_top``, which ties the poly to the source in both views, gave 22,232 to 447,755.

2.4 Budget (S4)
---------------

Worked by hand against the budget of the plan as it then stood. The 500 kOhm and 300 kOhm drift rows added 7.2 core-minutes, and a cost check that reran every bench took about 2,020,000 timepoints. Three settling windows of 6 us take 494,000 timepoints against 120,000 for a point. ``signoff help spec`` says that mismatch samples run at the typical corner, so vcomp_drift_mc stays at tt. A chain node between two compensated devices has a time constant near 0.6 us (4 pF over two devices of two units each, at a zero-bias conductance of 1.60 uS a unit from ``stage_forward.sp``), and n7 between the uncompensated M7 and M8 near 71 us at zero bias.

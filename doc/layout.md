# Layout

## 1 Design

The rectifier is tiled in Magic from its leaf cells by `tandem-sizer layout` (`make layout`), which reads the sizing record under `build/`, writes the netlist of the record in memory, and places one instance of the named leaf cell for every instance of that netlist, with the same instance name. It then paints the wires, labels every net with its name in that netlist and makes `rf`, `out` and `vss` the ports, in the subcircuit's order. The tiler draws no device. It writes the Magic Tcl script `build/mag/tiler.tcl` and runs it, and Magic checks the top cell with its full rules, as the leaf cells' drawing does, and saves it as `build/mag/rectifier.mag`, which is not committed.

Each instance is placed by the lower-left corner of its cell's drawn bounding box. The floorplan has five bands, from the bottom up, as listed below.

| band | contents | arrangement |
|---|---|---|
| capacitors | C1 to C7 and the tap capacitors of dividers A to F, 8 `mim_unit` each | one column of units a capacitor, in the order C1, CF, C2, CA, C3, CB, C4, CC, C5, CD, C6, CE, C7, 1.2 um between units |
| lower channel | one metal4 track a net | 0.8 um a track |
| dividers | two rows, each divider a run of its cells from drain to `vss` | the widest divider first into the shorter row, 1.3 um between cells, 3 um between dividers |
| upper channel | one metal4 track a net | 0.8 um a track |
| chain | M1 to M8 and the limiter's three levels in one row | the units of a device side by side with their n-wells abutted, 4 um between devices and levels |

Two instances whose boxes share any area stop the tiler with one line that names both (test layout-2).

## 2 Wiring

The wires use three layers, as listed below.

| layer | use |
|---|---|
| metal1 | the well tie of every chain and limiter unit to its cathode or anode strip (the substrate tap of M1 to its anode, `vss`), and the gate tie of every unit whose gate is its cathode (M7, M8 and the limiter) |
| metal2 | the anode, cathode and gate buses of each chain device over its units, and inside each divider the low lane between neighbouring cells, the high lane that joins a stack element's gates to its lower node, and the high and foot lanes that join the tops and the bottoms of a parallel element |
| metal3 | one drop a net at each boundary between chain devices and from each gate bus, one from each net that leaves a divider, two from each capacitor column (the top plates, taken down from a metal4 strap above the column, and the bottom plates' strap), and a trunk at the right for each net of both channels |
| metal4 | the channel tracks, from a net's leftmost to its rightmost drop, and each capacitor column's top-plate strap |

The chain band and the upper row of dividers drop into the upper channel, and the lower row of dividers and the capacitors into the lower one. A drop is placed at the first free place along its net's metal2, 0.1 um a step, that keeps 0.3 um from every drop of another net, and the tiler stops with one line naming the net where none is free. The metal3 under the via above a capacitor column keeps 1.34 um from the column's MIM layer. The odd coupling capacitors have their bottom plates on `rf` and the even ones on `vss`, as the netlist writes them.

## 3 Figures

The floorplan below is drawn by `tandem-sizer layout` from the written cell, every instance's box coloured by its cell (capacitors blue, chain units orange, limiter red, divider cells green) with the top cell's metal3 (purple) and metal4 (red), into `build/plots/floorplan.svg`. `make views` copies it to `doc/floorplan.svg`, and signoff's rebuilt check holds the committed copy to the built one.

![Floorplan of the rectifier](floorplan.svg)

The tiler on the record of `make record` for the design `rect915_1meg` gives the figures below, from `make layout` on the tree of this change.

| figure | value |
|---|---|
| instances | 274 |
| width by height | 284.89 um by 148.27 um |
| area of the bounding box | 42,239.2 um2 |
| errors in Magic's full rules in the tiler's run | 0 |

The layout was judged by `signoff run` on a copy of `signoff/rectifier.toml` under `build/` whose cell `rectifier` takes `build/mag/rectifier.mag` (with `mag_path = ["cells"]` and `density = true`), with `--only drc,lvs,pex`. It passed drc (Magic's full rules, the kit's KLayout deck and its density rules, none missed), lvs (274 devices and 3 ports match) and pex (2,557 fF of wiring), and signoff gave `rectifier.area_um2` as 42,243.5 um2 against the area row's 60,000 um2. The extracted wiring capacitance of the largest nets is given below, summed from the extracted netlist's capacitors by hand.

| net | wiring (fF) |
|---|---|
| vss | 1,028.0 |
| rf | 482.9 |
| n2 to n6 | 348.0 to 386.1 |
| n1, n7 | 224.9, 201.0 |
| g1 to g6 | 177.4 to 216.4 |
| out | 51.4 |
| inner divider nodes | 3.9 to 9.4 |

Of the 482.9 fF at `rf`, 103.5 fF lie to `vss` and 87.7 to 90.8 fF to each of n1, n3, n5 and n7, mostly where the top-plate strap of a coupling capacitor runs over its bottom plates, so that this part only adds to the coupling capacitors. The chain's nodes carry 56 to 68 fF to each neighbouring node (across each rectifying device, from the neighbouring capacitor columns, channel tracks and trunks) and 58 to 144 fF to `vss`, as the extracted netlist's capacitors summed by hand give. A delivered-form point at tt and -18 dBm under the ideal drive, solved by the rectifier's steady state on each netlist from a script outside the repository, gave an input of 12.54 kohm parallel to 129.6 fF with 2.628 V of output on the schematic, and 17.48 kohm parallel to 1,062 fF with 2.569 V on the extracted netlist of that run. The extracted rectifier converts nearly as the schematic does, and its input capacitance is eight times the schematic's, which the match chosen from the extracted netlist must absorb in its shunt inductor. Reasoned from the sums above, not separated by a run, most of the rise is the nodes' capacitance to ground and to their neighbours seen through the coupling capacitors. The same probe on a layout with the odd capacitors' plates swapped, `rf` on the top plates, gave 17.72 kohm and 1,047 fF with 2.569 V, so the plates' order is not the cause; shorter parallel runs between the nodes' wires are the floorplan's lever. Through the schematic match the sens bench on the extracted netlist at tt did not converge at 1 MOhm and 500 kOhm and gave 4.2 uV at 300 kOhm with all the power reflected (`signoff sim` of the copy at tt), so the benches on the extracted netlist wait for the match chosen from it (design review R3) and for states solved on it. The proof bench on the extracted netlist at tt gave 3.929 %, as on the schematic. Until then signoff does not judge the layout (`unbuilt:rectifier:layout` in `signoff/pending`). The capacitor band is 175 um wide under a chain of 285 um, so about 11,000 um2 to the right of the capacitors holds only the trunks, room that a later floorplan can give back.

A whole `make test` was run on a worktree of commit e217390 whose `signoff/rectifier.toml` took the layout (with `density = true` and the cells' `mag_path`), on six cores, to see what the configuration change will meet. It took 14 min 10 s and ended in SIGNOFF FAIL. Its results are listed below, each read from the bench's `command.log` or from signoff's report.

| item | on the extracted netlist |
|---|---|
| drc, lvs, pex | pass; drc took 276 s with the density rules of the finished tile |
| area | 42,274.6 um2, met |
| vcomp_prediction | 3.929 % at tt, 3.822 % at ss_cold, 10.29 % at ff_hot, met |
| power_step | least margins 224.0, 305.6 and 118.5 mV at tt, ss_cold and ff_hot (9, 11 and 8 Newton iterations from the schematic's states), met |
| pce | every run through the schematic match spent its count of 150,000 timepoints without a figure, the warm points from the schematic's states failing and starting again cold |
| sens | 0.1146 mV at ff_hot after 163,154 timepoints and 4.2 uV at 300 kOhm, the others without convergence |
| faults n_doubled, ma0_widened, m3_gate_on_drain | not caught, because they name `spec:vcomp_prediction/schematic`, which a laid-out cell no longer has, and their build does not run the tiler |

The spec check took 798 s of it on six cores, so on two cores CI would pass its hour. The configuration therefore takes the layout together with the match chosen from the extracted netlist and the states solved on it, and the three faults then name `spec:vcomp_prediction` and rebuild the layout.

Every net of the record's netlist, the 39 inner divider nodes among them, appears by its name in the extracted netlist of that run (57 nets in each, compared by a script outside the repository), so the benches can force and probe every divider node by name (design review W4).

## 4 Tests

The tests are in `tests/layout.test`. Test layout-1 places every instance of the small record of `tests/cases/netlist/record.tcl` once, without overlap. Test layout-2 holds two `div_seg` boxes 1 nm apart, abutted and 1 nm into each other, in both orders, and only the last pair stops the tiler. Test layout-3 holds the area figure of two placed cells against their bounding box by hand (363.8761 um2). Test layout-4 stops the tiler on an instance of no group, a netlist without the rectifier and a line that is not an instance. Test layout-5 runs the command on the small record, whose dividers hold parallel elements of two and three cells, and reads back the transform of every instance in the written cell against its placement, and test layout-6 stops the command with one line on a record with a garbled element. Tests layout-9 and layout-10 tile the record of `tests/cases/layout/unit_record.tcl`, one unit a device and one segment a divider element, and the small record, and judge each layout by signoff's lvs against the netlist of the same record in a configuration of the test's own (35 and 60 devices and 3 ports match). Test layout-7 draws a hand-written cell of two instances and a metal4 rectangle and holds its extent against a hand calculation (22.31 um by 17.31 um, 386.2 um2), and test layout-8 stops the picture on a rotated instance, a cell with nothing to draw and a missing cell. Test rectifier-23 finds the divider segments of a flat netlist, as Magic extracts it, by their nets.

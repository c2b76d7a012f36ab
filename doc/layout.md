# Layout

## 1 Design

The rectifier is tiled in Magic from its leaf cells by `tandem-sizer layout` (`make layout`), which reads the sizing record under `build/`, writes the netlist of the record in memory, and places one instance of the named leaf cell for every instance of that netlist, with the same instance name. It then paints the wires, labels every net with its name in that netlist and makes `rf`, `out` and `vss` the ports, in the subcircuit's order. The tiler draws no device. It writes the Magic Tcl script `build/mag/tiler.tcl` and runs it, and Magic checks the top cell with its full rules, as the leaf cells' drawing does, and saves it as `build/mag/rectifier.mag`, which is not committed.

Each instance is placed by the lower-left corner of its cell's drawn bounding box. The floorplan has five bands, from the bottom up, as listed below.

| band | contents | arrangement |
|---|---|---|
| capacitors | C1 to C7 and the tap capacitors of dividers A to F, 8 `mim_unit` each | one column of units a capacitor, the quiet ones first and those whose plates both swing with `rf` at the right: CF, C2, CA, C4, CC, C6, CE, C1, C3, CB, C5, CD, C7, 1.2 um between units |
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

A net swings with `rf` when capacitors join it to `rf`: the odd chain nodes n1, n3, n5 and n7 and the taps g3 and g5, whose tap capacitors sit on n3 and n5. The other nets are held at RF by capacitors to `vss` or carry only DC. Each channel holds the swinging nets' tracks side by side, then the others, each part in dictionary order, and the trunks at the right follow the upper channel's order, so that each channel and the trunks have one swinging track beside a quiet one. A swinging net's capacitance to a quiet one loads `rf` through its coupling capacitor, while two swinging nets move together (tandem::layout::swinging and track_order, tests layout-11 to layout-13).

The chain band and the upper row of dividers drop into the upper channel, and the lower row of dividers and the capacitors into the lower one. A drop is placed at the first free place along its net's metal2, 0.1 um a step, that keeps 0.3 um from every drop of another net, and the tiler stops with one line naming the net where none is free. The metal3 under the via above a capacitor column keeps 1.34 um from the column's MIM layer. The odd coupling capacitors have their bottom plates on `rf` and the even ones on `vss`, as the netlist writes them.

Two faults planted in the tiler, each a patch on `lib/tandem/layout.tcl` applied to a copy of the project, must fail lvs. The patch `tests/faults/cap_shorted.patch` paints a metal3 bar above the column of C3 from the drop of its top plates to the strap of its bottom plates, which shorts `n3` to `rf` in every unit of C3. The patch `tests/faults/stage_opened.patch` leaves out the strap from the cathode bus of M4 to the drop of `n4` at the boundary with M5, so that the cathodes and wells of M4's units form a net apart from `n4`, though still labelled `n4`. Each was applied to a copy of the tree of this change, tiled from the record of `make record` and judged by `signoff run` with `--only lvs` on the configuration of section 3, as was an unpatched copy, with the results listed below.

| copy | errors in Magic's full rules | lvs of the rectifier |
|---|---|---|
| unpatched | 0 | pass, 274 devices and 3 ports match |
| cap_shorted | 0 | fail, 12 MIM capacitors against 13 (parallel ones as one) and 56 nets against 57, the PMOS units of `n3` on the port `rf` |
| stage_opened | 0 | fail, 58 nets against 57, two nets of the layout named `n4` by their places |

The faults ma0_widened and m3_gate_on_drain patch the netlist writer, and the tiler places the netlist that the record writes, so each reaches both views once its build runs the tiler after the netlist. The patch of ma0_widened also makes the tiler place each further copy of MA0 as a divider row of its own, without which the tiler stops on an instance that names no element. Its layout holds 301 devices, which lvs matches, and spec:vcomp_prediction on its extracted netlist reads 38.71 % at tt (`signoff sim` of a patched copy).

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

The layout was judged by `signoff run` on a copy of `signoff/rectifier.toml` under `build/` whose cell `rectifier` takes `build/mag/rectifier.mag` (with `mag_path = ["cells"]` and `density = true`), with `--only drc,lvs,pex`, on the tree of this change. It passed drc (Magic's full rules, the kit's KLayout deck and its density rules, none missed), lvs (274 devices and 3 ports match) and pex (2,530 fF of wiring), and signoff gave `rectifier.area_um2` as 42,243 um2 against the area row's 60,000 um2. The extracted wiring capacitance of the largest nets is given below, summed from the extracted netlist's capacitors by an awk line outside the repository.

| net | wiring (fF) |
|---|---|
| vss | 1,027.4 |
| rf | 458.7 |
| n2 to n6 | 342.0 to 380.5 |
| n1, n7 | 209.1, 201.2 |
| g1 to g6 | 172.7 to 216.7 |
| out | 51.4 |
| inner divider nodes | 3.9 to 9.4 |

Of the 458.7 fF at `rf`, 79.9 fF lie to `vss`, most of it the odd coupling capacitors' bottom plates over the substrate, and 87.8 to 97.4 fF to each of n1, n3, n5 and n7, mostly where the top-plate strap of a coupling capacitor runs over its bottom plates, so that this part only adds to the coupling capacitors. The swinging nets (section 2) carry 472.8 fF in all to quiet ones: 79.9 fF from `rf` to `vss`, 33.5 to 51.0 fF from each of n3, n5 and n7 to `vss` (for n3 and n5 with the bottom plates of the tap capacitors CB and CD), 19.1 to 22.0 fF across each rectifying device from an odd node to its even neighbour or `out`, and the rest a few fF a pair.

The first tiling ordered every channel's tracks by name alone, so that n1 lay beside n2, n2 beside n3 and so on along tracks of up to 283 um, and put the capacitor columns in the order C1, CF, C2, CA and on. Its extracted netlist (commit f49fa6c) held 910.7 fF from the swinging nets to quiet ones: 56 to 68 fF between neighbouring chain nodes and 58 to 144 fF from the nodes to `vss`. The order of section 2 brings this to 472.8 fF at the same area, the first step of it (the tracks alone) to 528.2 fF.

A delivered-form point at tt and -18 dBm under the ideal drive, solved by `tandem::match::part` on each netlist from a script outside the repository that gives it that netlist in place of the schematic, gave the inputs below. Output is the rectifier's at that point.

| netlist | Rp (kohm) | Cp (fF) | output (V) |
|---|---|---|---|
| schematic (`netlists/rectifier.spice`) | 12.54 | 129.6 | 2.628 |
| schematic with each leaf cell's diffusion areas and perimeters as Magic extracts them | 13.72 | 363.5 | not read |
| extracted, tracks by name (commit f49fa6c) | 17.48 | 1,062 | 2.569 |
| extracted, tracks by swing (this change) | 15.04 | 774.9 | not read |

Of the 645 fF that the extracted input adds to the schematic's, 234 fF come from the diffusion junctions: the hand-written leaf cells give their transistors no `ad`, `as`, `pd` and `ps`, so the schematic has no source and drain junction capacitance, while each extracted chain unit has 2.6 um2 and 11.04 um of each; in each PMOS unit the anode's diffusion lies in the cathode's n-well, one junction from an odd node to an even one. The other 411 fF are wiring, the MIM bottom plates among them. The same probe on the first tiling with the odd capacitors' plates swapped, `rf` on the top plates, gave 17.72 kohm and 1,047 fF, so the plates' order is not the lever. The match absorbs the added capacitance in its shunt inductor (29.04 nH for 1 MOhm against the schematic match's 88.62 nH), but the match chosen from the extracted netlist reflects more at the window's edges than the schematic's does (`doc/sizer.md`, section 12.15). Through the schematic match the sens bench on the extracted netlist of the first tiling at tt did not converge at 1 MOhm and 500 kOhm and gave 4.2 uV at 300 kOhm with all the power reflected (`signoff sim` of the copy at tt), so the benches on the extracted netlist run through the match chosen from it (design review R3) and start from states solved on it. The capacitor band is 175 um wide under a chain of 285 um, so about 11,000 um2 to the right of the capacitors holds only the trunks, room that a later floorplan can give back.

In `signoff/rectifier.toml` the cell `rectifier` takes `build/mag/rectifier.mag`, with its density rules, so signoff judges the layout and runs every row's bench on its extracted netlist. A trial of that configuration on commit e217390, through the schematic match and from the schematic's states, spent every pce run's 150,000 timepoints without a figure, so the configuration takes the layout together with the match chosen from the extracted netlist and the states solved on it (`doc/sizer.md`, section 12.15). The results of the signoff run of `make test` on a worktree of the tree of this change, on eight cores, are listed below, each read from signoff's report or the bench's `command.log`.

| item | on the extracted netlist |
|---|---|
| drc, lvs, pex | pass, drc in 233 s with the density rules of the finished tile |
| area | 42,243 um2, met |
| vcomp_prediction | 3.929 % at tt, 3.83 % at ss_cold, 10.29 % at ff_hot, met |
| power_step | least margins 214.1, 304.5 and 115.8 mV at tt, ss_cold and ff_hot, 137,356 timepoints each, met |
| sensitivity_1v | 2.435, 1.821 and 1.934 V at -18 dBm at tt, ss_cold and ff_hot, 98 timepoints each, met |
| peak_pce, pce15_range | 37.65 % and 10.65 dB at tt, 25.2 % and 13.07 dB at ff_hot, and no figure at ss_cold, whose run spent its 150,000 timepoints at -24 dBm; missed |
| faults | 10 of 10 caught, cap_shorted and stage_opened by lvs |

Every net of the record's netlist, the 39 inner divider nodes among them, is labelled in the top cell and appears by its name in Magic's own flat extraction of the written cell (57 nets in each, test layout-14), so the benches can force and probe every divider node by name (design review W4). The netlist that `signoff extract` and signoff's pex write names each net after the schematic's net that lvs pairs it with, so it holds the same 57 names whatever the labels.

## 4 Tests

The tests are in `tests/layout.test`. Test layout-1 places every instance of the small record of `tests/cases/netlist/record.tcl` once, without overlap. Test layout-2 holds two `div_seg` boxes 1 nm apart, abutted and 1 nm into each other, in both orders, and only the last pair stops the tiler. Test layout-3 holds the area figure of two placed cells against their bounding box by hand (363.8761 um2). Test layout-4 stops the tiler on an instance of no group, a netlist without the rectifier and a line that is not an instance. Test layout-5 runs the command on the small record, whose dividers hold parallel elements of two and three cells, and reads back the transform of every instance in the written cell against its placement, and test layout-6 stops the command with one line on a record with a garbled element. Tests layout-9 and layout-10 tile the record of `tests/cases/layout/unit_record.tcl`, one unit a device and one segment a divider element, and the small record, and judge each layout by signoff's lvs against the netlist of the same record in a configuration of the test's own (35 and 60 devices and 3 ports match). Test layout-7 draws a hand-written cell of two instances and a metal4 rectangle and holds its extent against a hand calculation (22.31 um by 17.31 um, 386.2 um2), and test layout-8 stops the picture on a rotated instance, a cell with nothing to draw and a missing cell. Test layout-11 finds the nets that swing with `rf` through chains of capacitors, in both orders of the instances, and keeps `vss` and a net reached through a transistor out; test layout-12 orders a channel's tracks, swinging nets first, for two orders of the swinging set; test layout-13 holds the small record's plan to one change from swinging to quiet tracks in each channel and its swinging capacitor columns right of the others. Test layout-14 tiles the default record (`designs/rect915_1meg/record.tcl`) and compares the nets of its netlist, 57 of them, with those of the layout's flat netlist as `signoff extract` writes it, in a configuration of the test's own, and as Magic extracts it from the written cell (tandem::layout::check_labels). Signoff names every net after the schematic's net that its match pairs it with, so only Magic's own extraction shows the layout's labels, and a net without one there takes the name of a leaf cell's pin or of its position. Test layout-15 tiles the default record with a copy of the tiler that `tests/faults/label_dropped.patch` changes to leave out the label of the divider node `b3_2`, and the check on Magic's extraction stops with one line naming `b3_2`, which Magic calls `XMB3_3/top`. That layout still passes lvs (274 devices and 3 ports match), and the check on signoff's extraction of it passes too. Test layout-16 stops the check with one line on small netlist texts written in the test with a missing net, an extra net named by its position, no rectifier subcircuit and a line that is no element, and passes the same text unchanged with its 5 nets. Test rectifier-23 finds the divider segments of a flat netlist, as Magic extracts it, by their nets.

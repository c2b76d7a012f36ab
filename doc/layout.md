# Layout

## 1 Design

The rectifier is tiled in Magic from its leaf cells by `tandem-sizer layout` (`make layout`), which reads the sizing record under `build/`, writes the netlist of the record in memory and places one instance of the named leaf cell for every instance of that netlist, with the same instance name. The tiler draws no device. It writes the Magic Tcl script `build/mag/tiler.tcl` and runs it, and Magic saves the top cell as `build/mag/rectifier.mag`, which is not committed.

Each instance is placed by the lower-left corner of its cell's drawn bounding box. The floorplan has three bands, from the bottom up, as listed below.

| band | contents | arrangement |
|---|---|---|
| capacitors | C1 to C7 and the tap capacitors of dividers A to F, 8 `mim_unit` each | one column of units a capacitor, in the order C1, CF, C2, CA, C3, CB, C4, CC, C5, CD, C6, CE, C7, 1.2 um between units |
| dividers | dividers F, A, B, C, D and E | one block each, filled row by row to 26 um, 1.5 um between cells and 2.6 um a row, 3 um between blocks |
| chain | M1 to M8 and the limiter's three levels | one row, the units of a device side by side with their n-wells abutted, 4 um between devices and levels |

A channel of 12 um is left between the bands for the wiring. Two instances whose boxes share any area stop the tiler with one line that names both (test layout-2).

## 2 Figures

The placement of the record of `make record` on the design `rect915_1meg` gives the figures below, from `make layout` on the tree of this change. Magic's full rules find no error in the placed top cell with its 274 instances (a run of `drc check` on the top cell outside the tests).

| figure | value |
|---|---|
| instances | 274 |
| width | 265.59 um |
| height | 146.36 um |
| area of the bounding box | 38,871.8 um2 |

The area row allows 60,000 um2. The wiring of the nets, the labels of every net, the substrate tie and the fill that the kit's density rules ask for are not drawn yet, so the figures above are those of the placement alone and signoff does not judge the layout yet (`unbuilt:rectifier:layout` in `signoff/pending`).

## 3 Tests

The tests are in `tests/layout.test`. Test layout-1 places every instance of the small record of `tests/cases/netlist/record.tcl` once, without overlap. Test layout-2 holds two `div_seg` boxes 1 nm apart, abutted and 1 nm into each other, in both orders, and only the last pair stops the tiler. Test layout-3 holds the area figure of two placed cells against their bounding box by hand (363.8761 um2). Test layout-4 stops the tiler on an instance of no group, a netlist without the rectifier and a line that is not an instance. Test layout-5 runs the command on the small record and reads back the transform of every instance in the written cell against its placement, and test layout-6 stops the command with one line on a record with a garbled element.

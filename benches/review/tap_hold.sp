* tap_hold  divider E tap after a drop in input power
* ============================================================================
* tap_hold.sp   tap of a stand-in divider after a power step
* ============================================================================
* Run from an empty folder under build/runs whose .spiceinit holds
* set ngbehavior=hsa, set ng_nomodcheck and set num_threads=1:
*   NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/review/tap_hold.sp

.lib sky130.lib.spice tt
.include ../../cells/div_seg.spice
.include ../../cells/mim_unit.spice
.temp 27

* ---------------------------------------------------------------------------
* segments
* ---------------------------------------------------------------------------
* The cell netlist carries no diffusion areas, so the drawn twin adds the
* 0.42 by 0.52 um source and drain of div_seg.mag. Its drain to n-well
* junction is the only path from a tap above its drain node back into it.
.subckt div_seg_drawn top bottom
XM1 bottom bottom top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.2184 as=0.2184 pd=1.88 ps=1.88
.ends div_seg_drawn

.subckt stack5 top bottom
X1 top a1    div_seg
X2 a1  a2    div_seg
X3 a2  a3    div_seg
X4 a3  a4    div_seg
X5 a4  bottom div_seg
.ends stack5

.subckt stack5_drawn top bottom
X1 top a1    div_seg_drawn
X2 a1  a2    div_seg_drawn
X3 a2  a3    div_seg_drawn
X4 a3  a4    div_seg_drawn
X5 a4  bottom div_seg_drawn
.ends stack5_drawn

* ---------------------------------------------------------------------------
* stand-in divider E, one top segment over 35
* ---------------------------------------------------------------------------
.subckt divider drain tap
Xtop drain tap div_seg
X1 tap b1 stack5
X2 b1  b2 stack5
X3 b2  b3 stack5
X4 b3  b4 stack5
X5 b4  b5 stack5
X6 b5  b6 stack5
X7 b6  0  stack5
.ends divider

.subckt divider_drawn drain tap
Xtop drain tap div_seg_drawn
X1 tap b1 stack5_drawn
X2 b1  b2 stack5_drawn
X3 b2  b3 stack5_drawn
X4 b3  b4 stack5_drawn
X5 b4  b5 stack5_drawn
X6 b5  b6 stack5_drawn
X7 b6  0  stack5_drawn
.ends divider_drawn

.subckt cap_1p top bottom
X1 top bottom mim_unit
X2 top bottom mim_unit
X3 top bottom mim_unit
X4 top bottom mim_unit
.ends cap_1p

* ---------------------------------------------------------------------------
* drain node n6, -5 dBm to -18 dBm
* ---------------------------------------------------------------------------
Vn6 n6 0 pwl(0 7.3 20u 1.5)

* ---------------------------------------------------------------------------
* taps
* ---------------------------------------------------------------------------
* vss return, drawn
Xdv1 n6 tvs1 divider_drawn
Xcv1 tvs1 0  cap_1p
Xdv2 n6 tvs2 divider_drawn
Xcv2 tvs2 0  mim_unit

* n6 return, drawn
Xdn1 n6 tn61 divider_drawn
Xcn1 tn61 n6 cap_1p
Xdn2 n6 tn62 divider_drawn
Xcn2 tn62 n6 mim_unit

* vss return, schematic cell
Xsv1 n6 svs1 divider
Xsc1 svs1 0  cap_1p

.tran 0.05u 20m 0 10u

.control
run
let npts = length(time)
print npts

let dvs1 = v(tvs1) - v(n6)
let dvs2 = v(tvs2) - v(n6)
let dn61 = v(tn61) - v(n6)
let dn62 = v(tn62) - v(n6)
let dsv1 = v(svs1) - v(n6)

* tap start
meas tran tap0        find v(tvs1) at=0
meas tran tap0_sch    find v(svs1) at=0

* peak offset above n6
meas tran peak_vs1    max dvs1
meas tran peak_vs2    max dvs2
meas tran peak_n61    max dn61
meas tran peak_n62    max dn62
meas tran peak_svs1   max dsv1

* offset at fixed times
foreach t 20u 50u 100u 1m 5m 20m
  meas tran vs1_$t  find dvs1 at=$t
  meas tran vs2_$t  find dvs2 at=$t
  meas tran n61_$t  find dn61 at=$t
  meas tran n62_$t  find dn62 at=$t
  meas tran svs1_$t find dsv1 at=$t
end

* time above n6
* down_vs1 and down_svs1 fail while the tap is still above n6 at the end of
* the run, which is the finding with 1 pF to vss.
meas tran up_vs1    when dvs1=0    rise=1
meas tran down_vs1  when dvs1=0    fall=1
meas tran up_vs2    when dvs2=0    rise=1
meas tran down_vs2  when dvs2=0    fall=1
meas tran up_svs1   when dsv1=0    rise=1
meas tran down_svs1 when dsv1=0    fall=1
.endc
.end

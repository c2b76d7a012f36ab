* div_drift  drop and drift of divider segment groups
* ============================================================================
* div_drift.sp   single, series and shared-gate divider segments
* ============================================================================
* Run from an empty folder under build/runs whose .spiceinit holds
* set ngbehavior=hsa, set ng_nomodcheck and set num_threads=1:
*   NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/review/div_drift.sp

.lib sky130.lib.spice tt
.include ../../cells/div_seg.spice
.include ../../cells/div_seg_stack.spice
.temp 27

* ---------------------------------------------------------------------------
* groups
* ---------------------------------------------------------------------------
.subckt series4 top bottom
X1 top a1     div_seg
X2 a1  a2     div_seg
X3 a2  a3     div_seg
X4 a3  bottom div_seg
.ends series4

.subckt shared4 top bottom gate
X1 top a1     gate div_seg_stack
X2 a1  a2     gate div_seg_stack
X3 a2  a3     gate div_seg_stack
X4 a3  bottom gate div_seg_stack
.ends shared4

.subckt shared16 top bottom gate
X1 top a1     gate shared4
X2 a1  a2     gate shared4
X3 a2  a3     gate shared4
X4 a3  bottom gate shared4
.ends shared16

.subckt shared64 top bottom gate
X1 top a1     gate shared16
X2 a1  a2     gate shared16
X3 a2  a3     gate shared16
X4 a3  bottom gate shared16
.ends shared64

.subckt series20 top bottom
X1 top a1     series4
X2 a1  a2     series4
X3 a2  a3     series4
X4 a3  a4     series4
X5 a4  bottom series4
.ends series20

* ---------------------------------------------------------------------------
* forced current, bottom at vss
* ---------------------------------------------------------------------------
* single segment
Isingle 0 single dc 1n
Xsingle single 0 div_seg

* four diode-connected segments
Iseries 0 series dc 1n
Xseries series 0 series4

* four shared-gate segments, gate on the bottom drain
Ishared 0 shared dc 1n
Xshared shared 0 0 shared4

* ---------------------------------------------------------------------------
* forced voltage
* ---------------------------------------------------------------------------
* single segment
Vprobe probe 0 dc 0
Xprobe probe 0 div_seg

* stand-in divider E, 64 shared-gate segments over 60 single segments
Vdrain drain 0 dc 7.3
Xtop   drain tap tap shared64
Xlow1  tap   l1  series20
Xlow2  l1    l2  series20
Xlow3  l2    0   series20

* the same over 120 single segments
Vlong   long  0     dc 7.3
Xltop   long  ltap  ltap shared64
Xllow1  ltap  m1    series20
Xllow2  m1    m2    series20
Xllow3  m2    m3    series20
Xllow4  m3    m4    series20
Xllow5  m4    m5    series20
Xllow6  m5    0     series20

.control
* drop against current
foreach current 1p 10p 100p 1n 10n 100n 1u
  alter isingle dc = $current
  alter iseries dc = $current
  alter ishared dc = $current
  op
  let drop_single = v(single)
  let drop_series = v(series)
  let drop_shared = v(shared)
  echo "current $current  single $&drop_single  series $&drop_series  shared $&drop_shared"
end

* current against drop
dc vprobe 0 0.3 0.001
let isegment = -i(vprobe)
meas dc iseg_20m  find isegment at=0.02
meas dc iseg_50m  find isegment at=0.05
meas dc iseg_80m  find isegment at=0.08
meas dc iseg_120m find isegment at=0.12
meas dc iseg_200m find isegment at=0.2

* stand-in divider E
foreach vdrain 1.3 4.3 7.3
  alter vdrain dc = $vdrain
  alter vlong dc = $vdrain
  op
  let vcomp = v(drain) - v(tap)
  let idivider = -i(vdrain)
  let vlow = v(tap) / 60
  echo "lower 60   drain $vdrain  vcomp $&vcomp  current $&idivider  segment $&vlow"
  let vcomp = v(long) - v(ltap)
  let idivider = -i(vlong)
  let vlow = v(ltap) / 120
  echo "lower 120  drain $vdrain  vcomp $&vcomp  current $&idivider  segment $&vlow"
end
.endc
.end

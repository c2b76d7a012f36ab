* stage_forward  PMOS stage unit forward current against gate offset
* ============================================================================
* stage_forward.sp   rect_stage_p forward current and zero-bias conductance
* ============================================================================
* Run from an empty folder under build/runs whose .spiceinit holds
* set ngbehavior=hsa, set ng_nomodcheck and set num_threads=1:
*   NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/review/stage_forward.sp

.lib sky130.lib.spice tt
.include ../../cells/rect_stage_p.spice
.temp 27

* ---------------------------------------------------------------------------
* one unit, cathode and well at 0 V
* ---------------------------------------------------------------------------
Vanode anode 0 dc 0
Vgate  gate  0 dc 0
Xunit  anode 0 gate 0 rect_stage_p

.control
set wr_singlescale
set wr_vecnames

* forward current against gate offset
foreach offset -0.2 0 0.2 0.4 0.6
  alter vgate dc = $offset
  dc vanode 0 0.6 0.005
  let iforward = -i(vanode)
  meas dc if_100m_$offset find iforward at=0.1
  meas dc if_200m_$offset find iforward at=0.2
  meas dc if_300m_$offset find iforward at=0.3
  meas dc if_400m_$offset find iforward at=0.4
  meas dc if_600m_$offset find iforward at=0.6
end

* zero-bias conductance
foreach offset -0.2 0
  alter vgate dc = $offset
  dc vanode -0.002 0.002 0.001
  let iforward = -i(vanode)
  let g0 = (iforward[4] - iforward[0]) / 0.004
  echo "offset $offset  g0 $&g0"
end
.endc
.end

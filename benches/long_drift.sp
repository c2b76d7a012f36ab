* long_drift  long divider segment drift over a hundredfold current
* ============================================================================
* long_drift.sp   drift of one div_seg_long from 1 nA to 100 nA
* ============================================================================
* signoff supplies the models and the div_seg and div_seg_long cells.

.param current=1n

* one segment
Isingle  0 single {current}
Xsingle  single 0 div_seg

* one long segment, gate on the bottom drain
Ilong    0 long {current}
Xlong    long 0 0 div_seg_long

.control
set num_threads=1
op
let single_low = v(single)
let long_low   = v(long)
alterparam current=100n
reset
op
let single_move = v(single) - op1.single_low
let long_ratio  = (v(long) - op1.long_low) / single_move
echo "single_move_v = $&single_move"
echo "long_move_ratio = $&long_ratio"
.endc
.end

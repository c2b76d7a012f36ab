* seg_drift  divider element drift over a hundredfold current
* ============================================================================
* seg_drift.sp   drift of segment groups from 1 nA to 100 nA
* ============================================================================
* signoff supplies the models and the div_seg and div_seg_stack cells.

.param current=1n

* one segment
Isingle  0 single {current}
Xsingle  single 0 div_seg

* four diodes in series
Iseries  0 series {current}
Xseries1 series s1 div_seg
Xseries2 s1 s2 div_seg
Xseries3 s2 s3 div_seg
Xseries4 s3 0  div_seg

* four segments on one gate, tied to the bottom drain
Istack   0 stack {current}
Xstack1  stack t1 0 div_seg_stack
Xstack2  t1 t2 0 div_seg_stack
Xstack3  t2 t3 0 div_seg_stack
Xstack4  t3 0  0 div_seg_stack

.control
set num_threads=1
op
let single_low = v(single)
let series_low = v(series)
let stack_low  = v(stack)
alterparam current=100n
reset
op
let single_move  = v(single) - op1.single_low
let series_ratio = (v(series) - op1.series_low) / single_move
let stack_ratio  = (v(stack) - op1.stack_low) / single_move
echo "single_move_v = $&single_move"
echo "series_move_ratio = $&series_ratio"
echo "stack_move_ratio = $&stack_ratio"
.endc
.end

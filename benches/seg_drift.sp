* seg_drift  divider element drift over a hundredfold current
* ============================================================================
* seg_drift.sp   drift of segment groups from 1 nA to 100 nA
* ============================================================================
* signoff supplies the models and the div_seg and div_seg_stack cells.

.param ilow=1n ihigh=100n

* one segment
Isingle_low   0 single_low   {ilow}
Xsingle_low   single_low 0 div_seg
Isingle_high  0 single_high  {ihigh}
Xsingle_high  single_high 0 div_seg

* four diodes in series
Iseries_low   0 series_low   {ilow}
Xseries_low1  series_low  sl1 div_seg
Xseries_low2  sl1 sl2 div_seg
Xseries_low3  sl2 sl3 div_seg
Xseries_low4  sl3 0   div_seg
Iseries_high  0 series_high  {ihigh}
Xseries_high1 series_high sh1 div_seg
Xseries_high2 sh1 sh2 div_seg
Xseries_high3 sh2 sh3 div_seg
Xseries_high4 sh3 0   div_seg

* four segments on one gate, tied to the bottom drain
Istack_low    0 stack_low    {ilow}
Xstack_low1   stack_low tl1 0 div_seg_stack
Xstack_low2   tl1 tl2 0 div_seg_stack
Xstack_low3   tl2 tl3 0 div_seg_stack
Xstack_low4   tl3 0   0 div_seg_stack
Istack_high   0 stack_high   {ihigh}
Xstack_high1  stack_high th1 0 div_seg_stack
Xstack_high2  th1 th2 0 div_seg_stack
Xstack_high3  th2 th3 0 div_seg_stack
Xstack_high4  th3 0   0 div_seg_stack

.control
set num_threads=1
op
let single_move = v(single_high) - v(single_low)
let series_move = v(series_high) - v(series_low)
let stack_move  = v(stack_high) - v(stack_low)
let series_ratio = series_move / single_move
let stack_ratio  = stack_move / single_move
echo "single_move_v = $&single_move"
echo "series_move_ratio = $&series_ratio"
echo "stack_move_ratio = $&stack_ratio"
.endc
.end

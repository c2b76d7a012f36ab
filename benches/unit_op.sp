* unit_op  operating points behind the leaf cell unit sizes
* ============================================================================
* unit_op.sp   operating points of the leaf cell units
* ============================================================================

* Run from an empty folder under build/runs whose .spiceinit holds
* set ngbehavior=hsa, set ng_nomodcheck and set num_threads=1:
*   NGSPICE_INPUT_DIR=$PDK_ROOT/sky130A/libs.tech/combined ngspice -b ../../../benches/unit_op.sp
* ngspice expands no environment variable in .lib, so the kit library is
* found through NGSPICE_INPUT_DIR instead of an absolute path.

.lib sky130.lib.spice tt
.temp 27

* ============================================================================
* Leaf cells
* ============================================================================

* Source and drain areas follow the drawn stage cell, 0.52 um of diffusion by W.
.subckt rect_stage_p anode cathode gate well w=5 l=0.35
XM1 cathode gate anode well sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+ ad={0.52*w} as={0.52*w} pd={2*w+1.04} ps={2*w+1.04}
.ends rect_stage_p

.subckt rect_stage_n anode cathode gate bulk w=2.25 l=0.35
XM1 anode gate cathode bulk sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
+ ad={0.52*w} as={0.52*w} pd={2*w+1.04} ps={2*w+1.04}
.ends rect_stage_n

.subckt div_seg top bottom
XM1 bottom bottom top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends div_seg

.subckt div_seg_stack top bottom gate
XM1 bottom gate top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends div_seg_stack

.subckt div_seg_long top bottom gate
XM1 bottom gate top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
.ends div_seg_long

.subckt mim_unit top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends mim_unit

* ============================================================================
* Segment groups
* ============================================================================

.subckt parallel2 top bottom
X1 top bottom div_seg
X2 top bottom div_seg
.ends parallel2

.subckt parallel4 top bottom
X1 top bottom parallel2
X2 top bottom parallel2
.ends parallel4

.subckt parallel16 top bottom
X1 top bottom parallel4
X2 top bottom parallel4
X3 top bottom parallel4
X4 top bottom parallel4
.ends parallel16

.subckt series4 top bottom
X1 top a div_seg
X2 a b div_seg
X3 b c div_seg
X4 c bottom div_seg
.ends series4

.subckt stack2 top bottom gate
X1 top a gate div_seg_stack
X2 a bottom gate div_seg_stack
.ends stack2

.subckt stack4 top bottom gate
X1 top a gate stack2
X2 a bottom gate stack2
.ends stack4

.subckt stack8 top bottom gate
X1 top a gate stack4
X2 a bottom gate stack4
.ends stack8

.subckt stack16 top bottom gate
X1 top a gate stack4
X2 a b gate stack4
X3 b c gate stack4
X4 c bottom gate stack4
.ends stack16

.subckt mim16 top bottom
X1 top bottom mim_unit
X2 top bottom mim_unit
X3 top bottom mim_unit
X4 top bottom mim_unit
X5 top bottom mim_unit
X6 top bottom mim_unit
X7 top bottom mim_unit
X8 top bottom mim_unit
X9 top bottom mim_unit
X10 top bottom mim_unit
X11 top bottom mim_unit
X12 top bottom mim_unit
X13 top bottom mim_unit
X14 top bottom mim_unit
X15 top bottom mim_unit
X16 top bottom mim_unit
.ends mim16

* ============================================================================
* PMOS stage unit
* ============================================================================

* The cathode and well sit at 0 V. A compensated gate sits 0.2 V below the
* cathode, a diode-connected gate on it.
Vpgate pgate 0 -0.2

Vpcomp50 pcomp50 0 0.05
Vpcomp100 pcomp100 0 0.1
Vpdiode50 pdiode50 0 0.05
Vpdiode100 pdiode100 0 0.1
Vpblock pblock 0 -1
Vpblockdiode pblockdiode 0 -1
Xpcomp50 pcomp50 0 pgate 0 rect_stage_p
Xpcomp100 pcomp100 0 pgate 0 rect_stage_p
Xpdiode50 pdiode50 0 0 0 rect_stage_p
Xpdiode100 pdiode100 0 0 0 rect_stage_p
Xpblock pblock 0 pgate 0 rect_stage_p
Xpblockdiode pblockdiode 0 0 0 rect_stage_p

* paper width
Vwcomp50 wcomp50 0 0.05
Vwcomp100 wcomp100 0 0.1
Vwblock wblock 0 -1
Xwcomp50 wcomp50 0 pgate 0 rect_stage_p w=10
Xwcomp100 wcomp100 0 pgate 0 rect_stage_p w=10
Xwblock wblock 0 pgate 0 rect_stage_p w=10

* longer channel
Vlcomp50 lcomp50 0 0.05
Vlcomp100 lcomp100 0 0.1
Vlblock lblock 0 -1
Xlcomp50 lcomp50 0 pgate 0 rect_stage_p l=0.5
Xlcomp100 lcomp100 0 pgate 0 rect_stage_p l=0.5
Xlblock lblock 0 pgate 0 rect_stage_p l=0.5

* ============================================================================
* NMOS stage unit
* ============================================================================

* The anode and bulk sit at 0 V (vss). A compensated gate sits 0.2 V above.
Vngate ngate 0 0.2

Vncomp50 ncomp50 0 -0.05
Vncomp100 ncomp100 0 -0.1
Vndiode50 ndiode50 0 -0.05
Vndiode100 ndiode100 0 -0.1
Vnblock nblock 0 1
Vnblockdiode nblockdiode 0 1
Xncomp50 0 ncomp50 ngate 0 rect_stage_n
Xncomp100 0 ncomp100 ngate 0 rect_stage_n
Xndiode50 0 ndiode50 0 0 rect_stage_n
Xndiode100 0 ndiode100 0 0 rect_stage_n
Xnblock 0 nblock ngate 0 rect_stage_n
Xnblockdiode 0 nblockdiode 0 0 rect_stage_n

* minimum length
Vscomp50 scomp50 0 -0.05
Vscomp100 scomp100 0 -0.1
Vsblock sblock 0 1
Xscomp50 0 scomp50 ngate 0 rect_stage_n l=0.15
Xscomp100 0 scomp100 ngate 0 rect_stage_n l=0.15
Xsblock 0 sblock ngate 0 rect_stage_n l=0.15

* paper width at both lengths
Vhcomp50 hcomp50 0 -0.05
Vhcomp100 hcomp100 0 -0.1
Vhblock hblock 0 1
Xhcomp50 0 hcomp50 ngate 0 rect_stage_n w=4.5
Xhcomp100 0 hcomp100 ngate 0 rect_stage_n w=4.5
Xhblock 0 hblock ngate 0 rect_stage_n w=4.5
Vkcomp50 kcomp50 0 -0.05
Vkcomp100 kcomp100 0 -0.1
Vkblock kblock 0 1
Xkcomp50 0 kcomp50 ngate 0 rect_stage_n w=4.5 l=0.15
Xkcomp100 0 kcomp100 ngate 0 rect_stage_n w=4.5 l=0.15
Xkblock 0 kblock ngate 0 rect_stage_n w=4.5 l=0.15

* ============================================================================
* Threshold probes
* ============================================================================

* |Vds| = 50 mV and Vsb = 0
Vpvd pvd 0 -0.05
Vpvg pvg 0 -0.3
Xpv 0 pvd pvg 0 rect_stage_p
Vnvd nvd 0 0.05
Vnvg nvg 0 0.3
Xnv nvd 0 nvg 0 rect_stage_n
Vsvd svd 0 0.05
Xsv svd 0 nvg 0 rect_stage_n l=0.15

* ============================================================================
* Divider segments
* ============================================================================

* one diode segment
I100p 0 s100p 0.1n
I1n 0 s1n 1n
I3n 0 s3n 3.2n
I10n 0 s10n 10n
I100n 0 s100n 100n
Xs100p s100p 0 div_seg
Xs1n s1n 0 div_seg
Xs3n s3n 0 div_seg
Xs10n s10n 0 div_seg
Xs100n s100n 0 div_seg

* parallel segments
Ip2 0 p2 1n
Ip4 0 p4 1n
Ip16 0 p16 1n
Xp2 p2 0 parallel2
Xp4 p4 0 parallel4
Xp16 p16 0 parallel16

* series diodes
Id100p 0 d100p 0.1n
Id1n 0 d1n 1n
Id10n 0 d10n 10n
Id100n 0 d100n 100n
Xd100p d100p 0 series4
Xd1n d1n 0 series4
Xd10n d10n 0 series4
Xd100n d100n 0 series4

* shared-gate stacks, gate on the bottom drain
It2 0 t2 1n
It16 0 t16 1n
Xt2 t2 0 0 stack2
Xt16 t16 0 0 stack16
It100p 0 t100p 0.1n
It1n 0 t1n 1n
It10n 0 t10n 10n
It100n 0 t100n 100n
Xt100p t100p 0 0 stack4
Xt1n t1n 0 0 stack4
Xt10n t10n 0 0 stack4
Xt100n t100n 0 0 stack4
It8_100p 0 t8_100p 0.1n
It8_1n 0 t8_1n 1n
It8_10n 0 t8_10n 10n
It8_100n 0 t8_100n 100n
Xt8_100p t8_100p 0 0 stack8
Xt8_1n t8_1n 0 0 stack8
Xt8_10n t8_10n 0 0 stack8
Xt8_100n t8_100n 0 0 stack8

* one long segment, gate on the bottom drain
Il100p 0 l100p 0.1n
Il1n 0 l1n 1n
Il10n 0 l10n 10n
Il100n 0 l100n 100n
Xl100p l100p 0 0 div_seg_long
Xl1n l1n 0 0 div_seg_long
Xl10n l10n 0 0 div_seg_long
Xl100n l100n 0 0 div_seg_long

* ============================================================================
* MIM units
* ============================================================================

Vc1 c1 0 dc 0 ac 1
Vc16 c16 0 dc 0 ac 1
Xc1 c1 0 mim_unit
Xc16 c16 0 mim16

* ============================================================================
* Results
* ============================================================================

.control
op

* thresholds
let stage_p_vth = @m.xpv.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]
let stage_n_vth = @m.xnv.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let stage_n_l015_vth = @m.xsv.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let div_seg_vth_1n = @m.xs1n.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]
print stage_p_vth stage_n_vth stage_n_l015_vth div_seg_vth_1n

* PMOS unit
let stage_p_id_comp_50m = -i(vpcomp50)
let stage_p_id_comp_100m = -i(vpcomp100)
let stage_p_id_diode_50m = -i(vpdiode50)
let stage_p_id_diode_100m = -i(vpdiode100)
let stage_p_ron_comp_50m = 0.05/stage_p_id_comp_50m
let stage_p_leak_comp_1v = i(vpblock)
let stage_p_leak_diode_1v = i(vpblockdiode)
print stage_p_id_comp_50m stage_p_id_comp_100m stage_p_id_diode_50m stage_p_id_diode_100m
print stage_p_ron_comp_50m stage_p_leak_comp_1v stage_p_leak_diode_1v
let p_w10_id_comp_50m = -i(vwcomp50)
let p_w10_id_comp_100m = -i(vwcomp100)
let p_w10_leak_comp_1v = i(vwblock)
let p_l050_id_comp_50m = -i(vlcomp50)
let p_l050_id_comp_100m = -i(vlcomp100)
let p_l050_leak_comp_1v = i(vlblock)
print p_w10_id_comp_50m p_w10_id_comp_100m p_w10_leak_comp_1v
print p_l050_id_comp_50m p_l050_id_comp_100m p_l050_leak_comp_1v

* NMOS unit
let stage_n_id_comp_50m = i(vncomp50)
let stage_n_id_comp_100m = i(vncomp100)
let stage_n_id_diode_50m = i(vndiode50)
let stage_n_id_diode_100m = i(vndiode100)
let stage_n_ron_comp_50m = 0.05/stage_n_id_comp_50m
let stage_n_leak_comp_1v = -i(vnblock)
let stage_n_leak_diode_1v = -i(vnblockdiode)
print stage_n_id_comp_50m stage_n_id_comp_100m stage_n_id_diode_50m stage_n_id_diode_100m
print stage_n_ron_comp_50m stage_n_leak_comp_1v stage_n_leak_diode_1v
let n_l015_id_comp_50m = i(vscomp50)
let n_l015_id_comp_100m = i(vscomp100)
let n_l015_leak_comp_1v = -i(vsblock)
let n_w45_id_comp_50m = i(vhcomp50)
let n_w45_id_comp_100m = i(vhcomp100)
let n_w45_leak_comp_1v = -i(vhblock)
let n_w45_l015_id_comp_50m = i(vkcomp50)
let n_w45_l015_id_comp_100m = i(vkcomp100)
let n_w45_l015_leak_comp_1v = -i(vkblock)
print n_l015_id_comp_50m n_l015_id_comp_100m n_l015_leak_comp_1v
print n_w45_id_comp_50m n_w45_id_comp_100m n_w45_leak_comp_1v
print n_w45_l015_id_comp_50m n_w45_l015_id_comp_100m n_w45_l015_leak_comp_1v

* divider segments
let div_seg_drop_100p = v(s100p)
let div_seg_drop_1n = v(s1n)
let div_seg_drop_3n2 = v(s3n)
let div_seg_drop_10n = v(s10n)
let div_seg_drop_100n = v(s100n)
print div_seg_drop_100p div_seg_drop_1n div_seg_drop_3n2 div_seg_drop_10n div_seg_drop_100n
let parallel2_drop_1n = v(p2)
let parallel4_drop_1n = v(p4)
let parallel16_drop_1n = v(p16)
let stack2_drop_1n = v(t2)
let stack16_drop_1n = v(t16)
print parallel2_drop_1n parallel4_drop_1n parallel16_drop_1n stack2_drop_1n stack16_drop_1n
let series4_drop_100p = v(d100p)
let series4_drop_1n = v(d1n)
let series4_drop_10n = v(d10n)
let series4_drop_100n = v(d100n)
print series4_drop_100p series4_drop_1n series4_drop_10n series4_drop_100n
let stack4_drop_100p = v(t100p)
let stack4_drop_1n = v(t1n)
let stack4_drop_10n = v(t10n)
let stack4_drop_100n = v(t100n)
print stack4_drop_100p stack4_drop_1n stack4_drop_10n stack4_drop_100n
let long_drop_100p = v(l100p)
let long_drop_1n = v(l1n)
let long_drop_10n = v(l10n)
let long_drop_100n = v(l100n)
print long_drop_100p long_drop_1n long_drop_10n long_drop_100n
let stack8_drop_100p = v(t8_100p)
let stack8_drop_1n = v(t8_1n)
let stack8_drop_10n = v(t8_10n)
let stack8_drop_100n = v(t8_100n)
print stack8_drop_100p stack8_drop_1n stack8_drop_10n stack8_drop_100n

* drop moves for 100 times the current
let div_seg_move_100p_10n = div_seg_drop_10n - div_seg_drop_100p
let div_seg_move_1n_100n = div_seg_drop_100n - div_seg_drop_1n
let series4_move_100p_10n = series4_drop_10n - series4_drop_100p
let series4_move_1n_100n = series4_drop_100n - series4_drop_1n
let stack4_move_100p_10n = stack4_drop_10n - stack4_drop_100p
let stack4_move_1n_100n = stack4_drop_100n - stack4_drop_1n
print div_seg_move_100p_10n div_seg_move_1n_100n
print series4_move_100p_10n series4_move_1n_100n
print stack4_move_100p_10n stack4_move_1n_100n

* constant-current thresholds at 100 nA times W/L
set stage_p_current = $&stage_p_id_comp_50m
dc vnvg 0 0.8 1m
meas dc stage_n_vth_cc find v(nvg) when i(vnvd)=-642.857n
meas dc n_l015_vth_cc find v(nvg) when i(vsvd)=-1.5u
dc vpvg 0 -0.8 -1m
meas dc stage_p_vth_cc find v(pvg) when i(vpvd)=1.42857u

* NMOS gate that matches the PMOS unit current at 50 mV
dc vngate 0.2 0.8 1m
let n_leak = -i(vnblock)
meas dc n_gate_match_50m find v(ngate) when i(vncomp50)=$stage_p_current
meas dc n_leak_match_1v find n_leak at=$&n_gate_match_50m

* capacitance at 915 MHz
ac lin 1 915meg 915meg
let mim_unit_c = -imag(i(vc1))/(2*pi*915e6)
let mim16_c = -imag(i(vc16))/(2*pi*915e6)
print mim_unit_c mim16_c
.endc

.end

* two_points   two operating points of each flavour in weak inversion at tt
* ============================================================================
* two_points.sp   hand check of the device fit at tt
* ============================================================================
* Run from a folder whose .spiceinit holds set ngbehavior=hsa, set
* ng_nomodcheck and set num_threads=1, with NGSPICE_INPUT_DIR naming the
* kit's libs.tech/combined folder. The bias is that of the fit, |Vds| of
* 0.2 V and the bulk on the source, and the current is read at the source.

.lib sky130.lib.spice tt
.temp 27
.option gmin=1e-18 abstol=1e-18

* pfet_01v8_lvt, |Vgs| of -0.15 and 0 V
Vpdrain pdrain 0 -0.2
Vpgate1 pgate1 0 0.15
Vpgate2 pgate2 0 0
Vpsource1 psource1 0 0
Vpsource2 psource2 0 0
XP1 pdrain pgate1 psource1 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XP2 pdrain pgate2 psource2 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1

* nfet_01v8_lvt, |Vgs| of 0 and 0.2 V
Vndrain ndrain 0 0.2
Vngate1 ngate1 0 0
Vngate2 ngate2 0 0.2
Vnsource1 nsource1 0 0
Vnsource2 nsource2 0 0
XN1 ndrain ngate1 nsource1 0 sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.35
XN2 ndrain ngate2 nsource2 0 sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.35

.control
op
let pfet_i1 = abs(i(vpsource1))
let pfet_i2 = abs(i(vpsource2))
let nfet_i1 = abs(i(vnsource1))
let nfet_i2 = abs(i(vnsource2))
print pfet_i1 pfet_i2 nfet_i1 nfet_i2
.endc
.end

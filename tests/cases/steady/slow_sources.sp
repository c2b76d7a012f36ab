* slow_sources   the slow node of slow_node.sp, its start held by a source of
* its own through a behavioural current that conducts only at t = 0, as
* tandem::rectifier::deck writes a start under STARTS "sources"
.option noinit reltol=1e-4 vntol=1e-9 abstol=1e-15 trtol=1000
Vsource source 0 sin(0.7 0.3 915e6)
Rseries source node 1e9
Cnode node 0 1p
Vic_vnode ic_vnode 0 0
Bic_vnode node ic_vnode I = (time <= 0) ? V(node,ic_vnode) : 0

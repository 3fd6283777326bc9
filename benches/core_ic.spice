* core_ic: initial conditions of kaudra_core's floating nodes, for the
* benches that include the whole core. At the operating point the control is
* idle (no reset on), so the residue amplifier's outputs, sources and
* reservoir, the load gate and both arrays' top plates float, and their DC
* level is set only by leakage: one seeded sample of ra_offset found the
* outputs at -0.61 V and stopped with "timestep too small" (ra_offset, tt,
* sample 29, whole run of 2026-12-23). These are the levels that the first
* reset gives them.
.ic v(xcore.op)=0.9 v(xcore.on)=0.9 v(xcore.x2p)=0.9 v(xcore.x2n)=0.9
+ v(xcore.xp)=0.9 v(xcore.xn)=0.9 v(xcore.xra.sp)=0 v(xcore.xra.sn)=0
+ v(xcore.xra.rtop)={vdd} v(xcore.xra.rbot)=0

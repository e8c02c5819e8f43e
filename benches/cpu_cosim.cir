.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/cpu_chain.inc
.end

.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)

vdd vdd 0 {vdd}
vinp sinp 0 sin(0.2 0.1 1e6)
vinn sinn 0 sin(0.2 -0.1 1e6)

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 1n 16.06u
wrdata model_chain.dat v(outp) v(outn) v(inp) v(inn)
.endc
.end

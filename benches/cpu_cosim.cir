.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)

vdd vdd 0 {vdd}
vinp sinp 0 sin(0.2 0.1 1.015625e6)
vinn sinn 0 sin(0.2 -0.1 1.015625e6)

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 2.05u
rusage traniter
rusage tranpoints
.endc
.end

* psr: 20 mV, 1 MHz on the supply, no input tone, 60 clocks
.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/probes.inc

vdd vdd 0 sin({vdd} 20m 1e6)
vinp sinp 0 0.2
vinn sinn 0 0.2

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
tran 1n 6.06u 0 2n
rusage trantime traniter tranpoints
write probes.raw
wrdata psr.dat v(outp) v(outn) v(vdd)
.endc
.end

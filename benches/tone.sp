* tone: 1.015625 MHz at 0.4 Vpp differential, 256 clocks
.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/probes.inc

* the tone, bin 13 of the last 128 clocks; other bins for the passband record outside CI
.param fin=1.015625e6
vdd vdd 0 {vdd}
vinp sinp 0 sin(0.2 0.1 {fin})
vinn sinn 0 sin(0.2 -0.1 {fin})

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 1n 25.66u 0 2n
rusage trantime traniter tranpoints
write probes.raw
wrdata tone.dat v(outp) v(outn) v(inp) v(inn)
.endc
.end

* step: 50 mV differential input step, decay of the high-pass
.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/probes.inc

vdd vdd 0 {vdd}
* step between two sampling edges
vinp sinp 0 pwl(0 0.2 3u 0.2 3.001u 0.225)
vinn sinn 0 pwl(0 0.2 3u 0.2 3.001u 0.175)

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 7.2u 0 2n
rusage trantime traniter tranpoints
write probes.raw
wrdata step.dat v(outp) v(outn)
.endc
.end

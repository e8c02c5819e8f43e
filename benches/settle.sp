* settle: full-scale differential step through the high-pass in its closed phase
.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/probes.inc

vdd vdd 0 {vdd}
vinp sinp 0 pwl(0 0.1 3u 0.1 3.001u 0.3)
vinn sinn 0 pwl(0 0.3 3u 0.3 3.001u 0.1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(inp) v(inn)
tran 0.1n 3.2u 0 0.5n
rusage trantime traniter tranpoints
write probes.raw
wrdata settle.dat v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(inp) v(inn)
.endc
.end

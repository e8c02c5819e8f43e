.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/probes.inc

vdd vdd 0 {vdd}
vinp sinp 0 0.2
vinn sinn 0 0.2

.control
set num_threads=1
save v(xdut.gp) v(xdut.gn) v(xdut.xp) v(xdut.xn) v(xdut.cmc) v(outp) v(outn) v(xdut.vcmi) v(xdut.vcmo)
tran 1n 8.05u 0 2n
rusage trantime traniter tranpoints
write probes.raw
wrdata settled.dat v(xdut.gp) v(xdut.gn) v(xdut.xp) v(xdut.xn) v(xdut.cmc) v(outp) v(outn)
wrdata settled_refs.dat v(xdut.vcmi) v(xdut.vcmo)
.endc
.end

.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc

vdd vdd 0 {vdd}
vinp sinp 0 0.2
vinn sinn 0 0.2

.control
set num_threads=1
save v(xdut.gp) v(xdut.gn) v(xdut.xp) v(xdut.xn) v(xdut.cmc) v(outp) v(outn)
tran 1n 8.05u
wrdata settled.dat v(xdut.gp) v(xdut.gn) v(xdut.xp) v(xdut.xn) v(xdut.cmc) v(outp) v(outn)
.endc
.end

* step: 50 mV differential input step, decay of the high-pass
.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc

vdd vdd 0 {vdd}
* step between two sampling edges
vinp sinp 0 pwl(0 0.2 3u 0.2 3.001u 0.225)
vinn sinn 0 pwl(0 0.2 3u 0.2 3.001u 0.175)

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 7.2u
wrdata step.dat v(outp) v(outn)
.endc
.end

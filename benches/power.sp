* power: 60 clocks with the tone applied, supply current over the last 20
.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
.include $ROOT/benches/probes.inc

vdd vdd 0 {vdd}
vinp sinp 0 sin(0.2 0.1 1.015625e6)
vinn sinn 0 sin(0.2 -0.1 1.015625e6)

.control
set num_threads=1
save v(vdd) i(vdd)
tran 1n 6.0505u 0 2n
rusage trantime traniter tranpoints
write probes.raw
meas tran current avg i(vdd) from=4.0505u to=6.0505u
meas tran supply avg v(vdd) from=4.0505u to=6.0505u
let power_mw = -current*supply*1e3
print power_mw
.endc
.end

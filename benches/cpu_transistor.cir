.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc

* TRANSISTOR CTRL
* takes the co-simulated wrapper's name and its ph_q node, so rig.inc serves both decks
.subckt ctrl_cosim clk rst_n ph vdd vss
xflops clk rst_n ph vdd vss ctrl
vsame ph_q ph 0
.ends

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

.include $ROOT/cells/rxfe.sp
.include $ROOT/benches/rig.inc

* TRANSISTOR CTRL
* takes the co-simulated wrapper's name and its ph_q node, so rig.inc serves both decks
.subckt ctrl_cosim clk rst_n ph vdd vss
xflops clk rst_n ph vdd vss ctrl
vsame ph_q ph 0
.ends

.include $ROOT/benches/cpu_chain.inc
.end

.subckt ctrl clk rst_n ph vdd vss

* FALLING-EDGE CLOCK
* Every flop is clocked on the falling edge of clk, so ph is ready half a period before
* clkgen latches it in the gap after the rising edge.
xclkinv clk_n clk vdd vss sg13g2_inv_1
xtie one vdd vss sg13g2_tiehi

* RESET SYNCHRONISER
* Cleared at once by rst_n and released through two flops. The third flop marks the release.
xsync1 sync1 clk_n one rst_n vdd vss sg13g2_dfrbpq_1
xsync2 run clk_n sync1 rst_n vdd vss sg13g2_dfrbpq_1
xsync3 ran ran_n clk_n run rst_n vdd vss sg13g2_dfrbp_1

* PHASE DIVIDER
* ph has no clear, so it keeps toggling under reset and the damping and CMFB keep running.
* The cycle after release loads it with 1, which makes path A the next to track.
xload load_n run ran_n vdd vss sg13g2_nand2_1
xnext ph_next ph_q load_n vdd vss sg13g2_nand2_1
xphase ph_q clk_n ph_next one vdd vss sg13g2_dfrbpq_1
xdrive ph ph_q vdd vss sg13g2_buf_2

.ends

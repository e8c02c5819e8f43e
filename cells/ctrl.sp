.subckt ctrl clk rst_n ph vdd vss

* RESET SYNCHRONISER
* cleared at once by rst_n, released through two flops; the third flop marks the release
xtie one vdd vss sg13g2_tiehi
xsync1 sync1 sync1_n clk one rst_n vdd vss sg13g2_dfrbp_1
xsync2 run run_n clk sync1 rst_n vdd vss sg13g2_dfrbp_1
xsync3 ran ran_n clk run rst_n vdd vss sg13g2_dfrbp_1

* PHASE DIVIDER
* ph has no clear, so it keeps toggling under reset and the damping and CMFB keep running;
* the cycle after release loads it with 1, which makes path A the next to track
xload load_n run ran_n vdd vss sg13g2_nand2_1
xnext ph_next ph_q load_n vdd vss sg13g2_nand2_1
xphase ph_q ph_qn clk ph_next one vdd vss sg13g2_dfrbp_1
xdrive ph ph_q vdd vss sg13g2_buf_2

.ends

* CO-SIMULATED CTRL
* The flops run as rtl/ctrl.sv in Icarus and the output buffer stays the kit cell, so clkgen
* sees a real edge. The deck itself holds the d_cosim model line, because $ROOT is replaced in
* the deck and not in the files that it includes when ngrun.py composes it:
*   .model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)
* build/rtl/ctrl.vvp comes from make rtl.
.subckt ctrl_cosim clk rst_n ph vdd vss
ainputs [clk rst_n] [clk_d rst_n_d] ctrl_adc
aflops [clk_d rst_n_d] [ph_d] ctrl_rtl
aoutput [ph_d] [ph_q] ctrl_dac
xdrive ph ph_q vdd vss sg13g2_buf_2
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends

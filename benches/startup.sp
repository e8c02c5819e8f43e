* startup: 1 us supply ramp with the clock running, reset released at 1.5 us
.include $ROOT/cells/rxfe.sp

* SUPPLY RAMP AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* CLOCK AND RESET
* edges in 0.1 ns pieces, as in rig.inc
vclkunit clkunit 0 pwl(0 0 50n 0 50.1n 0.1 50.2n 0.2 50.3n 0.3 50.4n 0.4 50.5n 0.5 50.6n 0.6 50.7n 0.7 50.8n 0.8 50.9n 0.9 51.0n 1.0 100n 1 100.1n 0.9 100.2n 0.8 100.3n 0.7 100.4n 0.6 100.5n 0.5 100.6n 0.4 100.7n 0.3 100.8n 0.2 100.9n 0.1 101.0n 0.0 150n 0) r=50n
bclk clks 0 v = {vdd} * v(clkunit)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rsts rst_n 1k

* PIN CAPACITANCE
cpinclk clk 0 200f
cpinrst rst_n 0 200f
cpinref iref 0 200f

* INPUT AT ITS COMMON MODE
vinp sinp 0 0.2
vinn sinn 0 0.2
rinp sinp inp 50
rinn sinn inn 50

xdut inp inn outp outn clk rst_n iref vdd 0 rxfe
xloadp outp 0 cap_cmim w=25.767u l=25.767u
xloadn outn 0 cap_cmim w=25.767u l=25.767u

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.vcms) v(xdut.xcore.vcmi) v(xdut.xcore.vcmo) v(xdut.xcore.vbp) v(xdut.xcore.vbn)
tran 1n 8u 0 2n uic
rusage trantime traniter tranpoints
wrdata startup.dat v(outp) v(outn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.vcms) v(xdut.xcore.vcmi) v(xdut.xcore.vcmo) v(xdut.xcore.vbp) v(xdut.xcore.vbn)
.endc
.end

* startup: 1 us supply ramp with the clock running, reset released at 1.5 us
.include $ROOT/cells/rxfe.sp

* SUPPLY RAMP AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* CLOCK AND RESET
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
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
tran 1n 8u uic
wrdata startup.dat v(outp) v(outn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.vcms) v(xdut.xcore.vcmi) v(xdut.xcore.vcmo) v(xdut.xcore.vbp) v(xdut.xcore.vbn)
.endc
.end

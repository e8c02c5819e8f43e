* dsh: difference between the levels that paths A and B leave at X, DC differential input
.include $ROOT/cells/clkgen.sp

vdd vdd 0 {vdd}

* CLOCK
* 1 ns edges through 50 ohm, the phases from the real clock generator and a kit flop
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50
cpinclk clk 0 200f
xdiv ph phn clk phn resetb vdd 0 sg13g2_dfrbp_1
vres resetb 0 {vdd}
xclkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* INPUT AND REFERENCE
* 0.2 V differential around the sampling common mode, vcms from a 1 kohm source with
* the bias block's 24 pF decoupling
vinp sinp 0 0.3
vinn sinn 0 0.1
rinp sinp inp 50
rinn sinn inn 50
vcms scms 0 0.2
rcms scms vcms 1k
ccms vcms 0 24p

* DEVICE AND LOAD
* CI (1.79 pF) to a held virtual ground, as the high-pass section loads X
xdut inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
vvg vg 0 0.25
xcip vg xp cap_cmim w=34.55u l=34.55u
xcin vg xn cap_cmim w=34.55u l=34.55u

.ic v(xp)=0.3 v(xn)=0.1

.control
set num_threads=1
save xp xn p1d p2d p1 p2 xdut.tap xdut.tan xdut.tbp xdut.tbn
tran 0.1n 1.25u
wrdata dsh_offset.dat v(xp) v(xn) v(p1d) v(p2d) v(p1) v(p2) v(xdut.tap) v(xdut.tan) v(xdut.tbp) v(xdut.tbn)
.endc
.end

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
* The instances above and xdut stand in the same order in model_rest.cir, so that both decks
* draw the same mismatch for the dsh.
xdut inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
vvg vg 0 0.25
xcip vg xp cap_cmim w={ci_um*1e-6} l={ci_um*1e-6}
xcin vg xn cap_cmim w={ci_um*1e-6} l={ci_um*1e-6}

* TURN-OFF LEVEL
* gate level at which one 5 um finger of a bottom-plate switch stops conducting (100 nA W/L)
vsig sig 0 0.2
xoffb off_bottom off_bottom sig 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ioffb vdd off_bottom 3.85u

.ic v(xp)=0.3 v(xn)=0.1

* SAMPLING INSTANTS
* read at the edge after 399 ns, once the paths alternate
.meas tran tclk when v(clk)='vdd/2' rise=1 td=399n
.meas tran off1d when v(p1d)=v(off_bottom) fall=1 td=399n
.meas tran off2d when v(p2d)=v(off_bottom) fall=1 td=399n
.meas tran r1 when v(p1)='vdd/2' rise=1 td=399n
.meas tran r2 when v(p2)='vdd/2' rise=1 td=399n
.meas tran skew_ps param='((off1d-tclk)-100n*floor((off1d-tclk)/100n)-(off2d-tclk)+100n*floor((off2d-tclk)/100n))*1e12'

.control
set num_threads=1
save xp xn p1d p2d clk p1 p2 off_bottom
tran 0.2n 860n
wrdata model_offset.dat v(xp) v(xn) v(p1d) v(p2d)
.endc
.end

* REFERENCE CURRENT
iref vdd iref 10u
rref vdd iref 10meg

* CLOCK AND RESET
* 1 ns edges through 50 ohm; rising edges centred at 50.5 ns + k 100 ns
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 349n 0 350n {vdd})
rrst rsts rst_n 1k

* PIN CAPACITANCE
* pad and routing estimate; it also keeps the clk node's time constant above a few ps,
* below which ngspice stops at clock edges with "timestep too small"
cpinclk clk 0 200f
cpinrst rst_n 0 200f
cpinref iref 0 200f

* INPUT SOURCE IMPEDANCE
rinp sinp inp 50
rinn sinn inn 50

* DEVICE AND NEXT-STAGE LOAD
xctrl clk rst_n ph vdd 0 ctrl
xdut inp inn outp outn clk ph iref vdd 0 rxfe_core
xloadp outp 0 cap_cmim w=25.767u l=25.767u
xloadn outn 0 cap_cmim w=25.767u l=25.767u

* STARTING POINT
* the virtual ground, X and cmc have no DC path; start them at their settled levels
.ic v(xdut.gp)=0.25 v(xdut.gn)=0.25 v(xdut.xp)=0.2 v(xdut.xn)=0.2 v(xdut.cmc)=0.45
.ic v(outp)=0.55 v(outn)=0.55 v(xctrl.ph_q)=0
.nodeset v(xdut.gp)=0.25 v(xdut.gn)=0.25 v(xdut.xp)=0.2 v(xdut.xn)=0.2 v(xdut.cmc)=0.45
.nodeset v(outp)=0.55 v(outn)=0.55 v(xctrl.ph_q)=0

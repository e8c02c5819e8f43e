* REFERENCE CURRENT
iref vdd iref 10u
rref vdd iref 10meg

* CLOCK AND RESET
* 1 ns edges through 50 ohm; rising edges centred at 50.5 ns + k 100 ns. The drivers share
* the supply, so their high level follows vdd (it carries the tone in the psr bench).
* Each edge is drawn in 0.1 ns pieces, and ngspice ends a step at every corner, so no step
* crosses a whole edge (one of 0.19 ns across a rising edge stopped the chain).
vclkunit clkunit 0 pwl(0 0 50n 0 50.1n 0.1 50.2n 0.2 50.3n 0.3 50.4n 0.4 50.5n 0.5 50.6n 0.6 50.7n 0.7 50.8n 0.8 50.9n 0.9 51.0n 1.0 100n 1 100.1n 0.9 100.2n 0.8 100.3n 0.7 100.4n 0.6 100.5n 0.5 100.6n 0.4 100.7n 0.3 100.8n 0.2 100.9n 0.1 101.0n 0.0 150n 0) r=50n
vrstunit rstunit 0 pwl(0 0 349n 0 350n 1)
bclk clks 0 v = v(vdd) * v(clkunit)
brst rsts 0 v = v(vdd) * v(rstunit)
rclk clks clk 50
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
xctrl clk rst_n ph vdd 0 ctrl_cosim
xdut inp inn outp outn clk ph iref vdd 0 rxfe_core
xloadp outp 0 cap_cmim w=25.767u l=25.767u
xloadn outn 0 cap_cmim w=25.767u l=25.767u

* STARTING POINT
* The virtual grounds, X and cmc have no DC path. Like .ic, each is pinned during the
* operating point to the level it settles to at this corner, and released 1 ps into the
* transient: virtual grounds at vcmi, X at the input, cmc at vbcm and the outputs at vcmo.
bstartg startg 0 v = v(xdut.vcmi)
bstartc startc 0 v = v(xdut.vbcm)
bstarto starto 0 v = v(xdut.vcmo)
vstart start 0 pwl(0 1 1p 1 2p 0)
sstartgp startg xdut.gp start 0 startpin
sstartgn startg xdut.gn start 0 startpin
sstartxp inp xdut.xp start 0 startpin
sstartxn inn xdut.xn start 0 startpin
sstartc startc xdut.cmc start 0 startpin
sstartop starto outp start 0 startpin
sstarton starto outn start 0 startpin
.model startpin sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
.ic v(xctrl.ph_q)=0
.nodeset v(xctrl.ph_q)=0

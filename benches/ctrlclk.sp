* ctrlclk: ctrl and clkgen on transistors, rst_n released beside a falling clock edge

* SUPPLY, CLOCK AND RESET
* Rising clock edges are centred at 50.5 ns + k 100 ns and falling ones at 100.5 ns + k 100 ns.
* rst_n is released twice, each time about 20 ps after a falling edge, inside the
* synchroniser's sampling window. The two releases are an odd number of clocks apart, so ph
* stands high before the load edge in one of them and the load, not the toggle, makes path A
* first.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clksrc clk 50
vrst rsts 0 pwl(0 0 400.33n 0 400.43n {vdd} 1000n {vdd} 1000.1n 0 1300.33n 0 1300.43n {vdd})
rrst rsts rst_n 1k

* PIN CAPACITANCE
cpinclk clk 0 200f
cpinrst rst_n 0 200f

* DEVICE
xctrl clk rst_n ph vdd 0 ctrl
xdut clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* PHASE LOADS
* the cells themselves, with their signal pins held at their operating levels
vsig sig 0 0.2
vground ground 0 0.25
vout out 0 0.55
vcm cm 0 0.45
xdsh sig sig sig sig sig p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
xhpnet sig sig ground ground out out ground out p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 hpnet
xcmfb out out cm out cm p1 p1b p2 p2b vdd 0 cmfb

.control
set num_threads=1
save clk rst_n ph xctrl.run p1 p1d p2 p2d xdut.gap xdut.select
tran 0.1n 1.87u
wrdata ctrlclk.dat v(clk) v(rst_n) v(ph) v(xctrl.run) v(p1) v(p1d) v(p2) v(p2d) v(xdut.gap) v(xdut.select)
.endc
.end

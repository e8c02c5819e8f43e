.subckt rxfe inp inn outp outn clk rst_n iref vdd vss
xctrl clk rst_n ph vdd vss ctrl
xcore inp inn outp outn clk ph iref vdd vss rxfe_core
.ends

* ANALOG CORE AND CLOCK GENERATOR
* The long chain benches drive ph from the co-simulated divider, so they instantiate this level.
.subckt rxfe_core inp inn outp outn clk ph iref vdd vss

* CLOCKS
xclkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* SIGNAL PATH
xdsh inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd vss dsh
xhpnet xp xn gp gn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db vdd vss hpnet
xota gp gn outp outn cmc vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn cmc vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* BIAS
xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd vss bias

.ends

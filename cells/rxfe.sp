.subckt rxfe inp inn outp outn clk rst_n iref vdd vss

* CLOCKS
xctrl clk rst_n ph vdd vss ctrl
xclkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* SIGNAL PATH
xdsh inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd vss dsh
xhpnet xp xn gp gn outp outn vcmi vcmo p1 p1b p2 p2b vdd vss hpnet
xota gp gn outp outn cmc vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn cmc vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* BIAS
xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd vss bias

.ends

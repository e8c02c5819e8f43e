* clkgen two-phase clock generator loaded by the dsh, hpnet and cmfb switches

* SUPPLIES
* clkgen has its own source, so that its power includes the phase loads and nothing else
vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}

* CLOCK
* 1 ns edges through 50 ohm with the pad estimate; rising edges centred at 0.5 ns + k 100 ns
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 50
cpinclk clk 0 200f

* DIVIDER
* a kit flop on the falling edge behind ctrl's output buffer
xclkinv clk_n clk vdd 0 sg13g2_inv_1
xdiv ph_q ph_qn clk_n ph_qn vdd vdd 0 sg13g2_dfrbp_1
xdrive ph ph_q vdd 0 sg13g2_buf_2

* CLOCK GENERATOR
xdut clk ph p1 p1b p1d p1db p2 p2b p2d p2db vddclk 0 clkgen

* PHASE LOADS
* the cells themselves, with their signal pins held at their operating levels
vsig sig 0 0.2
vground ground 0 0.25
vout out 0 0.55
vcm cm 0 0.45
xdsh sig sig sig sig sig p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
xhpnet sig sig ground ground out out ground out p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 hpnet
xcmfb out out cm out cm p1 p1b p2 p2b vdd 0 cmfb

* TURN-OFF LEVELS
* gate level at which one 5 um finger of a sampling switch stops conducting (100 nA W/L),
* with its source at vcms (bottom plate) and at the top of the input swing (input TG)
vtop top 0 0.3
xoffb off_bottom off_bottom sig 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ioffb vdd off_bottom 3.85u
xofft off_top off_top top 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
iofft vdd off_top 3.85u

* EDGES
* The window holds the rising clock edges at 200.5 and 300.5 ns. Each edge ends one phase
* family and starts the other, so every figure is the worse of the two edges.
.meas tran tclk when v(clk)='vdd/2' rise=1 td=199n
.meas tran f1 when v(p1)='vdd/2' fall=1 td=199n
.meas tran f1d when v(p1d)='vdd/2' fall=1 td=199n
.meas tran f2 when v(p2)='vdd/2' fall=1 td=199n
.meas tran f2d when v(p2d)='vdd/2' fall=1 td=199n
.meas tran r1 when v(p1)='vdd/2' rise=1 td=199n
.meas tran r1d when v(p1d)='vdd/2' rise=1 td=199n
.meas tran r2 when v(p2)='vdd/2' rise=1 td=199n
.meas tran r2d when v(p2d)='vdd/2' rise=1 td=199n

* SWITCH EDGES
.meas tran off1d when v(p1d)=v(off_bottom) fall=1 td=199n
.meas tran off2d when v(p2d)=v(off_bottom) fall=1 td=199n
.meas tran off1 when v(p1)=v(off_top) fall=1 td=199n
.meas tran off2 when v(p2)=v(off_top) fall=1 td=199n
.meas tran on1db when v(p1db)=v(off_bottom) rise=1 td=199n
.meas tran on2db when v(p2db)=v(off_bottom) rise=1 td=199n

* SELECT LATCH
* ph may only cross after a falling clock edge and select only inside the gap, so the last
* crossing in each window is taken and a late one reads as a negative margin
.meas tran open1 when v(xdut.gap)='vdd/2' rise=1 from=200n to=250n
.meas tran close1 when v(xdut.gap)='vdd/2' fall=1 from=200n to=250n
.meas tran open2 when v(xdut.gap)='vdd/2' rise=1 from=300n to=350n
.meas tran close2 when v(xdut.gap)='vdd/2' fall=1 from=300n to=350n
.meas tran ph1 when v(ph)='vdd/2' cross=last from=100n to=250n
.meas tran ph2 when v(ph)='vdd/2' cross=last from=200n to=350n
.meas tran select1 when v(xdut.select)='vdd/2' cross=last from=150n to=250n
.meas tran select2 when v(xdut.select)='vdd/2' cross=last from=250n to=350n

* POWER
.meas tran iclk avg i(vddclk) from=150n to=350n

* MAIN FIGURES
* Delays are taken modulo the clock period, because p1d and p2d fall at different edges.
.meas tran skew_ps param='((off1d-tclk)-100n*floor((off1d-tclk)/100n)-(off2d-tclk)+100n*floor((off2d-tclk)/100n))*1e12'
.meas tran nonoverlap_ns param='min(min(min(r2-f1,r2d-f1),min(r2-f1d,r2d-f1d)),min(min(r1-f2,r1d-f2),min(r1-f2d,r1d-f2d)))*1e9'
.meas tran advance_ns param='min(off1-off1d,off2-off2d)*1e9'
.meas tran dummy_lag_ps param='min(on1db-off1d,on2db-off2d)*1e12'
.meas tran select_margin_ph_ns param='min(open1-ph1,open2-ph2)*1e9'
.meas tran select_margin_latch_ns param='min(close1-select1,close2-select2)*1e9'
.meas tran clk_power_mw param='-iclk*vdd*1e3'

* COMPLEMENT EDGES
* p1db and p2db follow p1d and p2d by one stage on purpose, which dummy_lag_ps reads
.meas tran r1b when v(p1b)='vdd/2' rise=1 td=199n
.meas tran f1b when v(p1b)='vdd/2' fall=1 td=199n
.meas tran r2b when v(p2b)='vdd/2' rise=1 td=199n
.meas tran f2b when v(p2b)='vdd/2' fall=1 td=199n
.meas tran align_ps param='max(max(abs(r1b-f1),abs(f1b-r1)),max(abs(r2b-f2),abs(f2b-r2)))*1e12'

* SLEW, 10 TO 90 PERCENT
.meas tran tr1 trig v(p1) val='0.1*vdd' rise=1 td=199n targ v(p1) val='0.9*vdd' rise=1 td=199n
.meas tran tf1 trig v(p1) val='0.9*vdd' fall=1 td=199n targ v(p1) val='0.1*vdd' fall=1 td=199n
.meas tran tr1b trig v(p1b) val='0.1*vdd' rise=1 td=199n targ v(p1b) val='0.9*vdd' rise=1 td=199n
.meas tran tf1b trig v(p1b) val='0.9*vdd' fall=1 td=199n targ v(p1b) val='0.1*vdd' fall=1 td=199n
.meas tran tr1d trig v(p1d) val='0.1*vdd' rise=1 td=199n targ v(p1d) val='0.9*vdd' rise=1 td=199n
.meas tran tf1d trig v(p1d) val='0.9*vdd' fall=1 td=199n targ v(p1d) val='0.1*vdd' fall=1 td=199n
.meas tran tr1db trig v(p1db) val='0.1*vdd' rise=1 td=199n targ v(p1db) val='0.9*vdd' rise=1 td=199n
.meas tran tf1db trig v(p1db) val='0.9*vdd' fall=1 td=199n targ v(p1db) val='0.1*vdd' fall=1 td=199n
.meas tran tr2 trig v(p2) val='0.1*vdd' rise=1 td=199n targ v(p2) val='0.9*vdd' rise=1 td=199n
.meas tran tf2 trig v(p2) val='0.9*vdd' fall=1 td=199n targ v(p2) val='0.1*vdd' fall=1 td=199n
.meas tran tr2b trig v(p2b) val='0.1*vdd' rise=1 td=199n targ v(p2b) val='0.9*vdd' rise=1 td=199n
.meas tran tf2b trig v(p2b) val='0.9*vdd' fall=1 td=199n targ v(p2b) val='0.1*vdd' fall=1 td=199n
.meas tran tr2d trig v(p2d) val='0.1*vdd' rise=1 td=199n targ v(p2d) val='0.9*vdd' rise=1 td=199n
.meas tran tf2d trig v(p2d) val='0.9*vdd' fall=1 td=199n targ v(p2d) val='0.1*vdd' fall=1 td=199n
.meas tran tr2db trig v(p2db) val='0.1*vdd' rise=1 td=199n targ v(p2db) val='0.9*vdd' rise=1 td=199n
.meas tran tf2db trig v(p2db) val='0.9*vdd' fall=1 td=199n targ v(p2db) val='0.1*vdd' fall=1 td=199n
.meas tran edge_ns param='max(max(max(max(tr1,tf1),max(tr1b,tf1b)),max(max(tr1d,tf1d),max(tr1db,tf1db))),max(max(max(tr2,tf2),max(tr2b,tf2b)),max(max(tr2d,tf2d),max(tr2db,tf2db))))*1e9'

.control
set num_threads=1
save clk ph p1 p1b p1d p1db p2 p2b p2d p2db off_bottom off_top xdut.gap xdut.select i(vddclk)
tran 0.1n 362n
quit
.endc
.end

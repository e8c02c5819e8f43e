* clkgen two-phase clock generator, timing and power

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vlev lev 0 0.2
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 50

* DIVIDER
xdiv ph phn clk phn resetb vdd 0 sg13g2_dfrbp_1
vres resetb 0 {vdd}

* CLOCK GENERATOR
xdut clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* LOADS
xl1 lev p1 lev 0 sg13_lv_nmos w=240u l=0.13u ng=48 as=81.6p ad=81.6p ps=512.64u pd=512.64u
xl2 lev p2 lev 0 sg13_lv_nmos w=240u l=0.13u ng=48 as=81.6p ad=81.6p ps=512.64u pd=512.64u
xl1b lev p1b lev vdd sg13_lv_pmos w=240u l=0.13u ng=48 as=81.6p ad=81.6p ps=512.64u pd=512.64u
xl2b lev p2b lev vdd sg13_lv_pmos w=240u l=0.13u ng=48 as=81.6p ad=81.6p ps=512.64u pd=512.64u
xl1d lev p1d lev 0 sg13_lv_nmos w=120u l=0.13u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
xl2d lev p2d lev 0 sg13_lv_nmos w=120u l=0.13u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
xl1db lev p1db lev 0 sg13_lv_nmos w=60u l=0.13u ng=12 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xl2db lev p2db lev 0 sg13_lv_nmos w=60u l=0.13u ng=12 as=20.4p ad=20.4p ps=128.16u pd=128.16u
cw1 p1 0 100f $ wire estimate
cw2 p2 0 100f $ wire estimate
cw1b p1b 0 100f $ wire estimate
cw2b p2b 0 100f $ wire estimate
cw1d p1d 0 100f $ wire estimate
cw2d p2d 0 100f $ wire estimate
cw1db p1db 0 100f $ wire estimate
cw2db p2db 0 100f $ wire estimate

* PHASE EDGES
* Every time is the first crossing after 299 ns, so each fall pairs with the rise of the
* other family at the same clock edge, whichever state the divider starts in. Every raw
* measure feeds a printed figure, which then reads failed if the measure found nothing.
.meas tran tclk when v(clk)='vdd/2' rise=1 td=299n
.meas tran f1 when v(p1)='vdd/2' fall=1 td=299n
.meas tran f1d when v(p1d)='vdd/2' fall=1 td=299n
.meas tran f2 when v(p2)='vdd/2' fall=1 td=299n
.meas tran f2d when v(p2d)='vdd/2' fall=1 td=299n
.meas tran r1 when v(p1)='vdd/2' rise=1 td=299n
.meas tran r1d when v(p1d)='vdd/2' rise=1 td=299n
.meas tran r2 when v(p2)='vdd/2' rise=1 td=299n
.meas tran r2d when v(p2d)='vdd/2' rise=1 td=299n
.meas tran ivdd avg i(vdd) from=300n to=500n

* MAIN FIGURES
* Delays are taken modulo the clock period, because p1d and p2d fall at different edges.
.meas tran skew_ps param='((f1d-tclk)-100n*floor((f1d-tclk)/100n)-(f2d-tclk)+100n*floor((f2d-tclk)/100n))*1e12'
.meas tran nonoverlap_ns param='min(min(min(r2-f1,r2d-f1),min(r2-f1d,r2d-f1d)),min(min(r1-f2,r1d-f2),min(r1-f2d,r1d-f2d)))*1e9'
.meas tran advance_ns param='min(f1-f1d,f2-f2d)*1e9'
.meas tran clk_power_mw param='-ivdd*vdd*1e3'

* COMPLEMENT EDGES
.meas tran r1b when v(p1b)='vdd/2' rise=1 td=299n
.meas tran f1b when v(p1b)='vdd/2' fall=1 td=299n
.meas tran r1db when v(p1db)='vdd/2' rise=1 td=299n
.meas tran f1db when v(p1db)='vdd/2' fall=1 td=299n
.meas tran r2b when v(p2b)='vdd/2' rise=1 td=299n
.meas tran f2b when v(p2b)='vdd/2' fall=1 td=299n
.meas tran r2db when v(p2db)='vdd/2' rise=1 td=299n
.meas tran f2db when v(p2db)='vdd/2' fall=1 td=299n
.meas tran align_ps param='max(max(max(abs(r1b-f1),abs(f1b-r1)),max(abs(r1db-f1d),abs(f1db-r1d))),max(max(abs(r2b-f2),abs(f2b-r2)),max(abs(r2db-f2d),abs(f2db-r2d))))*1e12'

* SLEW, 10 TO 90 PERCENT
.meas tran tr1 trig v(p1) val='0.1*vdd' rise=1 td=299n targ v(p1) val='0.9*vdd' rise=1 td=299n
.meas tran tf1 trig v(p1) val='0.9*vdd' fall=1 td=299n targ v(p1) val='0.1*vdd' fall=1 td=299n
.meas tran tr1b trig v(p1b) val='0.1*vdd' rise=1 td=299n targ v(p1b) val='0.9*vdd' rise=1 td=299n
.meas tran tf1b trig v(p1b) val='0.9*vdd' fall=1 td=299n targ v(p1b) val='0.1*vdd' fall=1 td=299n
.meas tran tr1d trig v(p1d) val='0.1*vdd' rise=1 td=299n targ v(p1d) val='0.9*vdd' rise=1 td=299n
.meas tran tf1d trig v(p1d) val='0.9*vdd' fall=1 td=299n targ v(p1d) val='0.1*vdd' fall=1 td=299n
.meas tran tr1db trig v(p1db) val='0.1*vdd' rise=1 td=299n targ v(p1db) val='0.9*vdd' rise=1 td=299n
.meas tran tf1db trig v(p1db) val='0.9*vdd' fall=1 td=299n targ v(p1db) val='0.1*vdd' fall=1 td=299n
.meas tran tr2 trig v(p2) val='0.1*vdd' rise=1 td=299n targ v(p2) val='0.9*vdd' rise=1 td=299n
.meas tran tf2 trig v(p2) val='0.9*vdd' fall=1 td=299n targ v(p2) val='0.1*vdd' fall=1 td=299n
.meas tran tr2b trig v(p2b) val='0.1*vdd' rise=1 td=299n targ v(p2b) val='0.9*vdd' rise=1 td=299n
.meas tran tf2b trig v(p2b) val='0.9*vdd' fall=1 td=299n targ v(p2b) val='0.1*vdd' fall=1 td=299n
.meas tran tr2d trig v(p2d) val='0.1*vdd' rise=1 td=299n targ v(p2d) val='0.9*vdd' rise=1 td=299n
.meas tran tf2d trig v(p2d) val='0.9*vdd' fall=1 td=299n targ v(p2d) val='0.1*vdd' fall=1 td=299n
.meas tran tr2db trig v(p2db) val='0.1*vdd' rise=1 td=299n targ v(p2db) val='0.9*vdd' rise=1 td=299n
.meas tran tf2db trig v(p2db) val='0.9*vdd' fall=1 td=299n targ v(p2db) val='0.1*vdd' fall=1 td=299n
.meas tran edge_ns param='max(max(max(max(tr1,tf1),max(tr1b,tf1b)),max(max(tr1d,tf1d),max(tr1db,tf1db))),max(max(max(tr2,tf2),max(tr2b,tf2b)),max(max(tr2d,tf2d),max(tr2db,tf2db))))*1e9'

.control
set num_threads=1
save clk ph p1 p1b p1d p1db p2 p2b p2d p2db i(vdd)
tran 10p 520n
quit
.endc
.end

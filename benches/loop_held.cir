.param dv=0 di=0 cv=0 ci=0

vdd vdd 0 {vdd}

.include $ROOT/benches/held.inc

* PHASE AND GAP LEVELS
vhi hi 0 {vdd}
vlo lo 0 0

* four cases: phase or gap, next-stage load on or off
xphaseload hi lo hi lo lo hi lo hi op1 on1 gpy1 gpx1 gny1 gnx1 cmy1 cmx1 vdd heldcore
xphase hi lo hi lo lo hi lo hi op2 on2 gpy2 gpx2 gny2 gnx2 cmy2 cmx2 vdd heldcore
xgapload lo hi lo hi lo hi lo hi op3 on3 gpy3 gpx3 gny3 gnx3 cmy3 cmx3 vdd heldcore
xgap lo hi lo hi lo hi lo hi op4 on4 gpy4 gpx4 gny4 gnx4 cmy4 cmx4 vdd heldcore
xloadp1 op1 0 cap_cmim w=25.767u l=25.767u
xloadn1 on1 0 cap_cmim w=25.767u l=25.767u
xloadp3 op3 0 cap_cmim w=25.767u l=25.767u
xloadn3 on3 0 cap_cmim w=25.767u l=25.767u

* STARTING GUESS
.nodeset v(op1)=0.55 v(on1)=0.55 v(op2)=0.55 v(on2)=0.55 v(op3)=0.55 v(on3)=0.55 v(op4)=0.55 v(on4)=0.55
.nodeset v(cmy1)=0.45 v(cmy2)=0.45 v(cmy3)=0.45 v(cmy4)=0.45

* INJECTION
* series sources x minus y; current sources into x
vdp1 gpx1 gpy1 dc 0 ac {dv/2}
vdn1 gnx1 gny1 dc 0 ac {-dv/2}
vcm1 cmx1 cmy1 dc 0 ac {cv}
idp1 0 gpx1 dc 0 ac {di/2}
idn1 0 gnx1 dc 0 ac {-di/2}
icm1 0 cmx1 dc 0 ac {ci}
vdp2 gpx2 gpy2 dc 0 ac {dv/2}
vdn2 gnx2 gny2 dc 0 ac {-dv/2}
vcm2 cmx2 cmy2 dc 0 ac {cv}
idp2 0 gpx2 dc 0 ac {di/2}
idn2 0 gnx2 dc 0 ac {-di/2}
icm2 0 cmx2 dc 0 ac {ci}
vdp3 gpx3 gpy3 dc 0 ac {dv/2}
vdn3 gnx3 gny3 dc 0 ac {-dv/2}
vcm3 cmx3 cmy3 dc 0 ac {cv}
idp3 0 gpx3 dc 0 ac {di/2}
idn3 0 gnx3 dc 0 ac {-di/2}
icm3 0 cmx3 dc 0 ac {ci}
vdp4 gpx4 gpy4 dc 0 ac {dv/2}
vdn4 gnx4 gny4 dc 0 ac {-dv/2}
vcm4 cmx4 cmy4 dc 0 ac {cv}
idp4 0 gpx4 dc 0 ac {di/2}
idn4 0 gnx4 dc 0 ac {-di/2}
icm4 0 cmx4 dc 0 ac {ci}

* The four held copies together did not reach an operating point at tt with the configuration's
* 1 Tohm shunts; 1 Gohm from every node does, and puts its poles below 100 Hz.
.option rshunt=1e9

.control
set num_threads=1

* held operating point
op
wrdata held_op.dat v(gpy1) v(gny1) v(xphaseload.xp) v(xphaseload.xn) v(cmy1) v(op1) v(on1)

* differential loop, voltage then current injection
alterparam dv=1
reset
ac dec 20 10k 10g
wrdata loop_dv.dat v(gpx1,gnx1) v(gpy1,gny1) v(gpx2,gnx2) v(gpy2,gny2) v(gpx3,gnx3) v(gpy3,gny3) v(gpx4,gnx4) v(gpy4,gny4)
alterparam dv=0
alterparam di=1
reset
ac dec 20 10k 10g
let iy1 = i(vdp1)-i(vdn1)
let iy2 = i(vdp2)-i(vdn2)
let iy3 = i(vdp3)-i(vdn3)
let iy4 = i(vdp4)-i(vdn4)
wrdata loop_di.dat iy1 iy2 iy3 iy4

* common-mode loop
alterparam di=0
alterparam cv=1
reset
ac dec 20 10k 10g
wrdata loop_cv.dat v(cmx1) v(cmy1) v(cmx2) v(cmy2) v(cmx3) v(cmy3) v(cmx4) v(cmy4)
alterparam cv=0
alterparam ci=1
reset
ac dec 20 10k 10g
wrdata loop_ci.dat i(vcm1) i(vcm2) i(vcm3) i(vcm4)

.endc
.end

.include $ROOT/cells/clkgen.sp

vdd vdd 0 {vdd}

* IDLE CLOCK
* clkgen and its flop stand ahead of the dsh as in model_offset.cir, so that the dsh gets the
* same mismatch draw; their phases go nowhere here
vclk clks 0 0
rclk clks clk 50
cpinclk clk 0 200f
xdiv ph phn clk phn resetb vdd 0 sg13g2_dfrbp_1
vres resetb 0 {vdd}
xclkgen clk ph q1 q1b q1d q1db q2 q2b q2d q2db vdd 0 clkgen

* PATHS AT REST
* Inputs and vcms at 0.2 V, each input through its own 50 ohm. Opposite AC currents across CH+ and
* CH- of the path that tracks put the middle of its across-plates switch at AC ground, so each sees
* CH beside Rs + R_TG + R_bottom of its half circuit. An AC current into X sees the other path's
* CH with its top plate's parasitics, as it shares charge with CI, in series with its X and
* return switches; 1 Gohm sets X's DC level. One probe is on at a time, because the other path's
* probe would drive current through the same CH, and the 36 kV at X would reach the tracking path
* through the plates' coupling.
.param tracka=1 share=0
vrest rest 0 0.2
rinp rest inp 50
rinn rest inn 50
xdut inp inn xp xn rest p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
rxp xp rest 1g
rxn xn rest 1g
iprobea xdut.bap xdut.tap dc 0 ac {tracka*(1-share)}
iprobeb xdut.bbp xdut.tbp dc 0 ac {(1-tracka)*(1-share)}
iprobean xdut.tan xdut.ban dc 0 ac {tracka*(1-share)}
iprobebn xdut.tbn xdut.bbn dc 0 ac {(1-tracka)*(1-share)}
iprobex 0 xp dc 0 ac {share}

* PHASES
* path A tracks while path B drives X, then the other way round
vp1 p1 0 {vdd*tracka}
vp1b p1b 0 {vdd*(1-tracka)}
vp1d p1d 0 {vdd*tracka}
vp1db p1db 0 {vdd*(1-tracka)}
vp2 p2 0 {vdd*(1-tracka)}
vp2b p2b 0 {vdd*tracka}
vp2d p2d 0 {vdd*(1-tracka)}
vp2db p2db 0 {vdd*tracka}

* REFERENCE CAPACITOR
* the corner's cap_cmim against its drawn size
xcref cref 0 cap_cmim w=10u l=10u
icref 0 cref dc 0 ac 1

.control
set num_threads=1
ac dec 1 1meg 10meg
wrdata model_rest_a.dat v(xdut.tap)-v(xdut.bap) v(xdut.tbp)-v(xdut.bbp) v(xp) v(cref)
alterparam share=1
reset
ac dec 1 1meg 10meg
wrdata model_share_b.dat v(xdut.tap)-v(xdut.bap) v(xdut.tbp)-v(xdut.bbp) v(xp) v(cref)
alterparam tracka=0
alterparam share=0
reset
ac dec 1 1meg 10meg
wrdata model_rest_b.dat v(xdut.tap)-v(xdut.bap) v(xdut.tbp)-v(xdut.bbp) v(xp) v(cref)
alterparam share=1
reset
ac dec 1 1meg 10meg
wrdata model_share_a.dat v(xdut.tap)-v(xdut.bap) v(xdut.tbp)-v(xdut.bbp) v(xp) v(cref)
.endc
.end

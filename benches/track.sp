* track: held response of the dsh input path to small tones up to 606 MHz, and its R C at the input common mode

vdd vdd 0 {vdd}

* CLOCK
* 1 ns edges through 50 ohm, rising edges centred at 50.5 ns + k 100 ns; ph moves at the falling edges
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50
cpinclk clk 0 200f
vph ph 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xclkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* INPUT TONES
* 0.1 Vpp differential around the sampling common mode, one tone for each 600 ns segment
* after the first 200 ns. A tone changes at a falling clk edge, 50 ns before the next
* sampling instant, so the jump has settled on the tracking CH long before it is sampled.
.param amplitude=0.025
.func tone(t) t < 0.8u ? 23.8meg : t < 1.4u ? 76.2meg : t < 2.0u ? 152.9meg : t < 2.6u ? 257.1meg : t < 3.2u ? 404.3meg : 605.7meg
binp sinp 0 v = 0.2 + amplitude * sin(2 * pi * tone(time) * time)
binn sinn 0 v = 0.2 - amplitude * sin(2 * pi * tone(time) * time)
rinp sinp inp 50
rinn sinn inn 50
vcms scms 0 0.2
rcms scms vcms 1k
ccms vcms 0 24p

* DEVICE AND LOAD
* X joins CH only after the held value has been read, so CI to a held virtual ground stands in for hpnet
xdut inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
vvg vg 0 0.25
xcip vg xp cap_cmim w=34.55u l=34.55u
xcin vg xn cap_cmim w=34.55u l=34.55u
.ic v(xp)=0.2 v(xn)=0.2

* TURN-OFF LEVEL
* gate level at which one 5 um finger of the bottom-plate switch stops conducting (100 nA W/L)
* with its source at 0.2 V. The held value is read where p1d or p2d falls through it: any later,
* the bottom-plate parasitic lets CH follow the still tracking top plate, which reads as a
* longer aperture.
xoffb off_bottom off_bottom rest 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ioffb vdd off_bottom 3.85u

* PATH AT REST
* A second dsh held in path A's track state, inputs and vcms at 0.2 V from ideal sources.
* Opposite AC currents into CH A+ and CH A- put the middle of the across-plates switch at AC
* ground, so each sees CH in parallel with Rs + R_TG + R_bottom (half the across switch), each at
* its operating point, and the real part of 1/Z gives the path's resistance. The sources are
* zero in the transient.
vrest rest 0 0.2
rrestp rest restp 50
rrestn rest restn 50
xrest restp restn rest rest rest vdd 0 vdd 0 0 vdd 0 vdd vdd 0 dsh
iprobe xrest.bap xrest.tap dc 0 ac 1
iprobe_n xrest.tan xrest.ban dc 0 ac 1

* REFERENCE CAPACITOR
* its AC impedance gives the corner's capacitance of a cap_cmim against its drawn size
xcref cref 0 cap_cmim w=10u l=10u
icref 0 cref dc 0 ac 1

.control
set num_threads=1
ac dec 1 1meg 10meg
wrdata track_rest.dat v(xrest.tap)-v(xrest.bap) v(cref)
save p1d p2d off_bottom sinp sinn xdut.tap xdut.bap xdut.tan xdut.ban xdut.tbp xdut.bbp xdut.tbn xdut.bbn
tran 10p 3.8u 0 20p
let input = v(sinp) - v(sinn)
let held_a = v(xdut.tap) - v(xdut.bap) - v(xdut.tan) + v(xdut.ban)
let held_b = v(xdut.tbp) - v(xdut.bbp) - v(xdut.tbn) + v(xdut.bbn)
write track.raw input held_a held_b p1d p2d off_bottom
.endc
.end

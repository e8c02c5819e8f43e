.subckt dsh inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* HOLD CAPACITORS
* 16 units of 250 fF make each CH 4 pF; top plates face the input and X, bottom plates vcms
* the unit lines are typed out by scripts/units.py
* CH AP
xchap1 tap bap cap_cmim w=12.857u l=12.857u
xchap2 tap bap cap_cmim w=12.857u l=12.857u
xchap3 tap bap cap_cmim w=12.857u l=12.857u
xchap4 tap bap cap_cmim w=12.857u l=12.857u
xchap5 tap bap cap_cmim w=12.857u l=12.857u
xchap6 tap bap cap_cmim w=12.857u l=12.857u
xchap7 tap bap cap_cmim w=12.857u l=12.857u
xchap8 tap bap cap_cmim w=12.857u l=12.857u
xchap9 tap bap cap_cmim w=12.857u l=12.857u
xchap10 tap bap cap_cmim w=12.857u l=12.857u
xchap11 tap bap cap_cmim w=12.857u l=12.857u
xchap12 tap bap cap_cmim w=12.857u l=12.857u
xchap13 tap bap cap_cmim w=12.857u l=12.857u
xchap14 tap bap cap_cmim w=12.857u l=12.857u
xchap15 tap bap cap_cmim w=12.857u l=12.857u
xchap16 tap bap cap_cmim w=12.857u l=12.857u
* CH AN
xchan1 tan ban cap_cmim w=12.857u l=12.857u
xchan2 tan ban cap_cmim w=12.857u l=12.857u
xchan3 tan ban cap_cmim w=12.857u l=12.857u
xchan4 tan ban cap_cmim w=12.857u l=12.857u
xchan5 tan ban cap_cmim w=12.857u l=12.857u
xchan6 tan ban cap_cmim w=12.857u l=12.857u
xchan7 tan ban cap_cmim w=12.857u l=12.857u
xchan8 tan ban cap_cmim w=12.857u l=12.857u
xchan9 tan ban cap_cmim w=12.857u l=12.857u
xchan10 tan ban cap_cmim w=12.857u l=12.857u
xchan11 tan ban cap_cmim w=12.857u l=12.857u
xchan12 tan ban cap_cmim w=12.857u l=12.857u
xchan13 tan ban cap_cmim w=12.857u l=12.857u
xchan14 tan ban cap_cmim w=12.857u l=12.857u
xchan15 tan ban cap_cmim w=12.857u l=12.857u
xchan16 tan ban cap_cmim w=12.857u l=12.857u
* CH BP
xchbp1 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp2 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp3 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp4 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp5 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp6 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp7 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp8 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp9 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp10 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp11 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp12 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp13 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp14 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp15 tbp bbp cap_cmim w=12.857u l=12.857u
xchbp16 tbp bbp cap_cmim w=12.857u l=12.857u
* CH BN
xchbn1 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn2 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn3 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn4 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn5 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn6 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn7 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn8 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn9 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn10 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn11 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn12 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn13 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn14 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn15 tbn bbn cap_cmim w=12.857u l=12.857u
xchbn16 tbn bbn cap_cmim w=12.857u l=12.857u

* PATH A: TRACKS IN P1, DRIVES X IN P2D
xtgap inp p1 tap p1b vdd vss dsh_tgin
xtgan inn p1 tan p1b vdd vss dsh_tgin
xtdap tap p1b vss dsh_topdummy
xtdan tan p1b vss dsh_topdummy
xbxa bap p1d ban vss dsh_across
xbcap bap p1d vcms vss dsh_common
xbcan ban p1d vcms vss dsh_common
xbrap bap p2 vcms vss dsh_return
xbran ban p2 vcms vss dsh_return
xxap tap p2d xp p2db vdd vss dsh_tgx
xxan tan p2d xn p2db vdd vss dsh_tgx

* PATH B: TRACKS IN P2, DRIVES X IN P1D
xtgbp inp p2 tbp p2b vdd vss dsh_tgin
xtgbn inn p2 tbn p2b vdd vss dsh_tgin
xtdbp tbp p2b vss dsh_topdummy
xtdbn tbn p2b vss dsh_topdummy
xbxb bbp p2d bbn vss dsh_across
xbcbp bbp p2d vcms vss dsh_common
xbcbn bbn p2d vcms vss dsh_common
xbrbp bbp p1 vcms vss dsh_return
xbrbn bbn p1 vcms vss dsh_return
xxbp tbp p1d xp p1db vdd vss dsh_tgx
xxbn tbn p1d xn p1db vdd vss dsh_tgx

.ends

* INPUT SWITCH
* NMOS 70 um: about 46 ohm at the top of the swing (0.3 V) at ss, -40 C, 1.08 V, scaled from
* 32 ohm at 100 um. With half the across-plates switch (19 ohm) the path stays at
* (50 + 46 + 19) ohm x 4 pF, under 0.5 ns. The PMOS is off over the input range and only
* adds feedthrough, so it is cut to 60 um. Charge that either device leaves on the floating
* top plate carries its own length draw and reaches CH through the bottom-plate parasitic.
.subckt dsh_tgin a g b gb vdd vss
xn a g b vss sg13_lv_nmos w=70u l=0.13u ng=14 as=13.3p ad=14.8p ps=75.32u pd=85.92u
xp a gb b vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=11.4p ad=12.9p ps=64.56u pd=75.16u
.ends

* ACROSS-PLATES SAMPLING SWITCH
* Opens first and sets the sampling instant. One device joins the two bottom plates, so its
* channel charge splits into the common mode and its length draw does not reach the
* difference. 45 um is about 39 ohm at 0.2 V at ss_cold, 19 ohm in each half circuit. Its
* charge leaves through CH and the input switches, whose mismatch splits part of it unevenly,
* so it is kept narrow. 9 fingers put equal diffusion on both plates.
.subckt dsh_across a g b vss
xn a g b vss sg13_lv_nmos w=45u l=0.13u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u
.ends

* COMMON-MODE SWITCH
* sets the bottom plates to vcms on the sampling edge with a twelfth of the old switch's charge
.subckt dsh_common a g b vss
xn a g b vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends

* BOTTOM-PLATE RETURN SWITCH
.subckt dsh_return a g b vss
xn a g b vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends

* TOP-PLATE DUMMY
* The input switch leaves net negative charge on the top plate, -57 mV of kick at tt without
* this dummy. It takes all of its own channel charge from the top plate, so it is kept to one
* 5 um finger (-14 mV at tt) to keep its length draw small.
.subckt dsh_topdummy a g vss
xn a g a vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends

* X SWITCH
* 1.5 um: 1.2 kohm at 0.2 V and 2.1 kohm at 0.3 V at ss_cold, 2.7 ns with CH in series with CI.
* It opens on the advanced phase, before the return switch, so only its own small release
* reaches X and the return switch's charge lands on the isolated CH.
.subckt dsh_tgx a g b gb vdd vss
xn a g b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp a gb b vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends

.subckt hpnet xp xn gp gn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* INPUT CAPACITORS CI
* 17 units of 105 fF (1.79 pF) put the gain at 1.015625 MHz at 0 dB with CH 4 pF and CF 1.47 pF
* top plate on the virtual ground, where parasitics would lower the feedback factor
* the unit lines of CI and CF are typed out by scripts/units.py
xcip1 gp xp cap_cmim w=8.313u l=8.313u
xcip2 gp xp cap_cmim w=8.313u l=8.313u
xcip3 gp xp cap_cmim w=8.313u l=8.313u
xcip4 gp xp cap_cmim w=8.313u l=8.313u
xcip5 gp xp cap_cmim w=8.313u l=8.313u
xcip6 gp xp cap_cmim w=8.313u l=8.313u
xcip7 gp xp cap_cmim w=8.313u l=8.313u
xcip8 gp xp cap_cmim w=8.313u l=8.313u
xcip9 gp xp cap_cmim w=8.313u l=8.313u
xcip10 gp xp cap_cmim w=8.313u l=8.313u
xcip11 gp xp cap_cmim w=8.313u l=8.313u
xcip12 gp xp cap_cmim w=8.313u l=8.313u
xcip13 gp xp cap_cmim w=8.313u l=8.313u
xcip14 gp xp cap_cmim w=8.313u l=8.313u
xcip15 gp xp cap_cmim w=8.313u l=8.313u
xcip16 gp xp cap_cmim w=8.313u l=8.313u
xcip17 gp xp cap_cmim w=8.313u l=8.313u
xcin1 gn xn cap_cmim w=8.313u l=8.313u
xcin2 gn xn cap_cmim w=8.313u l=8.313u
xcin3 gn xn cap_cmim w=8.313u l=8.313u
xcin4 gn xn cap_cmim w=8.313u l=8.313u
xcin5 gn xn cap_cmim w=8.313u l=8.313u
xcin6 gn xn cap_cmim w=8.313u l=8.313u
xcin7 gn xn cap_cmim w=8.313u l=8.313u
xcin8 gn xn cap_cmim w=8.313u l=8.313u
xcin9 gn xn cap_cmim w=8.313u l=8.313u
xcin10 gn xn cap_cmim w=8.313u l=8.313u
xcin11 gn xn cap_cmim w=8.313u l=8.313u
xcin12 gn xn cap_cmim w=8.313u l=8.313u
xcin13 gn xn cap_cmim w=8.313u l=8.313u
xcin14 gn xn cap_cmim w=8.313u l=8.313u
xcin15 gn xn cap_cmim w=8.313u l=8.313u
xcin16 gn xn cap_cmim w=8.313u l=8.313u
xcin17 gn xn cap_cmim w=8.313u l=8.313u

* FEEDBACK CAPACITORS CF
* 14 units of 105 fF against one unit of CD give p = 14/15 a period, f_c 110 kHz
xcfp1 gp outn cap_cmim w=8.313u l=8.313u
xcfp2 gp outn cap_cmim w=8.313u l=8.313u
xcfp3 gp outn cap_cmim w=8.313u l=8.313u
xcfp4 gp outn cap_cmim w=8.313u l=8.313u
xcfp5 gp outn cap_cmim w=8.313u l=8.313u
xcfp6 gp outn cap_cmim w=8.313u l=8.313u
xcfp7 gp outn cap_cmim w=8.313u l=8.313u
xcfp8 gp outn cap_cmim w=8.313u l=8.313u
xcfp9 gp outn cap_cmim w=8.313u l=8.313u
xcfp10 gp outn cap_cmim w=8.313u l=8.313u
xcfp11 gp outn cap_cmim w=8.313u l=8.313u
xcfp12 gp outn cap_cmim w=8.313u l=8.313u
xcfp13 gp outn cap_cmim w=8.313u l=8.313u
xcfp14 gp outn cap_cmim w=8.313u l=8.313u
xcfn1 gn outp cap_cmim w=8.313u l=8.313u
xcfn2 gn outp cap_cmim w=8.313u l=8.313u
xcfn3 gn outp cap_cmim w=8.313u l=8.313u
xcfn4 gn outp cap_cmim w=8.313u l=8.313u
xcfn5 gn outp cap_cmim w=8.313u l=8.313u
xcfn6 gn outp cap_cmim w=8.313u l=8.313u
xcfn7 gn outp cap_cmim w=8.313u l=8.313u
xcfn8 gn outp cap_cmim w=8.313u l=8.313u
xcfn9 gn outp cap_cmim w=8.313u l=8.313u
xcfn10 gn outp cap_cmim w=8.313u l=8.313u
xcfn11 gn outp cap_cmim w=8.313u l=8.313u
xcfn12 gn outp cap_cmim w=8.313u l=8.313u
xcfn13 gn outp cap_cmim w=8.313u l=8.313u
xcfn14 gn outp cap_cmim w=8.313u l=8.313u

* DAMPING CAPACITORS CD1 (ACROSS CF IN P1) AND CD2 (ACROSS CF IN P2)
* equal units in both phases so that even and odd samples see the same decay
xcd1p d1pg d1po cap_cmim w=8.313u l=8.313u
xcd1n d1ng d1no cap_cmim w=8.313u l=8.313u
xcd2p d2pg d2po cap_cmim w=8.313u l=8.313u
xcd2n d2ng d2no cap_cmim w=8.313u l=8.313u

* CD1 switches
* The virtual-ground side opens first, on the advanced phase, so the output side's release
* charge lands on a floating plate instead of being taken from CF. Opened last, it made the
* corner read 3 % high.
xs1pg gp p1d d1pg p1db vdd vss hpnet_tgin
xs1po outn p1 d1po p1b vdd vss hpnet_tgout
xs1ng gn p1d d1ng p1db vdd vss hpnet_tgin
xs1no outp p1 d1no p1b vdd vss hpnet_tgout
xr1pg vcmi p2 d1pg p2b vdd vss hpnet_tgin
xr1po vcmo p2 d1po p2b vdd vss hpnet_tgout
xr1ng vcmi p2 d1ng p2b vdd vss hpnet_tgin
xr1no vcmo p2 d1no p2b vdd vss hpnet_tgout

* CD2 switches
xs2pg gp p2d d2pg p2db vdd vss hpnet_tgin
xs2po outn p2 d2po p2b vdd vss hpnet_tgout
xs2ng gn p2d d2ng p2db vdd vss hpnet_tgin
xs2no outp p2 d2no p2b vdd vss hpnet_tgout
xr2pg vcmi p1 d2pg p1b vdd vss hpnet_tgin
xr2po vcmo p1 d2po p1b vdd vss hpnet_tgout
xr2ng vcmi p1 d2ng p1b vdd vss hpnet_tgin
xr2no vcmo p1 d2no p1b vdd vss hpnet_tgout

* OUTPUT CAPACITORS
* 1 pF a side lowers the OTA's sampled noise bandwidth
xcop outp vss cap_cmim w=25.767u l=25.767u
xcon outn vss cap_cmim w=25.767u l=25.767u

* WIRING
* wire estimate
cwgp gp vss 15f
cwgn gn vss 15f
cwxp xp vss 20f
cwxn xn vss 20f

.ends

* VIRTUAL-GROUND SWITCH
* near 0.25 V only the NMOS conducts; the PMOS of equal size cancels its clock feedthrough
.subckt hpnet_tgin a g b gb vdd vss
xn a g b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp a gb b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* OUTPUT-LEVEL SWITCH
* 0.45 to 0.65 V sits in the TG dead zone at ss, -40 C, 1.08 V; L 0.3 um has the lowest
* threshold of the lengths swept (reverse short-channel effect)
.subckt hpnet_tgout a g b gb vdd vss
xn a g b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp a gb b vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

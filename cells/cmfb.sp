.subckt cmfb outp outn cmc vcmo vbcm p1 p1b p2 p2b vdd vss

* SENSE CAPACITORS
* 200 fF a side, twice the refresh capacitor, so the loop settles in a few periods
xcsp outp cmc cap_cmim w=11.494u l=11.494u
xcsn outn cmc cap_cmim w=11.494u l=11.494u

* REFRESH SET ONE
* across the sense capacitors in p1, charged to vcmo - vbcm in p2
xr1p r1po r1pc cap_cmim w=8.112u l=8.112u
xr1n r1no r1nc cap_cmim w=8.112u l=8.112u
xs1po outp p1 r1po p1b vdd vss cmfb_tgout
xs1no outn p1 r1no p1b vdd vss cmfb_tgout
xs1pc cmc p1 r1pc p1b vdd vss cmfb_tgmid
xs1nc cmc p1 r1nc p1b vdd vss cmfb_tgmid
xs1pr vcmo p2 r1po p2b vdd vss cmfb_tgout
xs1nr vcmo p2 r1no p2b vdd vss cmfb_tgout
xs1pb vbcm p2 r1pc p2b vdd vss cmfb_tgmid
xs1nb vbcm p2 r1nc p2b vdd vss cmfb_tgmid

* REFRESH SET TWO
* the mirror image of set one, so both phases load the outputs alike
xr2p r2po r2pc cap_cmim w=8.112u l=8.112u
xr2n r2no r2nc cap_cmim w=8.112u l=8.112u
xs2po outp p2 r2po p2b vdd vss cmfb_tgout
xs2no outn p2 r2no p2b vdd vss cmfb_tgout
xs2pc cmc p2 r2pc p2b vdd vss cmfb_tgmid
xs2nc cmc p2 r2nc p2b vdd vss cmfb_tgmid
xs2pr vcmo p1 r2po p1b vdd vss cmfb_tgout
xs2nr vcmo p1 r2no p1b vdd vss cmfb_tgout
xs2pb vbcm p1 r2pc p1b vdd vss cmfb_tgmid
xs2nb vbcm p1 r2nc p1b vdd vss cmfb_tgmid

* WIRING
* wire estimate
cwcmc cmc vss 10f

.ends

* OUTPUT-LEVEL SWITCH
* The outputs and vcmo run from 0.5 to 0.92 V. At ss, -40 C, 1.08 V an L 0.13 um TG is nearly off
* near 0.5 V; L 0.3 um has the lowest threshold of the lengths swept (reverse short-channel effect),
* about 8 kohm there and under 3 kohm above 0.65 V
.subckt cmfb_tgout a g b gb vdd vss
xn a g b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp a gb b vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

* GATE-LEVEL SWITCH
* for cmc and vbcm at 0.26 to 0.43 V, where the NMOS of the same long channel conducts
.subckt cmfb_tgmid a g b gb vdd vss
xn a g b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp a gb b vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

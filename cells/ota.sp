.subckt ota gp gn outp outn cmc vbp vbpc vbnc vbn vdd vss

* The output stack is a PMOS source over an NMOS cascode and sink. A PMOS cascode would need about
* 0.2 V more than the 1.08 V supply leaves for 0.15 V a side with every device 50 mV into saturation.

* TAIL
* 600 uA at 1.5 uA/um; the low density leaves it saturated at ss, -40 C, 1.08 V with the inputs at vcmi
xtail tail vbp vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430.4u

* INPUT PAIR
* 300 uA each at 1 uA/um, in weak inversion for gm and a low Vsg
* minimum L: a longer channel adds more induced-gate and gate-current noise than it saves in flicker noise
* The pair sits in its own n-well tied to tail. On vdd, the supply drove both back gates and the
* gate-to-well capacitances, and the kit's per-device length draw split that unequally between the halves.
xinp fn gp tail tail sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u
xinn fp gn tail tail sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u

* NMOS SINKS
* 375 uA a side at 3 uA/um: 225 uA fixed from vbn, 150 uA set by the CMFB through cmc
* Vdsat stays near 0.18 V when hot, and the folding nodes sit at vcmi
xsinkp fp vbn vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=15p ad=15p ps=86u pd=86u
xsinkn fn vbn vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=15p ad=15p ps=86u pd=86u
xcmp fp cmc vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xcmn fn cmc vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* NMOS CASCODES
* 75 uA at 1.5 uA/um; a larger share of the input current would add sink and source noise
xncp outp vbnc fp vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xncn outn vbnc fn vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* PMOS SOURCES
* 75 uA at the tail's density, on a gate net of their own (vbpc) that the tail's drain does not kick
xpsp outp vbpc vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xpsn outn vbpc vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* WIRING
* wire estimate; on tail, the pair's n-well to the substrate (about 40 um x 16 um at
* 0.07 fF/um2 and 112 um of edge at 0.4 fF/um) and the tail wire
cwtail tail vss 110f
cwfp fp vss 30f
cwfn fn vss 30f
cwop outp vss 30f
cwon outn vss 30f

.ends

.subckt ota gp gn outp outn cmc vbp vbpc vbnc vbn vdd vss

* TAIL
* 600 uA at 5 uA/um, L 0.5 um for output resistance and matching to the bias replica
xtail tail vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u

* INPUT PAIR
* 300 uA each in moderate inversion, so Vsg stays low at ss, -40 C, 1.08 V
* L 0.2 um rather than minimum to keep flicker noise and offset down
xinp fn gp tail vdd sg13_lv_pmos w=160u l=0.2u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xinn fp gn tail vdd sg13_lv_pmos w=160u l=0.2u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u

* NMOS SINKS
* 400 uA a side at 10 uA/um: 250 uA fixed from vbn, 150 uA set by the CMFB through cmc
xsinkp fp vbn vss vss sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xsinkn fn vbn vss vss sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xcmp fp cmc vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xcmn fn cmc vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* NMOS CASCODES
* 100 uA at 6.7 uA/um; the short channel keeps the fold-node pole far above the loop's crossover
xncp outp vbnc fp vss sg13_lv_nmos w=15u l=0.2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xncn outn vbnc fn vss sg13_lv_nmos w=15u l=0.2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* PMOS CASCODES
xpcp outp vbpc pcp vdd sg13_lv_pmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpcn outn vbpc pcn vdd sg13_lv_pmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* PMOS SOURCES
* 100 uA at the tail's density, so one vbp serves both
xpsp pcp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpsn pcn vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* WIRING
* wire estimate
cwfp fp vss 20f
cwfn fn vss 20f
cwop outp vss 30f
cwon outn vss 30f

.ends

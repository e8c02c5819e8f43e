.subckt bias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd vss

* NMOS MASTER
* The kit's NMOS has a poor output resistance even at long L, so every accurate copy is cascoded.
* The resistor holds the cascode gate 0.15 V above the master gate, which leaves the master and its copies near 0.14 V.
xrmaster iref ngate vss rppd w=1u l=57u ; 15 kohm, 0.15 V at iref
xncmaster ngate iref nmaster vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 1 uA/um, its Vth clears the 0.15 V gate-drain step
xnmaster nmaster ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 1 uA/um, long for matching

* TAIL BIAS
xpdp vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 15 uA, the tail's 1.5 uA/um
xncdp vbp iref ndp vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xnsdp ndp ngate vss vss sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; three masters
xcbp vdd vbp cap_cmim w=52u l=52u ; 4 pF to vdd

* OUTPUT SOURCE BIAS
xpdpc vbpc vbpc vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 15 uA, the OTA sources' 1.5 uA/um
xncdpc vbpc iref ndpc vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xnsdpc ndpc ngate vss vss sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; three masters
xcbpc vdd vbpc cap_cmim w=52u l=52u ; 4 pF to vdd

* SINK REPLICA
* A slice of one OTA half: tail fingers feed an input copy at vcmi, so that they see the OTA tail's
* Vsd, and the current returns through one diode-connected sink finger. vbn is then the gate level
* at which a sink finger takes what the PMOS side gives it.
* The diode's drain sits at its Vgs (0.26 to 0.43 V over the corners) while the OTA sinks sit at
* vcmi, where they carry up to 13 % less. The sink finger is 7 % narrower to split that spread.
* A cascoded diode has no room here, since at ff_hot the sink's Vgs is as low as the folding level.
xptn ptn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 15 uA, two tail fingers
xpin vbn vcmi ptn vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; input copy at 1 uA/um
xnsn vbn vbn vss vss sg13_lv_nmos w=4.83u l=0.5u ng=1 as=1.642p ad=1.642p ps=10.34u pd=10.34u ; one sink finger, 4.83 um
xcbn vbn vss cap_cmim w=26u l=26u ; 1 pF

* CMFB REFERENCE
* vbcm is vbn through a low-pass, so that it is the level that the cmc-driven sink fingers need for
* the output common mode to land on vcmo, and the CMFB's refresh charge stays off vbn.
xrbcm vbn vbcm vss rppd w=1u l=387u ; 100 kohm, no DC current
xcbcm vbcm vss cap_cmim w=36u l=36u ; 2 pF against the CMFB refresh

* CASCODE BIAS
* A copy of the OTA cascode at its density, diode-connected on vcmi, puts the folding nodes at vcmi.
* Its current joins the reference divider.
xpnc vbnc vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 7.5 uA
xnnc vbnc vbnc vcmi vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1.5 uA/um
xcnc vbnc vss cap_cmim w=26u l=26u ; 1 pF

* INPUT REFERENCES
* 15 uA from tail fingers, 7.5 uA from the cascode bias and 21 to 26 uA from the vcmo divider.
* vcms sits 1.5 % under 0.2 V at tt, which centres it between ss_hot and ff_hot.
xpdv vcmi vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 15 uA
xri vcmi vcms vss rppd w=1u l=4.84u ; 1.31 kohm
xrs vcms vss vss rppd w=1u l=15.88u ; 4.16 kohm

* OUTPUT COMMON MODE
* The OTA's saturated output range runs from the folding level (vcmi) plus the cascode's edge up to
* vdd less the PMOS source's edge. vcmo sits at its middle, 0.482 of the way from vcmi to vdd,
* which takes off the 15 mV by which the PMOS edge exceeds the NMOS one, and follows the supply.
* The damping reset draws charge from vcmo into vcmi while the virtual grounds sit off vcmi after
* start-up, so the divider is kept at 10 kohm: at 50 kohm vcmo crept by 9 mV over 5 us.
xrot vdd vcmo vss rppd w=1u l=80u ; 20.7 kohm
xrob vcmo vcmi vss rppd w=1u l=74.4u ; 19.3 kohm

* REFERENCE DECOUPLING
xcs1 vcms vss cap_cmim w=63u l=63u ; 6 pF each, 24 pF in all
xcs2 vcms vss cap_cmim w=63u l=63u
xcs3 vcms vss cap_cmim w=63u l=63u
xcs4 vcms vss cap_cmim w=63u l=63u
xci vcmi vss cap_cmim w=52u l=52u ; 4 pF
xco vcmo vss cap_cmim w=52u l=52u ; 4 pF

.ends

.subckt bias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd vss

* NMOS MASTER
* The kit's NMOS has a poor output resistance even at long L, so every accurate copy is cascoded.
* The resistor holds the cascode gate 0.15 V above the master gate, which leaves the master and its copies near 0.14 V.
xrmaster iref ngate vss rppd w=1u l=57u ; 15 kohm, 0.15 V at iref
xncmaster ngate iref nmaster vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; 1 uA/um, its Vth clears the 0.15 V gate-drain step
xnmaster nmaster ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; 1 uA/um, long for matching

* PMOS REPLICA
xpref pref vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; OTA source at 5 uA/um, 4 um finger keeps the width effect near 1 %
xpcref vbp vbpc pref vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; OTA cascode at 5 uA/um
xncref vbp iref nref vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u ; two master cascodes
xnsref nref ngate vss vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u ; two masters, 20 uA
xcbp vdd vbp cap_cmim w=52u l=52u ; 4 pF to vdd

* PMOS CASCODE BIAS
* The dense diode's Vsg exceeds the OTA cascode's by about the source's Vdsat, and tracks it over
* the corners. The resistor adds a fixed 90 mV, so the OTA sources sit 60 mV or more above Vdsat.
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=0.25u l=0.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; 20 uA/um at 5 uA
xrpc pdiode vbpc vss rppd w=1u l=70u ; 18 kohm
* vbpc falls to about 0.12 V at ss, which leaves no room for a cascode
xnspc vbpc ngate vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half a master, 5 uA
xcbpc vdd vbpc cap_cmim w=36u l=36u ; 2 pF to vdd

* NMOS SINK REPLICA
xpsn psn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS replica copy, 20 uA
xpcn vbn vbpc psn vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS replica cascode copy
xncn vbn vbnc nsn vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 6.7 uA/um, a 3 um finger at the Vgs of a 5 um OTA cascode
xnsn nsn vbn vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 8.3 uA/um, a 2.4 um finger matches a 5 um finger at 10 uA/um

* CMFB REFERENCE REPLICA
xpsc psc vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS replica copy, 20 uA
xpcc vbcm vbpc psc vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS replica cascode copy
xncc vbcm vbnc nsc vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as the sink replica
xnsc nsc vbcm vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as the sink replica
xcbcm vbcm vss cap_cmim w=36u l=36u ; 2 pF against the CMFB refresh

* NMOS CASCODE BIAS
* The diode sits on vcms and its current joins the divider. Its dense Vgs exceeds the OTA cascode's
* by a level that grows with the sink's Vdsat when hot.
xpnc vbnc vbp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 8 uA, no cascode since vbnc is 0.85 V at ss
xnnc vbnc vbnc vcms vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 20 uA/um
xcnc vbnc vss cap_cmim w=26u l=26u ; 1 pF

* REFERENCE DIVIDER
xpsr psr vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS replica copy, 20 uA
xpcr vcmo vbpc psr vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS replica cascode copy
* Levels sit 1 to 2 % under target at tt, which centres them between ss_hot and ff_hot.
xro vcmo vcmi vss rppd w=1u l=55.5u ; 14.4 kohm at 20 uA
xri vcmi vcms vss rppd w=1u l=9.05u ; 2.4 kohm at 20 uA
xrs vcms vss vss rppd w=1u l=26.7u ; 7.0 kohm at 28 uA

* REFERENCE DECOUPLING
xcs1 vcms vss cap_cmim w=63u l=63u ; 6 pF each, 24 pF in all
xcs2 vcms vss cap_cmim w=63u l=63u
xcs3 vcms vss cap_cmim w=63u l=63u
xcs4 vcms vss cap_cmim w=63u l=63u
xci vcmi vss cap_cmim w=52u l=52u ; 4 pF
xco vcmo vss cap_cmim w=52u l=52u ; 4 pF

.ends

* ota: OTA, bias, phase-state capacitors and CMFB held at DC, output at idle and 0.15 V a side
.param dv=0 di=0

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* BIAS
iiref vdd iref 10u
rrefsrc vdd iref 10meg
xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd 0 bias

* PHASE STATE
* hpnet and cmfb in p1: CD1 across CF, CD2 and the second refresh set on their references.
* X sees the released hold capacitor of the driving path (4 pF to vcms).
* The loop is broken at the OTA's gates (y on the network side, x on the amplifier side).
.subckt heldota gpx gnx outp outn vbp vbpc vbnc vbn vbcm vcms vcmi vcmo hi lo vdd params: swing=0
xota gpx gnx outp outn cmc vbp vbpc vbnc vbn vdd 0 ota
xhpnet xp xn gpy gny outp outn vcmi vcmo hi lo hi lo lo hi lo hi vdd 0 hpnet
xcmfb outp outn cmc vcmo vbcm hi lo lo hi vdd 0 cmfb
xchp xp vcms cap_cmim w=51.56u l=51.56u
xchn xn vcms cap_cmim w=51.56u l=51.56u
xloadp outp 0 cap_cmim w=25.767u l=25.767u
xloadn outn 0 cap_cmim w=25.767u l=25.767u

* DC PATHS
* 1 MH chokes, open above 1 kHz. Each virtual ground follows the damping reset's relation
* (g = other output + vcmi - vcmo), offset by the swing, which holds outp - outn at twice the swing.
egp gdcp 0 value={v(outn) + v(vcmi) - v(vcmo) + swing}
egn gdcn 0 value={v(outp) + v(vcmi) - v(vcmo) - swing}
ldcgp gdcp gpy 1meg
ldcgn gdcn gny 1meg
ldcxp xp vcms 1meg
ldcxn xn vcms 1meg
* the CMFB's own relation, cmc = out_cm + vbcm - vcmo
ecm cmdc 0 value={(v(outp)+v(outn))/2 + v(vbcm) - v(vcmo)}
ldccm cmdc cmc 1meg

* INJECTION
* series sources x minus y; current sources into x
vdp gpx gpy dc 0 ac {dv/2}
vdn gnx gny dc 0 ac {-dv/2}
idp 0 gpx dc 0 ac {di/2}
idn 0 gnx dc 0 ac {-di/2}
.ends

xidle gpi gni opi oni vbp vbpc vbnc vbn vbcm vcms vcmi vcmo hi lo vdd heldota swing=0
xplus gpp gnp opp onp vbp vbpc vbnc vbn vbcm vcms vcmi vcmo hi lo vdd heldota swing=0.15
xminus gpm gnm opm onm vbp vbpc vbnc vbn vbcm vcms vcmi vcmo hi lo vdd heldota swing=-0.15

* STARTING GUESS
* Each state also solves with the OTA saturated and its gates apart, so the gates are guessed too.
.nodeset v(opi)=0.65 v(oni)=0.65 v(opp)=0.8 v(onp)=0.5 v(opm)=0.5 v(onm)=0.8
.nodeset v(gpi)=0.25 v(gni)=0.25 v(gpp)=0.25 v(gnp)=0.25 v(gpm)=0.25 v(gnm)=0.25

.control
set num_threads=1

* OPERATING POINT
op
wrdata ota_levels.dat v(vdd) v(vcmi) v(vcmo) v(vbcm) v(opi) v(oni) v(opp) v(onp) v(opm) v(onm)

* Vds and Vdsat of every OTA device, one file a state
wrdata ota_idle.dat @n.xidle.xota.xtail.nsg13_lv_pmos[vds] @n.xidle.xota.xtail.nsg13_lv_pmos[vdss] @n.xidle.xota.xinp.nsg13_lv_pmos[vds] @n.xidle.xota.xinp.nsg13_lv_pmos[vdss]
+ @n.xidle.xota.xinn.nsg13_lv_pmos[vds] @n.xidle.xota.xinn.nsg13_lv_pmos[vdss] @n.xidle.xota.xpsp.nsg13_lv_pmos[vds] @n.xidle.xota.xpsp.nsg13_lv_pmos[vdss]
+ @n.xidle.xota.xpsn.nsg13_lv_pmos[vds] @n.xidle.xota.xpsn.nsg13_lv_pmos[vdss] @n.xidle.xota.xsinkp.nsg13_lv_nmos[vds] @n.xidle.xota.xsinkp.nsg13_lv_nmos[vdss]
+ @n.xidle.xota.xsinkn.nsg13_lv_nmos[vds] @n.xidle.xota.xsinkn.nsg13_lv_nmos[vdss] @n.xidle.xota.xcmp.nsg13_lv_nmos[vds] @n.xidle.xota.xcmp.nsg13_lv_nmos[vdss]
+ @n.xidle.xota.xcmn.nsg13_lv_nmos[vds] @n.xidle.xota.xcmn.nsg13_lv_nmos[vdss] @n.xidle.xota.xncp.nsg13_lv_nmos[vds] @n.xidle.xota.xncp.nsg13_lv_nmos[vdss]
+ @n.xidle.xota.xncn.nsg13_lv_nmos[vds] @n.xidle.xota.xncn.nsg13_lv_nmos[vdss]
wrdata ota_plus.dat @n.xplus.xota.xtail.nsg13_lv_pmos[vds] @n.xplus.xota.xtail.nsg13_lv_pmos[vdss] @n.xplus.xota.xinp.nsg13_lv_pmos[vds] @n.xplus.xota.xinp.nsg13_lv_pmos[vdss]
+ @n.xplus.xota.xinn.nsg13_lv_pmos[vds] @n.xplus.xota.xinn.nsg13_lv_pmos[vdss] @n.xplus.xota.xpsp.nsg13_lv_pmos[vds] @n.xplus.xota.xpsp.nsg13_lv_pmos[vdss]
+ @n.xplus.xota.xpsn.nsg13_lv_pmos[vds] @n.xplus.xota.xpsn.nsg13_lv_pmos[vdss] @n.xplus.xota.xsinkp.nsg13_lv_nmos[vds] @n.xplus.xota.xsinkp.nsg13_lv_nmos[vdss]
+ @n.xplus.xota.xsinkn.nsg13_lv_nmos[vds] @n.xplus.xota.xsinkn.nsg13_lv_nmos[vdss] @n.xplus.xota.xcmp.nsg13_lv_nmos[vds] @n.xplus.xota.xcmp.nsg13_lv_nmos[vdss]
+ @n.xplus.xota.xcmn.nsg13_lv_nmos[vds] @n.xplus.xota.xcmn.nsg13_lv_nmos[vdss] @n.xplus.xota.xncp.nsg13_lv_nmos[vds] @n.xplus.xota.xncp.nsg13_lv_nmos[vdss]
+ @n.xplus.xota.xncn.nsg13_lv_nmos[vds] @n.xplus.xota.xncn.nsg13_lv_nmos[vdss]
wrdata ota_minus.dat @n.xminus.xota.xtail.nsg13_lv_pmos[vds] @n.xminus.xota.xtail.nsg13_lv_pmos[vdss] @n.xminus.xota.xinp.nsg13_lv_pmos[vds] @n.xminus.xota.xinp.nsg13_lv_pmos[vdss]
+ @n.xminus.xota.xinn.nsg13_lv_pmos[vds] @n.xminus.xota.xinn.nsg13_lv_pmos[vdss] @n.xminus.xota.xpsp.nsg13_lv_pmos[vds] @n.xminus.xota.xpsp.nsg13_lv_pmos[vdss]
+ @n.xminus.xota.xpsn.nsg13_lv_pmos[vds] @n.xminus.xota.xpsn.nsg13_lv_pmos[vdss] @n.xminus.xota.xsinkp.nsg13_lv_nmos[vds] @n.xminus.xota.xsinkp.nsg13_lv_nmos[vdss]
+ @n.xminus.xota.xsinkn.nsg13_lv_nmos[vds] @n.xminus.xota.xsinkn.nsg13_lv_nmos[vdss] @n.xminus.xota.xcmp.nsg13_lv_nmos[vds] @n.xminus.xota.xcmp.nsg13_lv_nmos[vdss]
+ @n.xminus.xota.xcmn.nsg13_lv_nmos[vds] @n.xminus.xota.xcmn.nsg13_lv_nmos[vdss] @n.xminus.xota.xncp.nsg13_lv_nmos[vds] @n.xminus.xota.xncp.nsg13_lv_nmos[vdss]
+ @n.xminus.xota.xncn.nsg13_lv_nmos[vds] @n.xminus.xota.xncn.nsg13_lv_nmos[vdss]

* LOOP GAIN
* at 10 kHz, far under the OTA's first pole and far over the chokes; voltage, then current injection
alterparam dv=1
reset
ac lin 3 10k 30k
wrdata ota_dv.dat v(gpi,gni) v(xidle.gpy,xidle.gny) v(gpp,gnp) v(xplus.gpy,xplus.gny) v(gpm,gnm) v(xminus.gpy,xminus.gny)
alterparam dv=0
alterparam di=1
reset
ac lin 3 10k 30k
let iyidle = i(v.xidle.vdp) - i(v.xidle.vdn)
let iyplus = i(v.xplus.vdp) - i(v.xplus.vdn)
let iyminus = i(v.xminus.vdp) - i(v.xminus.vdn)
wrdata ota_di.dat iyidle iyplus iyminus
.endc
.end

* HELD CORE
* dsh, hpnet, ota, cmfb and bias with the phases held by DC levels. The loops are broken at
* the OTA's gates and at its cmc gate (y on the network side, x on the amplifier side).
* Bench-only DC paths set the nodes that have none. They are 1 MH chokes, open above 1 kHz, because
* a resistor large enough for that lets gate and junction leakage move the node by tens of mV.
.subckt heldcore p1 p1b p1d p1db p2 p2b p2d p2db outp outn gpy gpx gny gnx cmy cmx vdd
iref vdd iref 10u
rref vdd iref 10meg
vinp inp 0 0.2
vinn inn 0 0.2
xdsh inp inn xp xn vcms p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dsh
xhpnet xp xn gpy gny outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 hpnet
xota gpx gnx outp outn cmx vbp vbpc vbnc vbn vdd 0 ota
xcmfb outp outn cmy vcmo vbcm p1 p1b p2 p2b vdd 0 cmfb
xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd 0 bias
* the damping capacitors' DC relation, g = out of the other side + vcmi - vcmo, plus the level
* by which the CD switches' channel charge moves the virtual grounds (goffset, 6 to 13 mV over
* the corners). DC cannot give that charge, so goffset is read from the settled transient.
egp gdcp 0 value={v(outn) + v(vcmi) - v(vcmo) + goffset}
egn gdcn 0 value={v(outp) + v(vcmi) - v(vcmo) + goffset}
ldcgp gdcp gpy 1meg
ldcgn gdcn gny 1meg
* X follows the sampled input level less the sampling switches' charge injection, a level it
* has no DC relation for; it is held at the level of the settled transient (xlevel). Held at
* exactly the input level, the operating point does not converge (an off switch with no
* voltage across it).
vxdc xdc 0 {xlevel}
ldcxp xp xdc 1meg
ldcxn xn xdc 1meg
* the CMFB's own DC relation, cmc = out_cm + vbcm - vcmo, through the same kind of choke
ecm cmdc 0 value={(v(outp)+v(outn))/2 + v(vbcm) - v(vcmo)}
ldccm cmdc cmy 1meg
.ends

* refresh: residual of the damping reset and the CMFB refresh after one phase
.include $ROOT/cells/rxfe.sp

vdd vdd 0 {vdd}

* REFERENCES
iref vdd iref 10u
rref vdd iref 10meg
xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd 0 bias
* The outputs follow vcmo, so an operating point with vcmo above vdd, where the output
* switches' PMOS conduct and feed it, also solves the deck; the nodeset keeps ngspice off it.
.nodeset v(vcmo)=0.7 v(vcmi)=0.26

* PHASES
* p1 charges CD1 and the first refresh set for 100 ns, then p2 resets them for 95 ns, one
* phase less the widest non-overlap gap; 0.25 ns edges as clkgen drives them
vp1 p1 0 pulse({vdd} 0 100n 0.25n 0.25n 1u 2u)
vp1b p1b 0 pulse(0 {vdd} 100n 0.25n 0.25n 1u 2u)
vp1d p1d 0 pulse({vdd} 0 99n 0.25n 0.25n 1u 2u)
vp1db p1db 0 pulse(0 {vdd} 99n 0.25n 0.25n 1u 2u)
vp2 p2 0 pulse(0 {vdd} 102n 0.25n 0.25n 95n 2u)
vp2b p2b 0 pulse({vdd} 0 102n 0.25n 0.25n 95n 2u)
vp2d p2d 0 pulse(0 {vdd} 103n 0.25n 0.25n 93n 2u)
vp2db p2db 0 pulse({vdd} 0 103n 0.25n 0.25n 93n 2u)

* LOOP LEVELS
* outputs 0.15 V either side of vcmo, virtual grounds at vcmi, cmc at vbcm
bop outp 0 v = v(vcmo) + 0.15
bon outn 0 v = v(vcmo) - 0.15
bgp gp 0 v = v(vcmi)
bgn gn 0 v = v(vcmi)
bcmc cmc 0 v = v(vbcm)
vx x 0 0.2

xhpnet x x gp gn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 hpnet
xcmfb outp outn cmc vcmo vbcm p1 p1b p2 p2b vdd 0 cmfb

.control
set num_threads=1
save xhpnet.d1pg xhpnet.d1po xhpnet.d1ng xhpnet.d1no xcmfb.r1po xcmfb.r1pc xcmfb.r1no xcmfb.r1nc vcmi vcmo vbcm
tran 10p 200n
let last = length(time) - 1
if time[last] < 199.9n
  echo "error: transient stopped early"
  quit 1
end

* voltage across each capacitor when p1 opens and 0.1 ns before the reset switches open
let cdpg = v(xhpnet.d1po) - v(xhpnet.d1pg) - v(vcmo) + v(vcmi)
let cdng = v(xhpnet.d1no) - v(xhpnet.d1ng) - v(vcmo) + v(vcmi)
let rfpg = v(xcmfb.r1po) - v(xcmfb.r1pc) - v(vcmo) + v(vbcm)
let rfng = v(xcmfb.r1no) - v(xcmfb.r1nc) - v(vcmo) + v(vbcm)
meas tran cdp_start find cdpg at=99.5n
meas tran cdn_start find cdng at=99.5n
meas tran rfp_start find rfpg at=99.5n
meas tran rfn_start find rfng at=99.5n
meas tran cdp_end find cdpg at=196.9n
meas tran cdn_end find cdng at=196.9n
meas tran rfp_end find rfpg at=196.9n
meas tran rfn_end find rfng at=196.9n

* both plates must have been charged away from the reset levels, or the residual means nothing
let step_v = min(min(abs(cdp_start), abs(cdn_start)), min(abs(rfp_start), abs(rfn_start)))
echo "step_v = $&step_v"
if step_v < 0.1
  echo "error: the capacitors were not charged before the reset"
  quit 1
end
let residual_cd_pct = 100 * max(abs(cdp_end / cdp_start), abs(cdn_end / cdn_start))
let residual_cmfb_pct = 100 * max(abs(rfp_end / rfp_start), abs(rfn_end / rfn_start))
echo "residual_cd_pct = $&residual_cd_pct"
echo "residual_cmfb_pct = $&residual_cmfb_pct"
.endc
.end

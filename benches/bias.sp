* bias distribution loaded by the OTA at the chain's levels

vdd vdd 0 {vdd}
vbias vdd vddbias 0
vamp vdd vddamp 0

* REFERENCE CURRENT
iiref vdd iref 10u
rrefsrc vdd iref 10meg

xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vddbias 0 bias

* OTA AT THE CHAIN'S LEVELS
* The inputs sit on vcmi and cmc on vbcm, where the damping reset and the CMFB put them. The
* outputs are held on vcmo; the current that holds them is what the CMFB would have to correct.
xota vcmi vcmi outp outn vbcm vbp vbpc vbnc vbn vddamp 0 ota
eoutp outp 0 vcmo 0 1
eoutn outn 0 vcmo 0 1

* REFERENCE LOADS
* hold and damping capacitors on vcms, vcmi and vcmo, and the CMFB refresh on vcmo
chold vcms 0 16p
cdampi vcmi 0 420f
cdampo vcmo 0 420f
ccmfb vcmo 0 400f

.control
set num_threads=1
save vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vdd i(vbias) i(vamp) i(eoutp)
+ xota.tail xota.fp xota.fn
+ @n.xota.xtail.nsg13_lv_pmos[vds] @n.xota.xtail.nsg13_lv_pmos[vdss] @n.xota.xtail.nsg13_lv_pmos[ids]
+ @n.xota.xinp.nsg13_lv_pmos[vds] @n.xota.xinp.nsg13_lv_pmos[vdss]
+ @n.xota.xsinkp.nsg13_lv_nmos[vds] @n.xota.xsinkp.nsg13_lv_nmos[vdss]
+ @n.xota.xcmp.nsg13_lv_nmos[vds] @n.xota.xcmp.nsg13_lv_nmos[vdss]
+ @n.xota.xncp.nsg13_lv_nmos[vds] @n.xota.xncp.nsg13_lv_nmos[vdss]
+ @n.xota.xpsp.nsg13_lv_pmos[vds] @n.xota.xpsp.nsg13_lv_pmos[vdss] @n.xota.xpsp.nsg13_lv_pmos[ids]

* OPERATING POINT
* reached by a transient from a cold start, which also shows that the bias starts
tran 10n 10u
let last = length(time) - 1

* A transient that stops early leaves its last point short of 10 us.
if time[last] < 9.99u
  echo "error: transient stopped early"
  quit 1
end

* LEVELS
let vbp_v = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vbnc_v = v(vbnc)[last]
let vbn_v = v(vbn)[last]
let vbcm_v = v(vbcm)[last]
let vcms_v = v(vcms)[last]
let vcmi_v = v(vcmi)[last]
let vcmo_v = v(vcmo)[last]
let fold_v = v(xota.fp)[last]
let bias_ua = 1e6 * i(vbias)[last]
let ota_ua = 1e6 * i(vamp)[last]
let itail_ua = 1e6 * abs(@n.xota.xtail.nsg13_lv_pmos[ids][last])
let isource_ua = 1e6 * abs(@n.xota.xpsp.nsg13_lv_pmos[ids][last])
let imbalance_ua = 1e6 * i(eoutp)[last]
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "vbcm_v = $&vbcm_v"
echo "vcms_v = $&vcms_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "fold_v = $&fold_v"
echo "bias_ua = $&bias_ua"
echo "ota_ua = $&ota_ua"
echo "itail_ua = $&itail_ua"
echo "isource_ua = $&isource_ua"
echo "imbalance_ua = $&imbalance_ua"

* OTA MARGINS
* Vds - Vdsat of each device of one half, in mV (both halves are alike at idle)
let tail_margin_mv = 1e3 * (abs(@n.xota.xtail.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xtail.nsg13_lv_pmos[vdss][last]))
let input_margin_mv = 1e3 * (abs(@n.xota.xinp.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xinp.nsg13_lv_pmos[vdss][last]))
let sink_margin_mv = 1e3 * (abs(@n.xota.xsinkp.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xsinkp.nsg13_lv_nmos[vdss][last]))
let cmsink_margin_mv = 1e3 * (abs(@n.xota.xcmp.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xcmp.nsg13_lv_nmos[vdss][last]))
let cascode_margin_mv = 1e3 * (abs(@n.xota.xncp.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xncp.nsg13_lv_nmos[vdss][last]))
let source_margin_mv = 1e3 * (abs(@n.xota.xpsp.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xpsp.nsg13_lv_pmos[vdss][last]))
let ota_margin_mv = min(min(min(tail_margin_mv, input_margin_mv), min(sink_margin_mv, cmsink_margin_mv)), min(cascode_margin_mv, source_margin_mv))
echo "tail_margin_mv = $&tail_margin_mv"
echo "input_margin_mv = $&input_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "cmsink_margin_mv = $&cmsink_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "ota_margin_mv = $&ota_margin_mv"
.endc
.end

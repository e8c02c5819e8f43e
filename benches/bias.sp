* bias distribution with OTA replica loads

vdd vdd 0 {vdd}
vbias vdd vddbias 0

* REFERENCE CURRENT
iiref vdd iref 10u
rrefsrc vdd iref 10meg

xbias iref vbp vbpc vbnc vbn vbcm vcms vcmi vcmo vddbias 0 bias

* PMOS TAIL
vtail tail 0 0.85
xtail tail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=27.2p ad=27.2p ps=170.88u pd=170.88u

* PMOS SOURCE AND CASCODE
vpout pout 0 0.55
xpsource ps vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
xpcascode pout vbpc ps vdd sg13_lv_pmos w=30u l=0.2u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u

* NMOS CASCODE AND SINK
* The input pair's half of the tail current folds into the sink node, so the cascode carries 150 uA.
vnout nout 0 0.55
xncascode nout vbnc fold 0 sg13_lv_nmos w=20u l=0.2u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
ifold vdd fold 200u
vsink fold sinkd 0
xnsink sinkd vbn 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
xncmfb sinkd vbcm 0 0 sg13_lv_nmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u

* REFERENCE LOADS
chold vcms 0 16p
cdampi vcmi 0 420f
cdampo vcmo 0 420f
ccmfb vcmo 0 400f

.control
set num_threads=1
save vbp vbpc vbnc vbn vbcm vcms vcmi vcmo tail ps fold vdd i(vbias) i(vtail) i(vpout) i(vsink)
+ @n.xpsource.nsg13_lv_pmos[vdss] @n.xnsink.nsg13_lv_nmos[vdss] @n.xtail.nsg13_lv_pmos[vdss]

* OPERATING POINT
tran 10n 10u
let last = length(time) - 1

* A transient that stops early leaves its last point short of 10 us.
if time[last] < 9.99u
  echo "error: transient stopped early"
  quit 1
end

* FIGURES
let vbp_v = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vbnc_v = v(vbnc)[last]
let vbn_v = v(vbn)[last]
let vbcm_v = v(vbcm)[last]
let vcms_v = v(vcms)[last]
let vcmi_v = v(vcmi)[last]
let vcmo_v = v(vcmo)[last]
let itail_ua = 1e6 * i(vtail)[last]
let ipsource_ua = 1e6 * i(vpout)[last]
let insink_ua = 1e6 * i(vsink)[last]
let tail_vsd_v = v(vdd)[last] - v(tail)[last]
let psource_vsd_v = v(vdd)[last] - v(ps)[last]
let nsink_vds_v = v(fold)[last]
let tail_vdsat_v = @n.xtail.nsg13_lv_pmos[vdss][last]
let psource_vdsat_v = @n.xpsource.nsg13_lv_pmos[vdss][last]
let nsink_vdsat_v = @n.xnsink.nsg13_lv_nmos[vdss][last]
let tail_margin_v = tail_vsd_v - tail_vdsat_v
let psource_margin_v = psource_vsd_v - psource_vdsat_v
let nsink_margin_v = nsink_vds_v - nsink_vdsat_v
let bias_ua = 1e6 * i(vbias)[last]
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "vbcm_v = $&vbcm_v"
echo "vcms_v = $&vcms_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "itail_ua = $&itail_ua"
echo "ipsource_ua = $&ipsource_ua"
echo "insink_ua = $&insink_ua"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "psource_vsd_v = $&psource_vsd_v"
echo "psource_vdsat_v = $&psource_vdsat_v"
echo "nsink_vds_v = $&nsink_vds_v"
echo "nsink_vdsat_v = $&nsink_vdsat_v"
echo "tail_margin_v = $&tail_margin_v"
echo "psource_margin_v = $&psource_margin_v"
echo "nsink_margin_v = $&nsink_margin_v"
echo "bias_ua = $&bias_ua"
.endc
.end

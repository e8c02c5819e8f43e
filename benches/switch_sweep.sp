* switch on-resistance against level, NMOS and PMOS of 1 um width at five lengths

vdd vdd 0 {vdd}
vlev lev 0 0.2

* L 0.13 um
vn013 lev dn013 1m
xn013 dn013 vdd lev 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vp013 lev dp013 1m
xp013 dp013 0 lev vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* L 0.2 um
vn02 lev dn02 1m
xn02 dn02 vdd lev 0 sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vp02 lev dp02 1m
xp02 dp02 0 lev vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* L 0.3 um
vn03 lev dn03 1m
xn03 dn03 vdd lev 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vp03 lev dp03 1m
xp03 dp03 0 lev vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* L 0.5 um
vn05 lev dn05 1m
xn05 dn05 vdd lev 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vp05 lev dp05 1m
xp05 dp05 0 lev vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* L 1.0 um
vn10 lev dn10 1m
xn10 dn10 vdd lev 0 sg13_lv_nmos w=1u l=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vp10 lev dp10 1m
xp10 dp10 0 lev vdd sg13_lv_pmos w=1u l=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
dc vlev 0 1.0 5m
let rn013 = 1m/abs(i(vn013))
let rp013 = 1m/abs(i(vp013))
let rn02 = 1m/abs(i(vn02))
let rp02 = 1m/abs(i(vp02))
let rn03 = 1m/abs(i(vn03))
let rp03 = 1m/abs(i(vp03))
let rn05 = 1m/abs(i(vn05))
let rp05 = 1m/abs(i(vp05))
let rn10 = 1m/abs(i(vn10))
let rp10 = 1m/abs(i(vp10))
wrdata switch_sweep.dat rn013 rp013 rn02 rp02 rn03 rp03 rn05 rp05 rn10 rp10
meas dc rn013_at01 find rn013 at=0.1
meas dc rp013_at01 find rp013 at=0.1
meas dc rn013_at02 find rn013 at=0.2
meas dc rp013_at02 find rp013 at=0.2
meas dc rn013_at03 find rn013 at=0.3
meas dc rp013_at03 find rp013 at=0.3
meas dc rn013_at045 find rn013 at=0.45
meas dc rp013_at045 find rp013 at=0.45
meas dc rn013_at055 find rn013 at=0.55
meas dc rp013_at055 find rp013 at=0.55
meas dc rn013_at065 find rn013 at=0.65
meas dc rp013_at065 find rp013 at=0.65
meas dc rn02_at01 find rn02 at=0.1
meas dc rp02_at01 find rp02 at=0.1
meas dc rn02_at02 find rn02 at=0.2
meas dc rp02_at02 find rp02 at=0.2
meas dc rn02_at03 find rn02 at=0.3
meas dc rp02_at03 find rp02 at=0.3
meas dc rn02_at045 find rn02 at=0.45
meas dc rp02_at045 find rp02 at=0.45
meas dc rn02_at055 find rn02 at=0.55
meas dc rp02_at055 find rp02 at=0.55
meas dc rn02_at065 find rn02 at=0.65
meas dc rp02_at065 find rp02 at=0.65
meas dc rn03_at01 find rn03 at=0.1
meas dc rp03_at01 find rp03 at=0.1
meas dc rn03_at02 find rn03 at=0.2
meas dc rp03_at02 find rp03 at=0.2
meas dc rn03_at03 find rn03 at=0.3
meas dc rp03_at03 find rp03 at=0.3
meas dc rn03_at045 find rn03 at=0.45
meas dc rp03_at045 find rp03 at=0.45
meas dc rn03_at055 find rn03 at=0.55
meas dc rp03_at055 find rp03 at=0.55
meas dc rn03_at065 find rn03 at=0.65
meas dc rp03_at065 find rp03 at=0.65
meas dc rn05_at01 find rn05 at=0.1
meas dc rp05_at01 find rp05 at=0.1
meas dc rn05_at02 find rn05 at=0.2
meas dc rp05_at02 find rp05 at=0.2
meas dc rn05_at03 find rn05 at=0.3
meas dc rp05_at03 find rp05 at=0.3
meas dc rn05_at045 find rn05 at=0.45
meas dc rp05_at045 find rp05 at=0.45
meas dc rn05_at055 find rn05 at=0.55
meas dc rp05_at055 find rp05 at=0.55
meas dc rn05_at065 find rn05 at=0.65
meas dc rp05_at065 find rp05 at=0.65
meas dc rn10_at01 find rn10 at=0.1
meas dc rp10_at01 find rp10 at=0.1
meas dc rn10_at02 find rn10 at=0.2
meas dc rp10_at02 find rp10 at=0.2
meas dc rn10_at03 find rn10 at=0.3
meas dc rp10_at03 find rp10 at=0.3
meas dc rn10_at045 find rn10 at=0.45
meas dc rp10_at045 find rp10 at=0.45
meas dc rn10_at055 find rn10 at=0.55
meas dc rp10_at055 find rp10 at=0.55
meas dc rn10_at065 find rn10 at=0.65
meas dc rp10_at065 find rp10 at=0.65
.endc
.end

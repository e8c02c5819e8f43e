.include $ROOT/benches/held.inc

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* held phase p1 with the next-stage load; the loop is closed through 0 V sources
xheld hi lo hi lo lo hi lo hi op on gpy gpx gny gnx cmy cmx vdd heldcore
vgp gpx gpy 0
vgn gnx gny 0
vcm cmx cmy 0
xloadp op 0 cap_cmim w=25.767u l=25.767u
xloadn on 0 cap_cmim w=25.767u l=25.767u
vtest test 0 dc 0 ac 1

* FROZEN NOISE PROBES
* differential voltage across CI, and across CD1, which sits across CF in p1
eci ci 0 value={v(xheld.xp) - v(xheld.xn) - v(gpy) + v(gny)}
ecd cd 0 value={v(gpy) - v(gny) + v(op) - v(on)}

.control
set num_threads=1
op
wrdata held_op.dat v(gpy) v(gny) v(xheld.xp) v(xheld.xn) v(cmy) v(op) v(on)

* output at the sampling instant
noise v(op,on) vtest dec 20 1k 10g 1
print all > noise_output_parts.txt
setplot noise1
wrdata noise_psd.dat onoise_spectrum

* across CI and CD when their switches open
noise v(ci) vtest dec 20 1k 10g 1
print all > noise_ci_parts.txt
noise v(cd) vtest dec 20 1k 10g 1
print all > noise_cd_parts.txt
.endc
.end

vdd vdd 0 {vdd}

* PATHS AT REST
* one dsh held with path A tracking and one with path B tracking, inputs and vcms at 0.2 V, each
* dsh through its own 50 ohm so that one probe's current does not reach the other. Opposite AC
* currents across CH+ and CH- put the middle of the across-plates switch at AC ground, so each sees
* CH beside Rs + R_TG + R_bottom of its half circuit.
vrest rest 0 0.2
rrestap rest restap 50
rrestan rest restan 50
rrestbp rest restbp 50
rrestbn rest restbn 50
xa restap restan rest rest rest vdd 0 vdd 0 0 vdd 0 vdd vdd 0 dsh
xb restbp restbn rest rest rest 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 dsh
iprobea xa.bap xa.tap dc 0 ac 1
iprobeb xb.bbp xb.tbp dc 0 ac 1
iprobean xa.tan xa.ban dc 0 ac 1
iprobebn xb.tbn xb.bbn dc 0 ac 1

* REFERENCE CAPACITOR
* the corner's cap_cmim against its drawn size
xcref cref 0 cap_cmim w=10u l=10u
icref 0 cref dc 0 ac 1

.control
set num_threads=1
ac dec 1 1meg 10meg
wrdata model_switch.dat v(xa.tap)-v(xa.bap) v(xb.tbp)-v(xb.bbp) v(cref)
.endc
.end

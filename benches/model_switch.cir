vdd vdd 0 {vdd}

* PATHS AT REST
* one dsh held with path A tracking and one with path B tracking, inputs and vcms at 0.2 V through
* the bench's 50 ohm. An AC current across CH sees CH beside Rs + R_TG + R_bottom.
vrest rest 0 0.2
rrestp rest restp 50
rrestn rest restn 50
xa restp restn rest rest rest vdd 0 vdd 0 0 vdd 0 vdd vdd 0 dsh
xb restp restn rest rest rest 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 dsh
iprobea xa.bap xa.tap dc 0 ac 1
iprobeb xb.bbp xb.tbp dc 0 ac 1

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

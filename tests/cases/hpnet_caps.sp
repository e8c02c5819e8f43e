.subckt other a b
xc1 a b cap_cmim w=10u l=10u
.ends
.subckt hpnet gp outn d1pg d1po
xcf1 gp outn cap_cmim w=8.313u l=8.313u
xcf2 outn gp cap_cmim w=8.313u l=8.313u
xcd1 d1pg d1po cap_cmim w=8.313u l=8.313u
cwire gp 0 15f
.ends

* known loop for the double-injection formula: a transconductor into Ro || Co, capacitive feedback
.param gm=1m ro=1meg co=1p cin=0.5p cf=1p cg=2p
cin x 0 {cin}
gamp o 0 x 0 {gm}
rout o 0 {ro}
cout o 0 {co}
epole o2 0 o 0 1
rpole o2 o3 1k
cpole o3 0 1p
cfb o3 y {cf}
cgy y 0 {cg}
rdc y 0 1g
vinj x y dc 0 ac 1
iinj 0 x dc 0 ac 0
.control
ac dec 40 1e5 1e11
wrdata loop_v.dat v(x) v(y)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e5 1e11
wrdata loop_i.dat i(vinj)
.endc
.end

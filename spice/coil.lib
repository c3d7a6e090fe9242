* 1.5 nH differential coil, pi model with Q 10 at 3.125 GHz
.subckt hydex_coil tp tn vss
lcoil tp mid 1.5n
rseries mid tn 2.81
coxp tp subp 40f
rsubp subp vss 400
coxn tn subn 40f
rsubn subn vss 400
.ends hydex_coil

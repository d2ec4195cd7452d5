* a transistor with no l= at all (line 4, instance Nn2): the card's default is not 20 nm
.subckt gl_nol a b vdd vss
Nn1 a b vss vss nmos_rvt l=20n nfin=2
Nn2 a b vdd vdd pmos_rvt nfin=2
.ends gl_nol

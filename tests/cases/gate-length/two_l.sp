* one transistor with two l= (line 3, instance Nt1): refused whatever the values
.subckt gl_two a b vdd vss
Nt1 a b vss vss nmos_rvt l=20n nfin=2 l=40n
.ends gl_two

* planted: one transistor at l=40n (line 5, instance Np3)
.subckt gl_planted a b vdd vss
Np1 a b vss vss nmos_rvt l=20n nfin=2
Np2 a b vdd vdd pmos_rvt l=20n nfin=2
Np3 a b vss vss nmos_rvt l=40n nfin=2
Np4 a b vdd vdd pmos_rvt l=20n nfin=2
.ends gl_planted

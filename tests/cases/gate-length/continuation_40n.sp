* a continuation line carries l=40n (the statement starts on line 4, instance Nk2); a comment line between
.subckt gl_cont a b vdd vss
Nk1 a b vss vss nmos_rvt l=20n nfin=2
Nk2 a b vdd vdd pmos_rvt
* a comment inside the statement
+ nfin=2 l=40n
Nk3 a b vss vss nmos_rvt l=20n nfin=2
.ends gl_cont

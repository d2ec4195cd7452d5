* clean: every transistor at l=20n; a comment line with another length is not read:
* Nx d g s b nmos_rvt l=40n nfin=1
.subckt gl_clean a b vdd vss
Nc1 a b vss vss nmos_rvt l=20n nfin=2
Nc2 a b vdd vdd pmos_rvt L=20N nfin=2
Nc3 a b vdd vdd pmos_rvt l = 20n nfin=2
Nc4 a b vss vss nmos_rvt l=20n nfin=2 $ an inline comment: l=40n
Nc5 a b vss vss nmos_rvt
+ l=20n nfin=3
R1 a vss 1k
C1 a vss 1f
.ends gl_clean

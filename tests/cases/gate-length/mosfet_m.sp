* a SPICE MOSFET (M) at 40n (line 3, instance M1) is a transistor too; a .control block's meas line is not
.subckt gl_m a b vdd vss
M1 a b vss vss nmos_rvt l=40n w=100n
.ends gl_m
.control
meas tran x find v(a) at=1n
.endc

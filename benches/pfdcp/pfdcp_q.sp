* pfdcp_q -- PFD + pump charge per reference period at one phase offset dt (benches/pfdcp)
* header.sp (corner) and dt.sp (.param dt=...) are written by run.sh in the run folder.
* Prints q_fc (charge into lfa in the fourth period, 12.5-16.5 ns), q_prev_fc (third period:
* steady-state check), and writes q.dat (time, i(va)) for kcmeas charge.
.include header.sp
.include dt.sp
.include tr_net.sp
.control
run
meas tran qprev integ i(va) from=8.5n to=12.5n
meas tran qlast integ i(va) from=12.5n to=16.5n
meas tran qlastb integ i(vb) from=12.5n to=16.5n
let qf = qlast*1e15
let qp = qprev*1e15
let qbf = qlastb*1e15
echo "q_fc = $&qf"
echo "q_prev_fc = $&qp"
echo "q_offhalf_fc = $&qbf"
set wr_singlescale
set wr_vecnames
wrdata q.dat i(va)
.endc
.end

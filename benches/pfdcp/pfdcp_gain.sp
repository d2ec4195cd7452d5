* pfdcp_gain -- PFD + pump gain, static phase offset, reset pulse and power (benches/pfdcp)
* One ngspice process runs dt = 0, -100 ps, +100 ps (alterparam + reset), so the figures that
* combine them are computed by ngspice itself:
*   q_per_ps_fc = (Q(+100 ps) - Q(-100 ps)) / 200 ps   (ideal: Icp x 1 ps = 0.1 fC/ps)
*   offset_ps   = -Q(0) / q_per_ps_fc                   (static phase offset of PFD + pump)
*   reset_pulse_ps: width of the overlap of up and dn (both above vdd/2) at dt = 0
*   skew_up_ps / skew_dn_ps: t(upb falls through vdd/2) - t(up rises through vdd/2), same for dn
*   power_pfd_uw, power_cp_uw: average over the fourth period at dt = 0 (vdd_cp also feeds kc_bias)
.include header.sp
.param dt=0
.include tr_net.sp
.control
set ltag = ( 0 m100 p100 )
foreach d 0 -100 100
  let dts = $d*1e-12
  alterparam dt = $&dts
  reset
  run
  meas tran qlast integ i(va) from=12.5n to=16.5n
  let qf = qlast*1e15
  if $d = 0
    set q0v = "$&qf"
    let vh = v(half)[0]
    let vd = 2*vh
    meas tran tur when v(up)=$&vh rise=1 from=13.5n to=14.6n
    meas tran tuf when v(up)=$&vh fall=1 from=13.5n to=14.6n
    meas tran tdr when v(dn)=$&vh rise=1 from=13.5n to=14.6n
    meas tran tdf when v(dn)=$&vh fall=1 from=13.5n to=14.6n
    meas tran tubf when v(upb)=$&vh fall=1 from=13.5n to=14.6n
    meas tran tdbf when v(dnb)=$&vh fall=1 from=13.5n to=14.6n
    meas tran ipf avg i(vpf) from=12.5n to=16.5n
    meas tran icp avg i(vcp) from=12.5n to=16.5n
    let tr = tur
    if tdr > tur
      let tr = tdr
    end
    let tf = tuf
    if tdf < tuf
      let tf = tdf
    end
    let rp = (tf - tr)*1e12
    let sku = (tubf - tur)*1e12
    let skd = (tdbf - tdr)*1e12
    let wu = (tuf - tur)*1e12
    let wd = (tdf - tdr)*1e12
    let ppf = -ipf*vd*1e6
    let pcp = -icp*vd*1e6
    let tdel = (tur - 14.01e-9)*1e12
    echo "q_0_fc = $&qf"
    echo "reset_pulse_ps = $&rp"
    echo "up_width_ps = $&wu"
    echo "dn_width_ps = $&wd"
    echo "skew_up_ps = $&sku"
    echo "skew_dn_ps = $&skd"
    echo "ref_to_up_ps = $&tdel"
    echo "power_pfd_uw = $&ppf"
    echo "power_cp_uw = $&pcp"
  end
  if $d = -100
    set qmv = "$&qf"
    echo "q_m100_fc = $&qf"
  end
  if $d = 100
    set qpv = "$&qf"
    echo "q_p100_fc = $&qf"
  end
end
let g = ($qpv - $qmv)/200
let off = -($q0v)/g
echo "q_per_ps_fc = $&g"
echo "offset_ps = $&off"
.endc
.end

* pump_dc -- kc_cp + kc_bias DC bench (benches/pfdcp)
* Two copies of the pump, each biased by its own kc_bias fed with an ideal 10 uA into iref:
* Xcu has up on (dn off), Xcd has dn on (up off), so that both currents come from one operating
* point. The steered half (lfa at csel = 1, lfb at csel = 0) is set to 0.28, 0.35 and 0.42 V (the
* control window, the project's design constant from the issue "Analog margins" on) and, outside it
* for the record, 0.20 and 0.50 V (the old window) by an ideal voltage source; the other half sits at 0.35 V and its current is the leakage into the
* off half. A third copy, Xci, has both pulses off (idle leakage).
* Corner (models, .temp, vdd, rspread, cspread, wirescale) comes from header.sp written by run.sh.
* Currents are positive when they flow into the filter node (sourced by the pump).
* mismatch_win_pct_max: the largest |up - dn| / mean over the window's three points, both halves;
* mismatch_pct_max: the same over all five points.
.include header.sp
.include ../../circuits/kc_bias.sp
.include ../../circuits/kc_cp.sp
Vsoc vsoc 0 {vdd}
Vcp  vdd_cp 0 {vdd}
Vhi  hi 0 {vdd}
Vlo  lo 0 0
Vcs  csel  0 {vdd}
Vcsb cselb 0 0
* up-only copy
Iru vsoc irefu 10u
Xbu irefu ibu ibdacu ibcmpu 0 vdd_cp xbu_vmid vdd_cp 0 kc_bias
Vdacu ibdacu 0 0.35
Vcmpu ibcmpu 0 0.35
Vau lfau 0 0.35
Vbu lfbu 0 0.35
Xcu hi lo lo hi csel cselb lfau lfbu ibu vdd_cp 0 kc_cp
* dn-only copy
Ird vsoc irefd 10u
Xbd irefd ibd ibdacd ibcmpd 0 vdd_cp xbd_vmid vdd_cp 0 kc_bias
Vdacd ibdacd 0 0.35
Vcmpd ibcmpd 0 0.35
Vad lfad 0 0.35
Vbd lfbd 0 0.35
Xcd lo hi hi lo csel cselb lfad lfbd ibd vdd_cp 0 kc_cp
* idle copy
Iri vsoc irefi 10u
Xbi irefi ibi ibdaci ibcmpi 0 vdd_cp xbi_vmid vdd_cp 0 kc_bias
Vdaci ibdaci 0 0.35
Vcmpi ibcmpi 0 0.35
Vai lfai 0 0.35
Vbi lfbi 0 0.35
Xci lo hi lo hi csel cselb lfai lfbi ibi vdd_cp 0 kc_cp
.options method=trap
.control
op
let vddv = v(hi)
set vddval = "$&vddv"
let il_a = i(vai)*1e9
let il_b = i(vbi)*1e9
echo "leak_idle_a_na = $&il_a"
echo "leak_idle_b_na = $&il_b"
let ibv = v(ibi)
echo "ibias_pin_v = $&ibv"
set mmaxv = 0
set mwinv = 0
set leakv = 0
foreach cs 1 0
  if $cs = 1
    alter vcs = $vddval
    alter vcsb = 0
    set half = a
  else
    alter vcs = 0
    alter vcsb = $vddval
    set half = b
  end
  foreach mv 200 280 350 420 500
    let vo = $mv/1000
    if $cs = 1
      alter vau = $&vo
      alter vad = $&vo
      alter vbu = 0.35
      alter vbd = 0.35
    else
      alter vbu = $&vo
      alter vbd = $&vo
      alter vau = 0.35
      alter vad = 0.35
    end
    op
    if $cs = 1
      let iup = i(vau)*1e6
      let idn = -i(vad)*1e6
      let lku = i(vbu)*1e9
      let lkd = i(vbd)*1e9
    else
      let iup = i(vbu)*1e6
      let idn = -i(vbd)*1e6
      let lku = i(vau)*1e9
      let lkd = i(vad)*1e9
    end
    let mm = 200*(iup-idn)/(iup+idn)
    echo "icp_up_ua_{$half}_{$mv}mv = $&iup"
    echo "icp_dn_ua_{$half}_{$mv}mv = $&idn"
    echo "mismatch_pct_{$half}_{$mv}mv = $&mm"
    echo "leak_off_up_na_{$half}_{$mv}mv = $&lku"
    echo "leak_off_dn_na_{$half}_{$mv}mv = $&lkd"
    let am = abs(mm)
    let mprev = $mmaxv
    if am > mprev
      set mmaxv = "$&am"
    end
    if $mv > 270
      if $mv < 430
        let wprev = $mwinv
        if am > wprev
          set mwinv = "$&am"
        end
      end
    end
    let al = abs(lku)
    let lprev = $leakv
    if al > lprev
      set leakv = "$&al"
    end
    let al = abs(lkd)
    let lprev = $leakv
    if al > lprev
      set leakv = "$&al"
    end
    if $mv = 350
      if $cs = 1
        set iupv = "$&iup"
        set idnv = "$&idn"
      end
    end
  end
end
echo "icp_up_ua = $iupv"
echo "icp_dn_ua = $idnv"
echo "mismatch_pct_max = $mmaxv"
echo "mismatch_win_pct_max = $mwinv"
echo "leak_off_max_na = $leakv"
* kc_bias output (the DAC's pin) across the pin voltages a consumer's pmos diode presents
alter vau = 0.35
alter vbu = 0.35
alter vad = 0.35
alter vbd = 0.35
foreach mv 250 350 450
  let vo = $mv/1000
  alter vdaci = $&vo
  op
  let idac = -i(vdaci)*1e6
  echo "ib_dac_ua_at_{$mv}mv = $&idac"
end
.endc
.end

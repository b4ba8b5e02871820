* bias_currents: trim law, own current, output compliance, supply dependence and vcmo

Vsup vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0

Xbias trim0 trim1 trim2 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd 0 bias

* OTA diode levels: sinks at vdd - 0.55 V, sources at 0.5 V
Vn0 ibn0 0 {vdd-0.55}
Vn1 ibn1 0 {vdd-0.55}
Vn2 ibn2 0 {vdd-0.55}
Vp0 ibp0 0 0.5
Vp1 ibp1 0 0.5

.control
set num_threads=1

* code 1 at the corner's supply
op
let vnom = v(vdd)
let sink_n = -i(vn0)
let source_p = i(vp0)
let own = (-i(vsup) - i(vp0) - i(vp1)) * 1e6
let iref = @n.xbias.xmn2.nsg13_lv_nmos[ids] * 1e6
let divider = v(vcmo) / v(vdd)
let in0 = sink_n * 1e6
let in1 = -i(vn1) * 1e6
let ip0 = source_p * 1e6
let ip1 = i(vp1) * 1e6
set vnom = $&vnom
set sink_n = $&sink_n
set source_p = $&source_p
echo "# code 1: reference $&iref uA, ibn0 $&in0 uA, ibn1 $&in1 uA, ibp0 $&ip0 uA, ibp1 $&ip1 uA, vcmo over vdd $&divider"
echo "own_current_ua = $&own"

* trim law against (code + 2)/3 of code 1, then compliance around the OTA levels
foreach code 0 1 2 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  alter vtrim0 dc = bit0 * $vnom
  alter vtrim1 dc = bit1 * $vnom
  alter vtrim2 dc = bit2 * $vnom
  alter vn0 dc = $vnom - 0.55
  alter vp0 dc = 0.5
  op
  let ideal = ($code + 2) / 3
  let nominal_n = -i(vn0)
  let nominal_p = i(vp0)
  let ratio_n = nominal_n / $sink_n
  let ratio_p = nominal_p / $source_p
  let error_n = (ratio_n / ideal - 1) * 100
  let error_p = (ratio_p / ideal - 1) * 100
  let in0 = nominal_n * 1e6
  let ip0 = nominal_p * 1e6
  set nominal_n = $&nominal_n
  set nominal_p = $&nominal_p
  echo "# code $code: ibn0 $&in0 uA, ibp0 $&ip0 uA, over code 1 $&ratio_n and $&ratio_p, ideal $&ideal"
  if $code ne 1
    echo "law_error_pct = $&error_n"
    echo "law_error_pct = $&error_p"
  end

  let top = $vnom
  dc vn0 0.3 $&top 0.01
  let relative = -i(vn0) / $nominal_n - 1
  let worst = vecmax(abs(relative)) * 100
  let spread = (vecmax(relative) - vecmin(relative)) * 100
  echo "compliance_pct = $&worst"
  echo "# code $code: sink spread from 0.3 V to vdd $&spread %"

  let top = $vnom - 0.3
  dc vp0 0 $&top 0.01
  let relative = i(vp0) / $nominal_p - 1
  let worst = vecmax(abs(relative)) * 100
  let spread = (vecmax(relative) - vecmin(relative)) * 100
  echo "compliance_pct = $&worst"
  echo "# code $code: source spread from 0 V to vdd - 0.3 V $&spread %"
end

* supply from 1.08 V to 1.32 V at code 1, the OTA levels following vdd
alter vtrim0 dc = $vnom
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vn0 dc = $vnom - 0.55
alter vp0 dc = 0.5
foreach supply 1.08 1.2 1.32
  alter vsup dc = $supply
  alter vtrim0 dc = $supply
  alter vpdb dc = $supply
  alter vn0 dc = $supply - 0.55
  alter vn1 dc = $supply - 0.55
  alter vn2 dc = $supply - 0.55
  op
  let iref = @n.xbias.xmn2.nsg13_lv_nmos[ids]
  let in0 = -i(vn0)
  let ip0 = i(vp0)
  let divider = v(vcmo) / v(vdd)
  set iref_$supply = $&iref
  set in0_$supply = $&in0
  set ip0_$supply = $&ip0
  echo "# vdd $supply V: vcmo over vdd $&divider"
end
let change = ($iref_1.32 / $iref_1.08 - 1) * 100
echo "supply_pct = $&change"
let change = ($in0_1.32 / $in0_1.08 - 1) * 100
echo "supply_pct = $&change"
let change = ($ip0_1.32 / $ip0_1.08 - 1) * 100
echo "supply_pct = $&change"
echo "# supply_pct in order: reference, ibn0, ibp0"
.endc

.end

* loop: OTA gain, margins of the differential and common-mode loops, damping, boosters and gain halves at every trim code
.param vcmi=0.25 beta=0.85
Vdd vdd 0 {vdd}

* bias and trim
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Xbias trim0 trim1 trim2 pd pdb vbp vbt vbb vbn vbnc vcmo vdd 0 bias

* OTA in hold: p2 high, refresh capacitors off the sense node
Vp1 p1 0 0
Vp2 p2 0 {vdd}
Vprech prech 0 0
Xota inp inn outp outn cms cmg vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd 0 ota

* Inputs at their hold common mode for DC. An inductor servo nulls the
* differential output at DC only, and the AC drive comes in through 1 F.
Bicm icm 0 v={beta}*(v(vcmo)-{vcmi})
Bservop servop 0 v=v(icm) - 0.5*(v(outp)-v(outn))
Bservon servon 0 v=v(icm) + 0.5*(v(outp)-v(outn))
Lservop servop inp 1e9
Lservon servon inn 1e9
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180
Cacp acp inp 1
Cacn acn inn 1

* Common-mode loop broken between the sense and the gate node. At DC the gate
* takes the level that the refresh capacitors give it in steady state, vbp
* plus the output common-mode error. The dummies load the sense node as the
* CMFB halves of the loads do: each a copy of XM9c and XM10c.
Bcm cmdc 0 v=v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcmo)
Lcm cmdc cmg 1e9
Vaccm accm 0 dc 0 ac 1
Ccm accm cmg 1
XMsense1 vdd cms vdd vdd sg13_lv_pmos w=300u l=0.4u ng=30
XMsense2 vdd cms vdd vdd sg13_lv_pmos w=300u l=0.4u ng=30
Rsense cms vbp 1g

* hold load: ADC switch and capacitor, and Cs in series with Cp
Vadc adc_supply 0 {vdd}
Bgatep gatep 0 v=v(outp)+v(adc_supply)
Bgaten gaten 0 v=v(outn)+v(adc_supply)
XMadcp outp gatep adcp 0 sg13_lv_nmos w=10u l=0.13u
XMadcn outn gaten adcn 0 sg13_lv_nmos w=10u l=0.13u
XCadcp adcp 0 cap_cmim w=18.2u l=18.2u
XCadcn adcn 0 cap_cmim w=18.2u l=18.2u
XCsp outp topp cap_cmim w=38.2u l=38.2u
XCsn outn topn cap_cmim w=38.2u l=38.2u
XCpp topp 0 cap_cmim w=16u l=16u
XCpn topn 0 cap_cmim w=16u l=16u
Rtopp topp 0 1g
Rtopn topn 0 1g

* Booster runs only: the outputs held by 1 F and each booster's reference
* input driven through 1 F, so that v(dp)/v(refp) is that booster's closed loop.
Cshortp outp 0 1e-18
Cshortn outn 0 1e-18
Vbstp bstp 0 dc 0 ac 0
Vbstn bstn 0 dc 0 ac 0
Cbstp bstp xota.refp 1
Cbstn bstn xota.refn 1

* The servo loops make the operating point need more Newton steps at
* ss_cold than the default, and a start near the hold point.
.option itl1=2000
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={beta*(vdd/2-vcmi)} v(inn)={beta*(vdd/2-vcmi)} v(cmg)={vdd-0.45}

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code % 2) * $supply
  let level1 = (floor($code / 2) % 2) * $supply
  let level2 = (floor($code / 4) % 2) * $supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2

  * operating point
  * Only nodes are read here, since a drawn OTA has no devices under their
  * schematic names. The headroom bench gives the gain halves.
  op
  let cm_error = 1000 * (0.5 * (v(outp) + v(outn)) - v(vcmo))
  echo "# code $code"
  echo "# outputs $&cm_error mV from vcmo (the oppoint bench judges it)"

  * Both loops in one run: by symmetry the differential drive leaves the
  * sense node still and the common-mode drive leaves the difference still.
  ac dec 20 1k 20g
  let f = real(frequency)
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_mag = db(gain)
  let gain_phase = 180 / pi * cph(gain)
  let a0_db = gain_mag[0]
  echo "gain_db = $&a0_db"

  * crossings: count the points above the level, then interpolate in log f
  let k = mean(gain_mag gt 0) * length(gain_mag)
  let x = gain_mag[k - 1] / (gain_mag[k - 1] - gain_mag[k])
  let unity = exp(ln(f[k - 1]) + x * (ln(f[k]) - ln(f[k - 1])))
  let phase_unity = gain_phase[k - 1] + x * (gain_phase[k] - gain_phase[k - 1])
  let pm = 180 + phase_unity
  echo "pm_deg = $&pm"
  let k = mean(gain_mag gt (a0_db - 3)) * length(gain_mag)
  let x = (gain_mag[k - 1] - a0_db + 3) / (gain_mag[k - 1] - gain_mag[k])
  let corner = exp(ln(f[k - 1]) + x * (ln(f[k]) - ln(f[k - 1])))

  let loop_cm = -v(cms) / v(cmg)
  let cm_mag = db(loop_cm)
  let cm_phase = 180 / pi * cph(loop_cm)
  let k = mean(cm_mag gt 0) * length(cm_mag)
  let x = cm_mag[k - 1] / (cm_mag[k - 1] - cm_mag[k])
  let cm_pm = 180 + cm_phase[k - 1] + x * (cm_phase[k] - cm_phase[k - 1])
  echo "cm_pm_deg = $&cm_pm"

  * Damping in hold from the two-pole fit of the open loop (the -3 dB corner
  * and the phase at unity gain), closed with the bench's Cs/(Cs + Cp).
  let a0 = 10^(a0_db / 20)
  let wp1 = 2 * pi * corner
  let wp2 = 2 * pi * unity / tan(pi / 180 * (-phase_unity) - atan(unity / corner))
  let delta = (wp1 + wp2) / (2 * sqrt((1 + a0 * 0.85) * wp1 * wp2))
  let fu = unity / 1e6
  let fp2 = wp2 / (2 * pi * 1e6)

  * booster gain from the differential run
  let boost = mag(v(xota.gp) / v(xota.dp))
  let a_boost = boost[0]
  set delta = "$&delta"
  set fu = "$&fu"
  set fp2 = "$&fp2"
  set a_boost = "$&a_boost"
  destroy all

  * booster closed loops, one at a time, with the outputs held
  alter vacp acmag = 0
  alter vacn acmag = 0
  alter vaccm acmag = 0
  alter cshortp = 1
  alter cshortn = 1
  alter vbstp acmag = 1
  ac dec 20 1meg 20g
  let f = real(frequency)
  let track = db(v(xota.dp) / v(xota.refp))
  let k = mean(track gt (track[0] - 3)) * length(track)
  let x = (track[k - 1] - track[0] + 3) / (track[k - 1] - track[k])
  let boost_p = exp(ln(f[k - 1]) + x * (ln(f[k]) - ln(f[k - 1]))) / 1e6
  set boost_p = "$&boost_p"
  alter vbstp acmag = 0
  alter vbstn acmag = 1
  ac dec 20 1meg 20g
  let f = real(frequency)
  let track = db(v(xota.dn) / v(xota.refn))
  let k = mean(track gt (track[0] - 3)) * length(track)
  let x = (track[k - 1] - track[0] + 3) / (track[k - 1] - track[k])
  let boost_n = exp(ln(f[k - 1]) + x * (ln(f[k]) - ln(f[k - 1]))) / 1e6
  set boost_n = "$&boost_n"
  alter vbstn acmag = 0
  alter cshortp = 1e-18
  alter cshortn = 1e-18
  alter vacp acmag = 0.5
  alter vacn acmag = 0.5
  alter vaccm acmag = 1
  echo "# code $code: damping in hold $delta, unity-feedback crossover $fu MHz, second pole $fp2 MHz"
  echo "# code $code: booster closed-loop bandwidth $boost_p MHz (p side), $boost_n MHz (n side), booster gain $a_boost"
  destroy all
end
.endc
.end

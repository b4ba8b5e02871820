* loop: OTA gain and the margins of the differential and common-mode loops, all trim codes
.param vdd=1.2 vcmi=0.2 beta=0.85 bit0=0 bit1=1 bit2=0
Vdd vdd 0 {vdd}

* bias and trim
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vtrim0 trim0 0 {vdd*bit0}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim2 trim2 0 {vdd*bit2}
Xbias trim0 trim1 trim2 pd pdb vbp vbpc vbp vbn vbnc vcmo vdd 0 bias

* OTA in hold: p2 high, refresh capacitors off the sense node
Vp1 p1 0 0
Vp2 p2 0 {vdd}
Vprech prech 0 0
Xota inp inn outp outn cms cmg vcmo vbp vbpc vbn vbnc p1 p2 prech pd pdb vdd 0 ota

* Inputs at their hold common mode for DC. An inductor servo nulls the
* differential output at DC only, and the AC drive comes in through 1 F.
Bicm icm 0 v={beta}*(v(vcmo)-{vcmi})
Bservop servop 0 v=v(icm) - 0.5*(v(outp)-v(outn))
Bservon servon 0 v=v(icm) + 0.5*(v(outp)-v(outn))
Lservop servop inp 1e9
Lservon servon inn 1e9
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cacp acp inp 1
Cacn acn inn 1

* Common-mode loop broken between the sense and the gate node. At DC the gate
* takes the level that the refresh capacitors give it in steady state.
Bcm cmdc 0 v=v(xota.vbncm) + 0.5*(v(outp)+v(outn)) - v(vcmo)
Lcm cmdc cmg 1e9
Vaccm accm 0 dc 0 ac 1
Ccm accm cmg 1
XMsense1 0 cms 0 0 sg13_lv_nmos w=26u l=0.5u ng=13
XMsense2 0 cms 0 0 sg13_lv_nmos w=26u l=0.5u ng=13

* hold load: ADC switch and capacitor, and Cs in series with the input side
Vadc adc_supply 0 {vdd}
Bgatep gatep 0 v=v(outp)+v(adc_supply)
Bgaten gaten 0 v=v(outn)+v(adc_supply)
XMadcp outp gatep adcp 0 sg13_lv_nmos w=10u l=0.13u
XMadcn outn gaten adcn 0 sg13_lv_nmos w=10u l=0.13u
XCadcp adcp 0 cap_cmim w=18.2u l=18.2u
XCadcn adcn 0 cap_cmim w=18.2u l=18.2u
XCsp outp topp cap_cmim w=32.6u l=32.6u
XCsn outn topn cap_cmim w=32.6u l=32.6u
XCpp topp 0 cap_cmim w=11.5u l=11.5u
XCpn topn 0 cap_cmim w=11.5u l=11.5u
Rtopp topp 0 1g
Rtopn topn 0 1g

* The servo loops make the operating point need more Newton steps at
* ss_cold than the default, and a start near the hold point.
.option itl1=2000
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={beta*(vdd/2-vcmi)} v(inn)={beta*(vdd/2-vcmi)} v(cmg)=0.4

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let level0 = bit0 * $supply
  let level1 = bit1 * $supply
  let level2 = bit2 * $supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2

  * Both loops in one run: by symmetry the differential drive leaves the
  * sense node still and the common-mode drive leaves the difference still.
  op
  let cm_error = 1000 * (0.5 * (v(outp) + v(outn)) - v(vcmo))
  echo "code = $code"
  echo "op_cm_error_mv = $&cm_error"
  ac dec 40 1k 20g
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_mag = db(gain)
  let gain_phase = 180 / pi * cph(gain)
  meas ac gain_db find gain_mag at=1k
  meas ac unity when gain_mag=0
  meas ac phase_unity find gain_phase at=unity
  meas ac corner when gain_mag=gain_db-3
  let pm = 180 + phase_unity
  echo "pm_deg = $&pm"
  let a0 = 10^(gain_db / 20)
  let wp1 = 2 * pi * corner
  let wp2 = 2 * pi * unity / tan(pi / 180 * (-phase_unity) - atan(unity / corner))
  let wn = sqrt((1 + a0) * wp1 * wp2)
  let delta = (wp1 + wp2) / (2 * wn)
  echo "# damping in unity feedback $&delta"
  let loop_cm = -v(cms) / v(cmg)
  let loop_cm_mag = db(loop_cm)
  let loop_cm_phase = 180 / pi * cph(loop_cm)
  meas ac cm_unity when loop_cm_mag=0
  meas ac cm_phase find loop_cm_phase at=cm_unity
  let cm_pm = 180 + cm_phase
  echo "cm_pm_deg = $&cm_pm"
  destroy all
end
.endc
.end

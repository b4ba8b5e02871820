* ota_loop: OTA alone in hold with its load, bench bias currents over the whole trim range
.param vcmi=0.25 beta=0.85
Vdd vdd 0 {vdd}
Vcode code 0 0

* Bench bias currents, 80 uA at tt and code 1, scaled by (code + 2)/3 and by
* the reference's current at the corner: 1.0 at tt and ss_hot, 0.70 at
* ss_cold, 1.35 at ff_hot. The corner is told apart by the supply and the
* temperature that signoff sets.
Breference reference 0 v=(v(vdd) < 1.14 ? (temper < 0 ? 0.70 : 1.0) : (v(vdd) > 1.26 ? 1.35 : 1.0))
Rreference reference 0 1meg
Bibn0 vbp 0 i=80u * v(reference) * (v(code) + 2) / 3
Bibn1 vbt 0 i=80u * v(reference) * (v(code) + 2) / 3
Bibn2 vbb 0 i=80u * v(reference) * (v(code) + 2) / 3
Bibp0 vdd vbn i=80u * v(reference) * (v(code) + 2) / 3
Bibp1 vdd vbnc i=80u * v(reference) * (v(code) + 2) / 3
Vcmo vcmo 0 {vdd/2}

* OTA in hold: p2 high, refresh capacitors off the sense node
Vpd pd 0 0
Vpdb pdb 0 {vdd}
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

* CMFB gate at the level that the refresh capacitors give it in steady state
Bcm cmdc 0 v=v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcmo)
Lcm cmdc cmg 1e9
Ccm cmg 0 1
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

.option itl1=2000
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={beta*(vdd/2-vcmi)} v(inn)={beta*(vdd/2-vcmi)} v(cmg)={vdd-0.45}

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  alter vcode dc = $code
  op
  let cm_error = 1000 * (0.5 * (v(outp) + v(outn)) - v(vcmo))
  let line = 80 * v(reference) * ($code + 2) / 3
  set cm_error = "$&cm_error"
  set line = "$&line"
  ac dec 10 1k 10k
  let gain_mag = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let a0_db = gain_mag[0]
  echo "# code $code: lines at $line uA, outputs $cm_error mV from vcmo"
  echo "gain_db = $&a0_db"
  destroy all
end
.endc
.end

* headroom: outputs held at both window edges, margin of each output device and the gain there
.param vdd=1.2 vcmi=0.2 beta=0.85 swing=0
Vdd vdd 0 {vdd}

* bias and trim
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 0
Xbias trim0 trim1 trim2 pd pdb vbp vbpc vbp vbn vbnc vcmo vdd 0 bias

* OTA in hold: p2 high, refresh capacitors off the sense node
Vp1 p1 0 0
Vp2 p2 0 {vdd}
Vprech prech 0 0
Xota inp inn outp outn cms cmg vcmo vbp vbpc vbn vbnc p1 p2 prech pd pdb vdd 0 ota

* Inputs at their hold common mode for DC. An inductor servo holds the
* differential output at the swing at DC only, and the AC drive comes in through 1 F.
Bicm icm 0 v={beta}*(v(vcmo)-{vcmi})
Bservop servop 0 v=v(icm) - 0.5*(v(outp)-v(outn)-{swing})
Bservon servon 0 v=v(icm) + 0.5*(v(outp)-v(outn)-{swing})
Lservop servop inp 1e9
Lservon servon inn 1e9
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cacp acp inp 1
Cacn acn inn 1

* Common-mode loop broken between the sense and the gate node. At DC the gate
* takes the level that the refresh capacitors give it in steady state.
Bcm cmdc 0 v=v(vbn) + 0.5*(v(outp)+v(outn)) - v(vcmo)
Lcm cmdc cmg 1e9
Vaccm accm 0 dc 0 ac 0
Ccm accm cmg 1
XMsense1 0 cms 0 0 sg13_lv_nmos w=24u l=1.5u ng=6
XMsense2 0 cms 0 0 sg13_lv_nmos w=24u l=1.5u ng=6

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

.control
set num_threads=1
foreach code 2 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  foreach edge -0.5 0.5
    alterparam swing=$edge
    reset
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    op
    echo "code $code, output $edge V differential"
    let margin = @n.xota.xm3a.nsg13_lv_nmos[vds] - @n.xota.xm3a.nsg13_lv_nmos[vdss]
    echo "  xm3a vds - vdsat = $&margin V"
    let margin = @n.xota.xm5.nsg13_lv_nmos[vds] - @n.xota.xm5.nsg13_lv_nmos[vdss]
    echo "  xm5 vds - vdsat = $&margin V"
    let margin = @n.xota.xm4a.nsg13_lv_nmos[vds] - @n.xota.xm4a.nsg13_lv_nmos[vdss]
    echo "  xm4a vds - vdsat = $&margin V"
    let margin = @n.xota.xm6.nsg13_lv_nmos[vds] - @n.xota.xm6.nsg13_lv_nmos[vdss]
    echo "  xm6 vds - vdsat = $&margin V"
    let margin = abs(@n.xota.xm7.nsg13_lv_pmos[vds]) - abs(@n.xota.xm7.nsg13_lv_pmos[vdss])
    echo "  xm7 vds - vdsat = $&margin V"
    let margin = abs(@n.xota.xm9.nsg13_lv_pmos[vds]) - abs(@n.xota.xm9.nsg13_lv_pmos[vdss])
    echo "  xm9 vds - vdsat = $&margin V"
    let margin = abs(@n.xota.xm8.nsg13_lv_pmos[vds]) - abs(@n.xota.xm8.nsg13_lv_pmos[vdss])
    echo "  xm8 vds - vdsat = $&margin V"
    let margin = abs(@n.xota.xm10.nsg13_lv_pmos[vds]) - abs(@n.xota.xm10.nsg13_lv_pmos[vdss])
    echo "  xm10 vds - vdsat = $&margin V"
    ac dec 20 1k 10meg
    let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    meas ac edge_gain_db find gain at=1k
    destroy all
  end
end
.endc
.end

* startup: bias reference after supply ramps and power-down release, codes 0, 2 and 7

* supply, 10 ns ramp then a 10 us ramp after a drop to zero
Vsup vsrc 0 PWL(0 0 0.1u 0 0.11u {vdd} 7.5u {vdd} 7.6u 0 8.6u 0 18.6u {vdd} 36u {vdd})
Rsup vsrc vdd 1

* pd follows vdd while it ramps, then is released three times
Vpd pdsrc 0 PWL(0 0 0.1u 0 0.11u {vdd} 1u {vdd} 1.0001u 0 7u 0 7.0001u {vdd} 7.5u {vdd} 7.6u 0
+ 8.6u 0 18.6u {vdd} 19.6u {vdd} 19.6001u 0 25u 0 25.0001u {vdd} 26u {vdd} 26.0001u 0 36u 0)
Rpd pdsrc pd 50
Vpdb pdbsrc 0 PWL(0 0 1u 0 1.0001u {vdd} 7u {vdd} 7.0001u 0 19.6u 0 19.6001u {vdd} 25u {vdd}
+ 25.0001u 0 26u 0 26.0001u {vdd} 36u {vdd})
Rpdb pdbsrc pdb 50

* trim pins follow the supply through a switch in the bench
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Btrim0 trim0 0 V = v(vdd) * v(code0)
Btrim1 trim1 0 V = v(vdd) * v(code1)
Btrim2 trim2 0 V = v(vdd) * v(code2)

Xbias trim0 trim1 trim2 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd 0 bias

* OTA bias diodes with their decoupling, and the CMFB sampling capacitor
Vam0 load0 ibn0 0
XL0 load0 load0 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XC0 load0 vdd cap_cmim w=41u l=41u
XL1 ibn1 ibn1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XC1 ibn1 vdd cap_cmim w=41u l=41u
XL2 ibn2 ibn2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XC2 ibn2 vdd cap_cmim w=41u l=41u
XL3 ibp0 ibp0 0 0 sg13_lv_nmos w=10u l=1u ng=2
XC3 ibp0 0 cap_cmim w=41u l=41u
XL4 ibp1 ibp1 0 0 sg13_lv_nmos w=10u l=1u ng=2
XC4 ibp1 0 cap_cmim w=41u l=41u
XCcm vcmo 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save i(vam0) @n.xbias.xmn2.nsg13_lv_nmos[ids]

foreach code 0 2 7
  alter vcode0 dc = $code % 2
  alter vcode1 dc = floor($code / 2) % 2
  alter vcode2 dc = floor($code / 4) % 2
  tran 1n 36u 0 20n
  let sink = i(vam0)

  * 1 us after each release over the mean at the end of that on-period
  let early1 = mean(sink * (time ge 1.95u) * (time le 2.05u)) / mean((time ge 1.95u) * (time le 2.05u))
  let final1 = mean(sink * (time ge 6.5u) * (time le 6.9u)) / mean((time ge 6.5u) * (time le 6.9u))
  let early2 = mean(sink * (time ge 20.55u) * (time le 20.65u)) / mean((time ge 20.55u) * (time le 20.65u))
  let final2 = mean(sink * (time ge 24.5u) * (time le 24.9u)) / mean((time ge 24.5u) * (time le 24.9u))
  let early3 = mean(sink * (time ge 26.95u) * (time le 27.05u)) / mean((time ge 26.95u) * (time le 27.05u))
  let final3 = mean(sink * (time ge 35.5u) * (time le 35.9u)) / mean((time ge 35.5u) * (time le 35.9u))
  let ratio1 = early1 / final1
  let ratio2 = early2 / final2
  let ratio3 = early3 / final3
  let settled = final3 * 1e6
  echo "current_ratio = $&ratio1"
  echo "current_ratio = $&ratio2"
  echo "current_ratio = $&ratio3"
  echo "# code $code: ibn0 settles at $&settled uA; ratios after the 10 ns ramp, the 10 us ramp and the pd pulse"

  * the injector is off once the core runs: reference over the end of the run
  let iref = @n.xbias.xmn2.nsg13_lv_nmos[ids]
  let peak = vecmax(iref * (time ge 26.0001u)) / mean(iref * (time ge 35.5u)) * mean(time ge 35.5u)
  echo "# code $code: reference peak over final after the pd pulse $&peak"
  destroy all
end
.endc

.end

* bias_release: reference and outputs after power-down release, codes 0, 1, 2 and 7

* supply, power-down and trim
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Vpd pdsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Rpd pdsrc pd 50
Vpdb pdbsrc 0 PWL(0 0 20n 0 20.1n {vdd})
Rpdb pdbsrc pdb 50
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0

Xbias trim0 trim1 trim2 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd 0 bias

* OTA bias diodes with their decoupling, and the CMFB sampling capacitor
Vmn0 load0 ibn0 0
XLn0 load0 load0 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XCn0 load0 vdd cap_cmim w=41u l=41u
Vmn1 load1 ibn1 0
XLn1 load1 load1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XCn1 load1 vdd cap_cmim w=41u l=41u
Vmn2 load2 ibn2 0
XLn2 load2 load2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XCn2 load2 vdd cap_cmim w=41u l=41u
Vmp0 ibp0 load3 0
XLp0 load3 load3 0 0 sg13_lv_nmos w=10u l=1u ng=2
XCp0 load3 0 cap_cmim w=41u l=41u
Vmp1 ibp1 load4 0
XLp1 load4 load4 0 0 sg13_lv_nmos w=10u l=1u ng=2
XCp1 load4 0 cap_cmim w=41u l=41u
XCcm vcmo 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save @n.xbias.xmn2.nsg13_lv_nmos[ids] i(vmn0) i(vmn1) i(vmn2) i(vmp0) i(vmp1) v(vcmo) v(vdd)
let release = 20.1e-9
let tolerance = 5e-4

foreach code 1 0 2 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let vtop = 1.2
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  op
  let vtop = v(vdd)
  alter vtrim0 dc = bit0 * vtop
  alter vtrim1 dc = bit1 * vtop
  alter vtrim2 dc = bit2 * vtop
  tran 0.1n 400n 0 0.2n

  * settled value is the mean of the last 20 ns, settling the last exit from 0.05% of it
  let tail = time ge 380e-9
  let iref = @n.xbias.xmn2.nsg13_lv_nmos[ids]
  let final = mean(iref * tail) / mean(tail)
  let outside = abs(iref / final - 1) gt tolerance
  let reference_ns = (vecmax(outside * time) - release) * 1e9
  let peak = vecmax(iref) / final
  let final_ua = final * 1e6
  echo "release_ns = $&reference_ns"
  echo "# code $code: reference $&final_ua uA, peak over final $&peak"

  foreach meter vmn0 vmn1 vmn2 vmp0 vmp1
    let current = abs(i($meter))
    let final = mean(current * tail) / mean(tail)
    let outside = abs(current / final - 1) gt tolerance
    let output_ns = (vecmax(outside * time) - release) * 1e9
    let peak = vecmax(current) / final
    let final_ua = final * 1e6
    echo "# code $code: $meter $&final_ua uA, settled to 0.05% in $&output_ns ns, peak over final $&peak"
  end

  if $code = 1
    let ratio = mean(v(vcmo) * tail) / mean(v(vdd) * tail)
    let outside = abs(v(vcmo) / v(vdd) / ratio - 1) gt 1e-2
    let vcmo_ns = (vecmax(outside * time) - release) * 1e9
    let level = mean(v(vcmo) * tail) / mean(tail)
    let start = v(vcmo)[0]
    let far = abs(v(vcmo) - level) gt 0.368 * abs(start - level)
    let vcmo_tau = (vecmax(far * time) - release) * 1e9
    echo "vcmo_ratio = $&ratio"
    echo "# vcmo within 1% of its level $&vcmo_ns ns after the release, 63% after $&vcmo_tau ns"
  end
  destroy all
end
.endc

.end

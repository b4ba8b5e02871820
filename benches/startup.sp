* startup: bias reference after supply ramps and power-down release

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

* trim code 2
Xbias 0 vdd 0 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd 0 bias

* next stage: OTA diode loads, the CMFB sampling capacitor on vcmo
Vam0 load0 ibn0 0
XL0 load0 load0 vdd vdd sg13_lv_pmos w=4u l=1u
XL1 ibn1 ibn1 vdd vdd sg13_lv_pmos w=4u l=1u
XL2 ibn2 ibn2 vdd vdd sg13_lv_pmos w=4u l=1u
XL3 ibp0 ibp0 0 0 sg13_lv_nmos w=2u l=1u
XL4 ibp1 ibp1 0 0 sg13_lv_nmos w=2u l=1u
XCcm vcmo 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save i(vam0) v(vdd) v(pd)
tran 1n 36u 0 20n

* 1 us after each release over the value at the end of that on-period
meas tran early1 find i(vam0) at=2u
meas tran final1 avg i(vam0) from=6.5u to=6.9u
meas tran early2 find i(vam0) at=20.6u
meas tran final2 avg i(vam0) from=24.5u to=24.9u
meas tran early3 find i(vam0) at=27u
meas tran final3 avg i(vam0) from=35.5u to=35.9u
meas tran mid3 avg i(vam0) from=30.6u to=31u

let ratio1 = early1/final1
let ratio2 = early2/final2
let ratio3 = early3/final3
let drift = (mid3/final3 - 1)*100
echo current_ratio = $&ratio1
echo current_ratio = $&ratio2
echo current_ratio = $&ratio3
echo "# settled current drifts by $&drift %"
.endc

.end

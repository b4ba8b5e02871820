* bias_powerdown: own supply current of the bias block with pd high, no clock

* the block has its own supply, the OTA stand-ins another one at the same level
Vsup vdd 0 {vdd}
Vload vload 0 {vdd}
Vpd pd 0 {vdd}
Vpdb pdb 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}

Xbias trim0 trim1 trim2 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd 0 bias

Vmn0 load0 ibn0 0
XLn0 load0 load0 vload vload sg13_lv_pmos w=20u l=0.5u ng=4
Vmn1 load1 ibn1 0
XLn1 load1 load1 vload vload sg13_lv_pmos w=20u l=0.5u ng=4
Vmn2 load2 ibn2 0
XLn2 load2 load2 vload vload sg13_lv_pmos w=20u l=0.5u ng=4
Vmp0 ibp0 load3 0
XLp0 load3 load3 0 0 sg13_lv_nmos w=10u l=1u ng=2
Vmp1 ibp1 load4 0
XLp1 load4 load4 0 0 sg13_lv_nmos w=10u l=1u ng=2
XCcm vcmo 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
* a failed operating point would fall back to a transient one, so the mean is taken late
tran 1n 400n
let window = time ge 200n
let own = -mean(i(vsup) * window) / mean(window) * 1e6
let sinks = mean((i(vmn0) + i(vmn1) + i(vmn2)) * window) / mean(window) * 1e9
let sources = mean((i(vmp0) + i(vmp1)) * window) / mean(window) * 1e9
let vcmo_mv = mean(v(vcmo) * window) / mean(window) * 1e3
echo "powerdown_ua = $&own"
echo "# the sources' leakage of $&sources nA is part of it; the sinks draw $&sinks nA from the OTA stand-ins"
echo "# vcmo in power-down $&vcmo_mv mV"
.endc

.end

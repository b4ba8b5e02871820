* switches: on-resistance of S1 to S4 and the ADC switch across their windows, and their gate capacitance
.param vcmi=0.25 boost=0.9 vs=0.25 vo=0

* S1: input, gate at vdd, source across vcmi +- 0.25 V
Vg1 g1 0 {vdd}
Vs1 s1 0 {vs}
Vd1 d1 0 {vs+1m}
XS1 d1 g1 s1 0 sg13_lv_nmos w=24u l=0.3u ng=4

* S2: top plate to vss
Vg2 g2 0 {vdd}
Vd2 d2 0 1m
XS2 d2 g2 0 0 sg13_lv_nmos w=5u l=0.13u ng=2

* S3: flip, gate boosted above its source by the boost capacitor's share of vdd
Vs3 s3 0 {vdd/2+vo}
Vgs3 g3 s3 {boost*vdd}
Vd3 d3 0 {vdd/2+vo+1m}
XS3 d3 g3 s3 0 sg13_lv_nmos w=8u l=0.13u ng=4

* S4: output short at vcmo
Vg4 g4 0 {vdd}
Vs4 s4 0 {vdd/2}
Vd4 d4 0 {vdd/2+1m}
XS4 d4 g4 s4 0 sg13_lv_nmos w=10u l=0.5u ng=2

* ADC switch, bootstrapped by the ADC
Vsa sa 0 {vdd/2+vo}
Vgsa ga sa {vdd}
Vda da 0 {vdd/2+vo+1m}
XSadc da ga sa 0 sg13_lv_nmos w=10u l=0.13u

.control
set num_threads=1
let s1_worst = 0
let s3_worst = 0
let adc_worst = 0
let s3_cgg = 0
foreach v 0 0.1 0.2 0.3 0.4 0.5
  alterparam vs=$v
  reset
  op
  let r1 = 1m / abs(i(vd1))
  echo "s1 at $v V: $&r1 ohm"
  if r1 > s1_worst
    let s1_worst = r1
  end
end
foreach v -0.25 -0.15 -0.05 0.05 0.15 0.25
  alterparam vo=$v
  reset
  op
  let r3 = 1m / abs(i(vd3))
  let ra = 1m / abs(i(vda))
  let c3 = @n.xs3.nsg13_lv_nmos[cgg]
  echo "s3 at vcmo $v V: $&r3 ohm, gate $&c3 F; adc switch $&ra ohm"
  if r3 > s3_worst
    let s3_worst = r3
  end
  if ra > adc_worst
    let adc_worst = ra
  end
  if c3 > s3_cgg
    let s3_cgg = c3
  end
end
let r2 = 1m / abs(i(vd2))
let r4 = 1m / abs(i(vd4))
let c1 = @n.xs1.nsg13_lv_nmos[cgg]
echo "s1_ron_ohm = $&s1_worst"
echo "s2_ron_ohm = $&r2"
echo "s3_ron_ohm = $&s3_worst"
echo "s4_ron_ohm = $&r4"
echo "adc_switch_ron_ohm = $&adc_worst"
let s3_ff = s3_cgg * 1e15
let s1_ff = c1 * 1e15
echo "s3_gate_ff = $&s3_ff"
echo "s1_gate_ff = $&s1_ff"
.endc
.end

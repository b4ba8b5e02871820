* bias: constant-gm reference, start-up, 3-bit trim and vcmo

.subckt bias trim0 trim1 trim2 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd vss

* beta multiplier
XMP1 pa vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=6 ; six 1u/0.5u units, the DAC unit cell; short L is fine behind the cascode
XMP1C vbp vcpb pa vdd sg13_lv_pmos w=12u l=0.5u ng=6 ; cascode, holds XMP1 at the same Vsd as XMP2 and the DAC
XMP2 pb vbp nr vdd sg13_lv_pmos w=24u l=0.5u ng=24 ; K = 4
XMP2C q2 vcpb pb vdd sg13_lv_pmos w=12u l=0.5u ng=6 ; equal to XMP1C
XR1 vdd nr vss rppd w=1u l=29u ; 7.5 kOhm gives 10 uA per branch at tt
XMN2C q2 q2 n2 vss sg13_lv_nmos w=16u l=1u ng=2 ; stacked diode biases both NMOS cascodes without a bias branch
XMN2 n2 n2 fc2 vss sg13_lv_nmos w=16u l=2u ng=2 ; weak inversion keeps q2 near 0.7 V at ss_cold
XMFC2 fc2 pdb vss vss sg13_lv_nmos w=1u l=0.13u ; footer, 1u per 10 uA like every footer below
XMN1C vbp q2 n1 vss sg13_lv_nmos w=16u l=1u ng=2 ; without it the mirror moved the current 7% over the supply range
XMN1 n1 n2 fc1 vss sg13_lv_nmos w=16u l=2u ng=2 ; equal to XMN2
XMFC1 fc1 pdb vss vss sg13_lv_nmos w=1u l=0.13u

* core pmos cascode bias
XMBC vcpb q2 nbc vss sg13_lv_nmos w=8u l=1u ; half of the core current
XMBB nbc n2 fb vss sg13_lv_nmos w=8u l=2u
XMFB fb pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMRC vcpb vcpb rb vdd sg13_lv_pmos w=6u l=0.5u ng=3 ; XMP1C at half the current
XMRB rb vcpb vdd vdd sg13_lv_pmos w=1u l=1u ; triode, leaves about 0.2 V across XMP1, XMP2 and the DAC units

* start-up
XMSU s pd vdd vdd sg13_lv_pmos w=0.15u l=6u ; weak pull-up, 0.5 to 1.2 uA over the corners
XMSD s n2 vss vss sg13_lv_nmos w=8u l=2u ; detector, half of XMN2 and same L, so it sinks three times the pull-up or more
XMSI vbp s vss vss sg13_lv_nmos w=0.15u l=1u ; injects into the core while s is high, kept weak to limit the overshoot
XMSI2 vcpb s vss vss sg13_lv_nmos w=0.15u l=1u ; opens the PMOS cascodes, which are off at zero current
XMSC s pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* trim dac, (4 + code)/6 of twice the core current
XMDF daf vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ; 4/6, two units per sixth
XMDFC nt vcpb daf vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; DAC cascodes at the density of XMP1C
XMD0 da0 vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 1/6
XMD0C d0 vcpb da0 vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMD1 da1 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; 2/6
XMD1C d1 vcpb da1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
XMD2 da2 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ; 4/6
XMD2C d2 vcpb da2 vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMS0 nt trim0 d0 vss sg13_lv_nmos w=1u l=0.13u ; NMOS switch, nt sits near 0.3 V
XMS1 nt trim1 d1 vss sg13_lv_nmos w=1u l=0.13u
XMS2 nt trim2 d2 vss sg13_lv_nmos w=1u l=0.13u

* nmos cascode bias
XMCN0 vcn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ; eight units (13 uA at tt) to charge the cascode gates quickly
XMCN1 vcn vcn ncb vss sg13_lv_nmos w=43u l=1u ng=4 ; output cascode at equal current density
XMCN2 ncb vcn vss vss sg13_lv_nmos w=2u l=1u ; triode, puts 0.16 to 0.29 V across the bottom devices

* nmos input
XMNCI nt vcn nmi vss sg13_lv_nmos w=64u l=1u ng=8 ; wide for low Vdsat, L 1u for cascode gain
XMNBI nmi nt fi vss sg13_lv_nmos w=32u l=2u ng=4 ; L 2u, at L 1u the sinks drifted more than 2% from 0.3 V up
XMFI fi pdb vss vss sg13_lv_nmos w=2u l=0.13u

* nmos outputs, 1:1 with the input
XMNC0 ibn0 vcn nm0 vss sg13_lv_nmos w=64u l=1u ng=8
XMNB0 nm0 nt f0 vss sg13_lv_nmos w=32u l=2u ng=4
XMF0 f0 pdb vss vss sg13_lv_nmos w=2u l=0.13u
XMNC1 ibn1 vcn nm1 vss sg13_lv_nmos w=64u l=1u ng=8
XMNB1 nm1 nt f1 vss sg13_lv_nmos w=32u l=2u ng=4
XMF1 f1 pdb vss vss sg13_lv_nmos w=2u l=0.13u
XMNC2 ibn2 vcn nm2 vss sg13_lv_nmos w=64u l=1u ng=8
XMNB2 nm2 nt f2 vss sg13_lv_nmos w=32u l=2u ng=4
XMF2 f2 pdb vss vss sg13_lv_nmos w=2u l=0.13u

* copy for the pmos side
XMNCP ptp vcn nmp vss sg13_lv_nmos w=64u l=1u ng=8
XMNBP nmp nt fp vss sg13_lv_nmos w=32u l=2u ng=4
XMFP fp pdb vss vss sg13_lv_nmos w=2u l=0.13u

* pmos cascode bias
XMCPC vcp vcn nmc vss sg13_lv_nmos w=16u l=1u ng=2 ; quarter copy, 5 uA at tt code 2
XMCPB nmc nt fq vss sg13_lv_nmos w=8u l=2u
XMFQ fq pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMCP1 vcp vcp ycp vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; output cascode at equal current density
XMCP2 ycp vcp vdd vdd sg13_lv_pmos w=2u l=1u ; triode, leaves 0.1 to 0.25 V across the bottom devices

* pmos input
XMPCI ptp vcp pmi vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; wide for low Vdsat
XMPBI pmi ptp vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* pmos outputs, 1:1 with the input
XMPC0 ibp0 vcp pm0 vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMPB0 pm0 ptp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMPC1 ibp1 vcp pm1 vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMPB1 pm1 ptp vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* power-down clamps
XMQ1 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMQ1B vcpb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMQ2 q2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ2B n2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ3 nt pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ4 vcn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMQ5 ptp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMQ6 vcp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* vcmo divider
XMV vtop pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; drops a few mV at 46 uA
XRV1 vtop vcmo vss rppd w=1u l=49u ; one square shorter than XRV2 to make up for XMV
XRV2 vcmo vss vss rppd w=1u l=50u ; 13 kOhm, the pair draws 46 uA at tt
XCV vcmo vss cap_cmim w=20u l=20u ; 0.6 pF, tau near 4 ns at tt

* wire loads
Ccw_vbp vbp vss 10f
Ccw_vcpb vcpb vss 10f
Ccw_n2 n2 vss 10f
Ccw_q2 q2 vss 10f
Ccw_nt nt vss 20f
Ccw_vcn vcn vss 20f
Ccw_ptp ptp vss 10f
Ccw_vcp vcp vss 10f
Ccw_vcmo vcmo vss 20f
Ccw_ibn0 ibn0 vss 20f
Ccw_ibn1 ibn1 vss 20f
Ccw_ibn2 ibn2 vss 20f
Ccw_ibp0 ibp0 vss 20f
Ccw_ibp1 ibp1 vss 20f
.ends

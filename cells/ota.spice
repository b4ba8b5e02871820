* ota: PMOS-input folded cascode with gain-boosted NMOS cascodes and switched-capacitor CMFB
* Currents follow `python3 -m walltrack.sizing`: 2I0 300 uA, I1 200 uA, gm1 2 mS.
.subckt ota inp inn outp outn cms cmg vcmo vbp vbpc vbn vbnc p1 p2 prech pd pdb vdd vss

* input pair and tail
XM0 tail vbp vdd vdd sg13_lv_pmos w=480u l=0.6u ng=120   ; 2I0 = 300 uA, 7.5x the diode
XM1 fn inp tail tail sg13_lv_pmos w=60u l=0.3u ng=12     ; gm 2 mS near weak inversion, well on the source for headroom
XM2 fp inn tail tail sg13_lv_pmos w=60u l=0.3u ng=12

* folding sinks, fixed part and CMFB part
XM3a fp vbn vss vss sg13_lv_nmos w=176u l=1.5u ng=44     ; with M3b I0 + I1 = 350 uA, wide for 0.15 V of Vds at the low window edge
XM3b fp cmg vss vss sg13_lv_nmos w=26u l=0.5u ng=13      ; CMFB share, 30% of the sink, short so that its gate does not swamp Cc
XM4a fn vbn vss vss sg13_lv_nmos w=176u l=1.5u ng=44
XM4b fn cmg vss vss sg13_lv_nmos w=26u l=0.5u ng=13

* NMOS cascodes, gates driven by the booster
XM5 outp g5 fp vss sg13_lv_nmos w=96u l=0.3u ng=24      ; I1 = 200 uA, short L keeps the booster's load small
XM6 outn g6 fn vss sg13_lv_nmos w=96u l=0.3u ng=24

* booster reference, the folding node of an unboosted replica stack
XMR1 fold_ref vbn vss vss sg13_lv_nmos w=7.2u l=1.5u ng=2          ; 10 uA at the sinks' density
XMR2 replica_drain vbnc fold_ref vss sg13_lv_nmos w=8u l=0.5u ng=2  ; the old cascode's L and density, so the folding nodes stay where they were
XMR3 fold_ref_top fold_ref_top vdd vdd sg13_lv_pmos w=4u l=0.5u

* booster level shift
* The folding nodes sit near 0.2 V, too low for an NMOS gate, so PMOS
* followers lift them and the reference by the same Vsg.
XMF1 shift_p fp vss shift_p sg13_lv_pmos w=24u l=0.13u ng=6
XMF2 shift_n fn vss shift_n sg13_lv_pmos w=24u l=0.13u ng=6
XMF3 shift_ref fold_ref vss shift_ref sg13_lv_pmos w=12u l=0.13u ng=3   ; half size at half current

* booster amplifier, one tail for both sides and the reference
XMA1 g5 shift_p boost_tail vss sg13_lv_nmos w=24u l=0.5u ng=4
XMA2 g6 shift_n boost_tail vss sg13_lv_nmos w=24u l=0.5u ng=4
XMA3 ref_drain shift_ref boost_tail vss sg13_lv_nmos w=12u l=0.5u ng=2
XMA4 boost_tail vbn vss vss sg13_lv_nmos w=64.8u l=1.5u ng=18         ; 90 uA
XCg5 g5 vss cap_cmim w=10u l=10u                                       ; slows the booster to cut its noise above the loop bandwidth
XCg6 g6 vss cap_cmim w=10u l=10u

* booster loads, mirrored from the reference branch so that each side
* carries twice its current whatever the corner
XML1 boost_ref boost_ref deg_ref vdd sg13_lv_pmos w=28u l=0.5u ng=7
XRL1 vdd deg_ref vss rppd w=1u l=11.1u
XML2 g5 boost_ref deg_p vdd sg13_lv_pmos w=56u l=0.5u ng=14
XRL2 vdd deg_p vss rppd w=1u l=5.55u
XML3 g6 boost_ref deg_n vdd sg13_lv_pmos w=56u l=0.5u ng=14
XRL3 vdd deg_n vss rppd w=1u l=5.55u

* follower current sources
* Copies of vbp would sit in weak inversion and add more noise than the
* booster's own devices, so they mirror a resistor-degenerated unit instead.
XMU1 unit_drain vbn vss vss sg13_lv_nmos w=7.2u l=1.5u ng=2   ; 10 uA unit
XMU2 vbboost vbboost deg_unit vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRU deg_unit vdd vss rppd w=1u l=38.7u                      ; 0.1 V at 10 uA, 0.2 V at code 7 and wcs
XMS1 shift_p vbboost deg_shift_p vdd sg13_lv_pmos w=24u l=0.5u ng=6    ; 30 uA
XRS1 vdd deg_shift_p vss rppd w=1u l=12.9u
XMS2 shift_n vbboost deg_shift_n vdd sg13_lv_pmos w=24u l=0.5u ng=6
XRS2 vdd deg_shift_n vss rppd w=1u l=12.9u
XMS3 shift_ref vbboost deg_shift_ref vdd sg13_lv_pmos w=12u l=0.5u ng=3
XRS3 vdd deg_shift_ref vss rppd w=1u l=25.8u

* PMOS cascoded loads
XM7 outp vbpc dp vdd sg13_lv_pmos w=288u l=0.3u ng=72    ; wide, the upper stack has 0.29 V at the high window edge
XM8 outn vbpc dn vdd sg13_lv_pmos w=288u l=0.3u ng=72
XM9 dp vbp vdd vdd sg13_lv_pmos w=320u l=0.6u ng=80      ; I1 = 200 uA, 5x the diode
XM10 dn vbp vdd vdd sg13_lv_pmos w=320u l=0.6u ng=80

* bias network
XMBP pbx vbp vdd vdd sg13_lv_pmos w=64u l=0.6u ng=16     ; 40 uA from two bias sinks
XMBPX vbp vbpc pbx vdd sg13_lv_pmos w=58u l=0.3u ng=14    ; cascode, holds MBP at the Vds of M9
XMBPC vbpc vbpc vdd vdd sg13_lv_pmos w=5u l=0.5u         ; 20 uA, splits the upper stack between M9 and M7
XMBN nbx vbn vss vss sg13_lv_nmos w=14.4u l=1.5u ng=4    ; 20 uA at the sinks' density
XMBNX vbn vbnc nbx vss sg13_lv_nmos w=16u l=0.5u         ; cascode, holds MBN at the Vds of M3a
XMBNC vbnc vbnc vss vss sg13_lv_nmos w=2u l=1u           ; 20 uA, sets the folding-node level through the booster reference

* bias decoupling
* The tail, the loads and the sinks couple every hold step into their gates
* (3 pF on vbp) through Cgd, and the 20 uA diodes take 5 ns to pull them
* back, which left a 2 mV creep in the held output. About 1 pF on each bias
* line cuts the kick to a tenth.
XCdbp vdd vbp cap_cmim w=25u l=25u
XCdbpc vdd vbpc cap_cmim w=25u l=25u
XCdbn vbn vss cap_cmim w=25u l=25u
XCdbnc vbnc vss cap_cmim w=25u l=25u

* CMFB level, a replica of M3b at its share of the sink
* M3b is short and sits near weak inversion, so vbn would not give it its
* share at every corner. Its own diode sets the level that Cr refreshes to.
XMBCP vbncm vbp vdd vdd sg13_lv_pmos w=32u l=0.6u ng=8   ; 20 uA from the tail's bias
XMBCC vbncm vbnc cmx vss sg13_lv_nmos w=16u l=0.5u       ; M5 density, puts cmx where the folding node sits
XMBCM cmx vbncm vss vss sg13_lv_nmos w=4.5u l=0.5u       ; near M3b density, trimmed to put the operating point on vcmo

* CMFB sense capacitors
XCcp outp cms cap_cmim w=6.3u l=6.3u                     ; 60 fF
XCcn outn cms cap_cmim w=6.3u l=6.3u

* CMFB refresh capacitors, charged to vcmo - vbncm in hold, across Cc in track
XCrp rop ros cap_cmim w=4.4u l=4.4u                      ; 30 fF, half of Cc
XCrn ron ros2 cap_cmim w=4.4u l=4.4u
XSr1 rop p2 vcmo vss sg13_lv_nmos w=1u l=0.5u            ; long L conducts at mid-supply in ss_cold
XSr2 ros p2 vbncm vss sg13_lv_nmos w=1u l=0.13u
XSr3 rop p1 outp vss sg13_lv_nmos w=1u l=0.5u
XSr4 ros p1 cms vss sg13_lv_nmos w=1u l=0.13u
XSr5 ron p2 vcmo vss sg13_lv_nmos w=1u l=0.5u
XSr6 ros2 p2 vbncm vss sg13_lv_nmos w=1u l=0.13u
XSr7 ron p1 outn vss sg13_lv_nmos w=1u l=0.5u
XSr8 ros2 p1 cms vss sg13_lv_nmos w=1u l=0.13u

* precharge of Cc at start-up
XPc1 outp prech vcmo vss sg13_lv_nmos w=2u l=0.5u
XPc2 outn prech vcmo vss sg13_lv_nmos w=2u l=0.5u
XPc3 cms prech vbncm vss sg13_lv_nmos w=1u l=0.13u

* power-down clamps
XMpd1 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd2 vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd3 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd4 vbnc pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd5 cmg pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd19 vbncm pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd6 g5 pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd7 g6 pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd8 shift_p pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpd9 shift_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpd10 shift_ref pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpd11 boost_tail pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpd12 fold_ref pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpd13 fold_ref_top pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpd14 boost_ref pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpd15 vbboost pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Each NMOS under a node that is clamped to vdd gets a series switch, so that
* it leaks as a stack of two off devices.
XMpd16 fold_ref_top pdb replica_drain vss sg13_lv_nmos w=2u l=0.13u
XMpd17 boost_ref pdb ref_drain vss sg13_lv_nmos w=4u l=0.13u
XMpd18 vbboost pdb unit_drain vss sg13_lv_nmos w=2u l=0.13u

* wire loads
Ccw_outp outp vss 10f
Ccw_outn outn vss 10f
Ccw_fp fp vss 5f
Ccw_fn fn vss 5f
Ccw_tail tail vss 5f
Ccw_cms cms vss 3f
Ccw_g5 g5 vss 5f
Ccw_g6 g6 vss 5f
Ccw_shift_p shift_p vss 10f
Ccw_shift_n shift_n vss 10f
Ccw_shift_ref shift_ref vss 10f
Ccw_boost_tail boost_tail vss 3f
Ccw_boost_ref boost_ref vss 3f
Ccw_fold_ref fold_ref vss 3f
Ccw_vbboost vbboost vss 5f
.ends ota

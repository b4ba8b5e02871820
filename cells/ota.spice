* ota: PMOS-input folded cascode with switched-capacitor CMFB
* Currents and the damping follow `python3 -m walltrack.sizing`: 2I0 300 uA,
* I1 200 uA, gm1 2 mS, folding pole near 3x the loop's unity-gain frequency.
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

* NMOS cascodes
XM5 outp vbnc fp vss sg13_lv_nmos w=160u l=0.5u ng=40    ; I1 = 200 uA
XM6 outn vbnc fn vss sg13_lv_nmos w=160u l=0.5u ng=40

* PMOS cascoded loads
XM7 outp vbpc dp vdd sg13_lv_pmos w=288u l=0.3u ng=72    ; wide, the upper stack has 0.29 V at the high window edge
XM8 outn vbpc dn vdd sg13_lv_pmos w=288u l=0.3u ng=72
XM9 dp vbp vdd vdd sg13_lv_pmos w=320u l=0.6u ng=80      ; I1 = 200 uA, 5x the diode
XM10 dn vbp vdd vdd sg13_lv_pmos w=320u l=0.6u ng=80

* folding-node capacitance
* MIM at each folding node brings the pole down to about 3x the loop's
* unity-gain frequency, so the hold loop settles underdamped (damping 0.88
* in unity feedback at tt).
XC2p fp vss cap_cmim w=14u l=14u
XC2n fn vss cap_cmim w=14u l=14u

* bias network
XMBP pbx vbp vdd vdd sg13_lv_pmos w=64u l=0.6u ng=16     ; 40 uA from two bias sinks
XMBPX vbp vbpc pbx vdd sg13_lv_pmos w=58u l=0.3u ng=14    ; cascode, holds MBP at the Vds of M9
XMBPC vbpc vbpc vdd vdd sg13_lv_pmos w=5u l=0.5u         ; 20 uA, splits the upper stack between M9 and M7
XMBN nbx vbn vss vss sg13_lv_nmos w=14.4u l=1.5u ng=4    ; 20 uA at the sinks' density
XMBNX vbn vbnc nbx vss sg13_lv_nmos w=16u l=0.5u         ; cascode, holds MBN at the Vds of M3a
XMBNC vbnc vbnc vss vss sg13_lv_nmos w=2u l=1u           ; 20 uA, splits the lower stack between M3 and M5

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
XMpd6 vbncm pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends ota

* ota: folded cascode with gain-boosted PMOS cascodes and switched-capacitor CMFB
.subckt ota inp inn outp outn cms cmg vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd vss

* tail and input pair
XM0 tail vbt vdd vdd sg13_lv_pmos w=250u l=0.5u ng=50         ; 2I0 = 500 uA, 6.25x the tail diode
XM1 fn inp tail tail sg13_lv_pmos w=560u l=0.2u ng=56         ; gm/Id near 20 for gain and noise, short to keep Cgg near 0.35 pF for beta
XM2 fp inn tail tail sg13_lv_pmos w=560u l=0.2u ng=56

* folding sinks
XM3 fp vbn vss vss sg13_lv_nmos w=490u l=2.5u ng=49           ; I0 + I1 = 570 uA, long for the folding node's resistance
XM4 fn vbn vss vss sg13_lv_nmos w=490u l=2.5u ng=49

* NMOS cascodes
XM5 outp vbnc fp vss sg13_lv_nmos w=400u l=0.5u ng=40         ; I1 = 320 uA, L 0.5 keeps the folding pole above 2.5x the crossover
XM6 outn vbnc fn vss sg13_lv_nmos w=400u l=0.5u ng=40

* gain-boosted PMOS cascodes
XM7 outp gp dp vdd sg13_lv_pmos w=240u l=0.13u ng=24          ; short, its gate is the booster's load; wide for the booster's headroom at ss_hot
XM8 outn gn dn vdd sg13_lv_pmos w=240u l=0.13u ng=24

* loads, a fixed quarter and three quarters under CMFB
XM9 dp vbp vdd vdd sg13_lv_pmos w=100u l=0.4u ng=10           ; 80 uA, a copy of the load diode
XM10 dn vbp vdd vdd sg13_lv_pmos w=100u l=0.4u ng=10
XM9c dp cmg vdd vdd sg13_lv_pmos w=300u l=0.4u ng=30          ; 240 uA under CMFB, at the diode's density so that vbp is its level
XM10c dn cmg vdd vdd sg13_lv_pmos w=300u l=0.4u ng=30

* boosters, one per side, each with its own reference input
XBp gp dp refp vbb vbbc vbq vdd vss booster
XBn gn dn refn vbb vbbc vbq vdd vss booster
XRrp ref refp vdd rppd w=0.5u l=20u                            ; 10 kohm, keeps each booster's kicks off the other, over an n-well at vdd
XRrn ref refn vdd rppd w=0.5u l=20u

* output load
* The resistor in series puts a zero near 1 GHz, which keeps the phase margin
* at the top codes, where the input pair's gm outgrows the folding pole.
XCLp clp vss cap_cmim w=22u l=22u                              ; 0.73 pF, with Cc and Cs the load is twice the first cut's; 0.6 pF left 59 deg at ff_hot code 7
XCLn cln vss cap_cmim w=22u l=22u
XRzp outp clp vss rppd w=2u l=1.7u                             ; 250 ohm
XRzn outn cln vss rppd w=2u l=1.7u

* tail diode
XMBT vbt vbt vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8             ; 80 uA line

* load diode, cascoded so that it sits at the loads' Vds; its drain ref is the boosters' level
XMBP ref vbp vdd vdd sg13_lv_pmos w=100u l=0.4u ng=10            ; 80 uA line at the loads' density
XMBPX vbp vbpg ref vdd sg13_lv_pmos w=100u l=0.4u ng=10          ; same L as MBP so that ref tracks the loads' Vdsat
XMBG vbpg vbpg vdd vdd sg13_lv_pmos w=3.5u l=0.4u               ; 20 uA, sized for Vdsat + 20 to 40 mV across MBP at the ss corners
XMBGN vbpg vbq vss vss sg13_lv_nmos w=10u l=0.3u ng=2          ; 20 uA

* sink diode, cascoded so that it sits at the sinks' Vds
* The sinks put about 15 pF on vbn. The line's 80 uA alone would bring it
* back from power-down in some 150 ns, so three times as much again comes
* from the tail line and the diode is four times as wide.
XMBN nbx vbn vss vss sg13_lv_nmos w=280u l=2.5u ng=28          ; 320 uA at the sinks' density
XMBNX vbn vbnc nbx vss sg13_lv_nmos w=400u l=0.5u ng=40        ; at M5's density, so nbx follows the folding node
XMBNT vbn vbt vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24         ; 240 uA, 3x the tail diode

* cascode gate: a copy of M5 over a triode device
XMNC1 vbnc vbnc ncx vss sg13_lv_nmos w=100u l=0.5u ng=10        ; 80 uA line at M5's density
XMNC2 ncx vbnc vss vss sg13_lv_nmos w=5u l=0.25u               ; triode, puts the folding node near the sinks' Vdsat + 60 mV

* booster bias
XMBB vbb vbb vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8             ; 80 uA line
XMQP vbq vbb vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4            ; 40 uA
XMQ vbq vbq vss vss sg13_lv_nmos w=20u l=0.3u ng=4             ; 40 uA, sets the booster tails
XMQC vbbc vbbc vdd vdd sg13_lv_pmos w=1u l=1u                   ; 10 uA, dense, leaves about 0.2 V across the booster sources
XMQCN vbbc vbq vss vss sg13_lv_nmos w=5u l=0.3u                 ; 10 uA

* CMFB sense capacitors
XCcp outp cms cap_cmim w=14u l=14u                             ; 290 fF; the gates of M9c and M10c on cms divide the sense above DC, the CM loop keeps 88 deg
XCcn outn cms cap_cmim w=14u l=14u

* CMFB refresh capacitors, charged to vcmo - vbp in hold, across Cc in track
* Cr at twice Cc takes two thirds of Cc's error off in each track, so the
* output common mode left by the precharge has gone two periods after it. Cr
* is off the outputs in hold.
XCrp rop ros cap_cmim w=20u l=20u                              ; 590 fF
XCrn ron ros2 cap_cmim w=20u l=20u
XSr1 rop p2 vcmo vss sg13_lv_nmos w=4u l=0.5u                  ; long L conducts at mid-supply in ss_cold; 1 um left Cr a few mV short of Cc after a track
XSr3 rop p1 outp vss sg13_lv_nmos w=4u l=0.5u
XSr5 ron p2 vcmo vss sg13_lv_nmos w=4u l=0.5u
XSr7 ron p1 outn vss sg13_lv_nmos w=4u l=0.5u

* The plates on vbp and cms sit 0.55 to 0.75 V up, where neither device
* alone conducts well at every corner, so these are transmission gates. The
* PMOS halves take local inverses of p1 and p2.
XSr2 ros p2 vbp vss sg13_lv_nmos w=2u l=0.5u                   ; long L for the lower threshold
XSr2p ros p2l vbp vdd sg13_lv_pmos w=2u l=0.13u
XSr4 ros p1 cms vss sg13_lv_nmos w=2u l=0.5u
XSr4p ros p1l cms vdd sg13_lv_pmos w=2u l=0.13u
XSr6 ros2 p2 vbp vss sg13_lv_nmos w=2u l=0.5u
XSr6p ros2 p2l vbp vdd sg13_lv_pmos w=2u l=0.13u
XSr8 ros2 p1 cms vss sg13_lv_nmos w=2u l=0.5u
XSr8p ros2 p1l cms vdd sg13_lv_pmos w=2u l=0.13u
XIr1n p1l p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIr1p p1l p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIr2n p2l p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIr2p p2l p2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge of Cc at start-up
* The outputs are precharged to a divider of the OTA's own rather than to
* vcmo. The OTA is not regulated while prech is high and drives some 10 uA
* into each output, which would pull the bias block's 11 kohm vcmo tens of
* mV off and leave Cc as far off after precharge.
XSpp pt prechb vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10        ; about 30 ohm, as XSpn, so that pm stays at vdd/2
XRpa pt pm vss rppd w=2u l=3.7u                                ; 500 ohm, vdd/2 from 250 ohm during precharge; at 500 ohm the OTA pulled it 10 mV low
XRpb pm pn vss rppd w=2u l=3.7u
XSpn pn prech vss vss sg13_lv_nmos w=40u l=0.13u ng=4            ; about 30 ohm, matched to XSpp; L 0.13 leaks less than 0.5 here
XPc1 outp prech pm vss sg13_lv_nmos w=20u l=0.5u ng=4          ; long L conducts at mid-supply in ss_cold
XPc2 outn prech pm vss sg13_lv_nmos w=20u l=0.5u ng=4
XPc3 cms prech vbp vss sg13_lv_nmos w=10u l=0.5u ng=2          ; 2 um could not pull cms back within the precharge at ss_cold
XPc4 cms prechb vbp vdd sg13_lv_pmos w=10u l=0.5u ng=2         ; the outputs lift cms above vdd at release, where only a PMOS conducts
* Half-size dummies take back the channel charge that XPc3 and XPc4 leave
* on cms when the precharge ends, which shifted the output common mode
* some 10 mV at ff, 1.08 V, 85 C.
XPc3d cms prechb cms vss sg13_lv_nmos w=5u l=0.5u
XPc4d cms prech cms vdd sg13_lv_pmos w=5u l=0.5u
XIpn prechb prech vss vss sg13_lv_nmos w=1u l=0.13u             ; local inverter for XPc4, which loads it with 10 fF
XIpp prechb prech vdd vdd sg13_lv_pmos w=2u l=0.13u

* power-down clamps
* The booster outputs and the lines vbpg and vbbc are left unclamped. A
* clamp to vdd there fed 0.1 to 0.3 uA each into the NMOS below at ff_hot.
XMpd1 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd2 vbt pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd3 vbb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd6 cmg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd9 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd10 vbnc pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpd11 vbq pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends ota

* Booster of one PMOS cascode: NMOS-input folded cascode, since its input
* sits near vdd - 0.2 V and its output near 0.2 to 0.5 V.
.subckt booster out in ref vbb vbbc vbq vdd vss
XMA1 f1 in t vss sg13_lv_nmos w=20u l=0.15u ng=4               ; 30 uA, near weak inversion for gm
XMA2 f2 ref t vss sg13_lv_nmos w=20u l=0.15u ng=4
XMAT t vbq vss vss sg13_lv_nmos w=30u l=0.3u ng=6              ; 60 uA, 1.5x MQ
XMS1 f1 vbb vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6             ; 60 uA, short for a fast folding node
XMS2 f2 vbb vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6
XMC1 out vbbc f1 vdd sg13_lv_pmos w=10u l=0.15u ng=2           ; 30 uA
XMC2 x vbbc f2 vdd sg13_lv_pmos w=10u l=0.15u ng=2
XML1 x x vss vss sg13_lv_nmos w=20u l=0.3u ng=4                ; low Vdsat, the output falls to 0.15 V at ss_hot code 7
XML2 out x vss vss sg13_lv_nmos w=20u l=0.3u ng=4

.ends booster

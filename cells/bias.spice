* bias: constant-gm reference, start-up, segmented 3-bit trim and vcmo

.subckt bias trim0 trim1 trim2 pd pdb ibn0 ibn1 ibn2 ibp0 ibp1 vcmo vdd vss

* beta multiplier
XMP1 pa vbp vdd vdd sg13_lv_pmos w=4u l=0.25u ng=4 ; 1u/0.25u fingers are the unit of every PMOS copy, low density for headroom at 1.08 V
XMP1C vbp vcpb pa vdd sg13_lv_pmos w=8u l=0.25u ng=8 ; cascode at half the density of XMP1
XRP vbp vcpb vss rppd w=1u l=25u ; 6.5 kOhm, sets the Vsd of XMP1 and of the PMOS feed
XRP2 vcpb vcpb2 vss rppd w=1u l=30u ; equal to XR1, so XMP2 sits at the Vsd of XMP1
XMN1C vcpb2 q2 n1 vss sg13_lv_nmos w=6u l=0.5u ng=2 ; equal to XMN2C
XMN1 n1 n2 fc1 vss sg13_lv_nmos w=6u l=0.5u ng=2 ; equal to XMN2
XMFC1 fc1 pdb vss vss sg13_lv_nmos w=1u l=0.13u ; footer, 1 um per 16 uA
XMP2 pb vbp nr vdd sg13_lv_pmos w=32u l=0.25u ng=32 ; K = 8
XR1 vdd nr vss rppd w=1u l=30u ; 7.8 kOhm sets 16 uA per branch at tt
XMP2C q2 vcpb2 pb vdd sg13_lv_pmos w=8u l=0.25u ng=8 ; equal to XMP1C
XRN q2 n2 vss rppd w=1u l=28u ; 7.3 kOhm, holds the NMOS mirror just out of triode without a bias branch
XMN2C n2 q2 n3 vss sg13_lv_nmos w=6u l=0.5u ng=2 ; at L 0.25 the cascode gain was too low and the core moved 17% over the supply range
XMN2 n3 n2 fc2 vss sg13_lv_nmos w=6u l=0.5u ng=2 ; unit of the NMOS feed
XMFC2 fc2 pdb vss vss sg13_lv_nmos w=1u l=0.13u

* start-up
* pd presets s high, so the injector starts pulling at the release itself
* instead of after a slow pull-up. The detector then clears s within a few
* nanoseconds and the weak pull-up only matters if the core ever collapses.
XMSP s pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; preset
XMSU s vss vdd vdd sg13_lv_pmos w=0.15u l=6u ; weak pull-up, under 1.2 uA
XMSD s n2 sd vss sg13_lv_nmos w=3u l=0.5u ; detector, half of XMN2 at its length, sinks several times the pull-up
XMSDF sd pdb vss vss sg13_lv_nmos w=1u l=0.13u ; stops the detector leaking from the preset in power-down
XMSI vcpb2 s si vss sg13_lv_nmos w=0.5u l=0.5u ; injector, weak enough not to drive the core past its level by itself
XMSF si pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
* The conducting core leaves s low. The DC solution starts there, since
* from every node at 0 V Newton's steps may not leave the zero-current state
* (seen at code 0 at ss_cold). The solution itself stays: with pd high, s
* goes to vdd.
.nodeset v(s)=0

* start-up boost
* While s is still high after the release, nt is pulled up and ptp down
* through resistors, so both lines leave the rails within a few ns instead
* of slewing on their feeds, and the segment outputs reach the OTA's diodes
* at several times their current. The detector ends the boost when the core
* conducts.
XLBA boostb s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; boost = s and pdb
XLBB boostb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLBC boostb s lbx vss sg13_lv_nmos w=0.5u l=0.13u
XLBD lbx pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XLBE boost boostb vdd vdd sg13_lv_pmos w=2u l=0.13u
XLBF boost boostb vss vss sg13_lv_nmos w=1u l=0.13u
XBN boostn boostb vdd vdd sg13_lv_pmos w=2u l=0.13u ; narrow, since it leaks with vdd across it in power-down
XRBN boostn nt vss rppd w=1u l=8u ; with the switch, a few hundred uA into the NMOS line's diode
XBP boostp boost vss vss sg13_lv_nmos w=1u l=0.13u
XRBP ptp boostp vss rppd w=1u l=6u ; and out of the PMOS line's diode

* feeds of the two distribution lines
XMFP fp vbp vdd vdd sg13_lv_pmos w=10u l=0.25u ng=10 ; 2.5 times XMP1, 40 uA at tt
XMFPC vcn vcpb fp vdd sg13_lv_pmos w=20u l=0.25u ng=20 ; as XMP1C
XMFNC vcp q2 fm vss sg13_lv_nmos w=15u l=0.5u ng=5 ; 2.5 XMN2C
XMFNB fm n2 ffn vss sg13_lv_nmos w=15u l=0.5u ng=5 ; 2.5 XMN2, 40 uA at tt, kept small because its gates slow the core
XMFF ffn pdb vss vss sg13_lv_nmos w=2.5u l=0.13u

* NMOS line
* The feed enters at vcn and XRLN drops about 0.2 V down to nt, which sets
* the drain of every bottom device near 0.2 V without a replica branch.
XRLN vcn nt vss rppd w=1u l=19u ; 5 kOhm
XMNCI nt vcn nci vss sg13_lv_nmos w=24u l=0.75u ng=3 ; three half units of the sink cascode
XMNBI nci nt nfi vss sg13_lv_nmos w=24u l=0.5u ng=3 ; three half units of the sink bottom device
XMNFI nfi pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; three half units of the sink footer

* PMOS line
XRLP ptp vcp vss rppd w=1u l=19u ; 5 kOhm
XMPHI phi pd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 ; three half units of the source header, fingers as wide as the outputs'
XMPBI pci ptp phi vdd sg13_lv_pmos w=33.6u l=0.35u ng=3 ; three half units of the source bottom device
XMPCI ptp vcp pci vdd sg13_lv_pmos w=33.6u l=0.35u ng=3 ; three half units of the source cascode

* trim enables, en = trim and pdb
XLA0 enb0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic at minimum size, static
XLB0 enb0 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLC0 enb0 trim0 lx0 vss sg13_lv_nmos w=0.5u l=0.13u
XLD0 lx0 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XLE0 en0 enb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XLF0 en0 enb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XLA1 enb1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLB1 enb1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLC1 enb1 trim1 lx1 vss sg13_lv_nmos w=0.5u l=0.13u
XLD1 lx1 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XLE1 en1 enb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XLF1 en1 enb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XLA2 enb2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLB2 enb2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLC2 enb2 trim2 lx2 vss sg13_lv_nmos w=0.5u l=0.13u
XLD2 lx2 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XLE2 en2 enb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XLF2 en2 enb2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* segment gates
* A switched-off segment has both gates at its rail. Its footer or header
* is off too, so the nodes inside the stack never charge from the output
* after the release, which gave a 0.1% tail of several hundred ns.
* Only the pass device that sits with a reverse Vgs in the off state grows
* with its segment (the PMOS on the NMOS side, the NMOS on the PMOS side).
* The other one has Vgs = 0 when off and leaks at ff_hot, and at the
* larger sizes that leakage bent the trim law by 0.3%.
XSN0 gn0 en0 nt vss sg13_lv_nmos w=2u l=0.13u ; passes nt near 0.3 V, carries gate charge only
XSND0 gn0 enb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSCN0 cn0 en0 vcn vss sg13_lv_nmos w=2u l=0.13u ; transmission gate, vcn reaches 0.55 V at ss_cold
XSCNP0 cn0 enb0 vcn vdd sg13_lv_pmos w=4u l=0.13u
XSCND0 cn0 enb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSP0 gp0 enb0 ptp vdd sg13_lv_pmos w=4u l=0.13u ; transmission gate, ptp sits mid-supply
XSPN0 gp0 en0 ptp vss sg13_lv_nmos w=2u l=0.5u ; L 0.5 conducts 16 times better than 0.13 at 0.55 V at ss_cold
XSPU0 gp0 en0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSCP0 cp0 en0 vcp vss sg13_lv_nmos w=2u l=0.5u
XSCPP0 cp0 enb0 vcp vdd sg13_lv_pmos w=4u l=0.13u
XSCPU0 cp0 en0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSN1 gn1 en1 nt vss sg13_lv_nmos w=2u l=0.13u
XSND1 gn1 enb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSCN1 cn1 en1 vcn vss sg13_lv_nmos w=2u l=0.13u
XSCNP1 cn1 enb1 vcn vdd sg13_lv_pmos w=8u l=0.13u
XSCND1 cn1 enb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSP1 gp1 enb1 ptp vdd sg13_lv_pmos w=4u l=0.13u
XSPN1 gp1 en1 ptp vss sg13_lv_nmos w=4u l=0.5u
XSPU1 gp1 en1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSCP1 cp1 en1 vcp vss sg13_lv_nmos w=4u l=0.5u
XSCPP1 cp1 enb1 vcp vdd sg13_lv_pmos w=4u l=0.13u
XSCPU1 cp1 en1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSN2 gn2 en2 nt vss sg13_lv_nmos w=2u l=0.13u
XSND2 gn2 enb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSCN2 cn2 en2 vcn vss sg13_lv_nmos w=2u l=0.13u
XSCNP2 cn2 enb2 vcn vdd sg13_lv_pmos w=16u l=0.13u
XSCND2 cn2 enb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSP2 gp2 enb2 ptp vdd sg13_lv_pmos w=4u l=0.13u
XSPN2 gp2 en2 ptp vss sg13_lv_nmos w=8u l=0.5u
XSPU2 gp2 en2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSCP2 cp2 en2 vcp vss sg13_lv_nmos w=8u l=0.5u
XSCPP2 cp2 enb2 vcp vdd sg13_lv_pmos w=4u l=0.13u
XSCPU2 cp2 en2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sinks, (code + 2) units of 26.7 uA
* ibn0, half unit: footer 2u/0.13u, bottom 8u/0.5u, cascode 8u/0.75u
XMNF0f nf0f pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; fixed, four half units
XMNB0f nc0f nt nf0f vss sg13_lv_nmos w=32u l=0.5u ng=4 ; Vdsat near 0.13 V, L 0.5 as a compromise of compliance and gate area
XMNC0f ibn0 vcn nc0f vss sg13_lv_nmos w=32u l=0.75u ng=4 ; L 0.75 for output resistance
XMNF0a nf0a en0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; trim0, two half units
XMNB0a nc0a gn0 nf0a vss sg13_lv_nmos w=16u l=0.5u ng=2
XMNC0a ibn0 cn0 nc0a vss sg13_lv_nmos w=16u l=0.75u ng=2
XMNF0b nf0b en1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; trim1, four half units
XMNB0b nc0b gn1 nf0b vss sg13_lv_nmos w=32u l=0.5u ng=4
XMNC0b ibn0 cn1 nc0b vss sg13_lv_nmos w=32u l=0.75u ng=4
XMNF0c nf0c en2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; trim2, eight half units
XMNB0c nc0c gn2 nf0c vss sg13_lv_nmos w=64u l=0.5u ng=8
XMNC0c ibn0 cn2 nc0c vss sg13_lv_nmos w=64u l=0.75u ng=8
* ibn1
XMNF1f nf1f pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNB1f nc1f nt nf1f vss sg13_lv_nmos w=32u l=0.5u ng=4
XMNC1f ibn1 vcn nc1f vss sg13_lv_nmos w=32u l=0.75u ng=4
XMNF1a nf1a en0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNB1a nc1a gn0 nf1a vss sg13_lv_nmos w=16u l=0.5u ng=2
XMNC1a ibn1 cn0 nc1a vss sg13_lv_nmos w=16u l=0.75u ng=2
XMNF1b nf1b en1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNB1b nc1b gn1 nf1b vss sg13_lv_nmos w=32u l=0.5u ng=4
XMNC1b ibn1 cn1 nc1b vss sg13_lv_nmos w=32u l=0.75u ng=4
XMNF1c nf1c en2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMNB1c nc1c gn2 nf1c vss sg13_lv_nmos w=64u l=0.5u ng=8
XMNC1c ibn1 cn2 nc1c vss sg13_lv_nmos w=64u l=0.75u ng=8
* ibn2
XMNF2f nf2f pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNB2f nc2f nt nf2f vss sg13_lv_nmos w=32u l=0.5u ng=4
XMNC2f ibn2 vcn nc2f vss sg13_lv_nmos w=32u l=0.75u ng=4
XMNF2a nf2a en0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNB2a nc2a gn0 nf2a vss sg13_lv_nmos w=16u l=0.5u ng=2
XMNC2a ibn2 cn0 nc2a vss sg13_lv_nmos w=16u l=0.75u ng=2
XMNF2b nf2b en1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNB2b nc2b gn1 nf2b vss sg13_lv_nmos w=32u l=0.5u ng=4
XMNC2b ibn2 cn1 nc2b vss sg13_lv_nmos w=32u l=0.75u ng=4
XMNF2c nf2c en2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMNB2c nc2c gn2 nf2c vss sg13_lv_nmos w=64u l=0.5u ng=8
XMNC2c ibn2 cn2 nc2c vss sg13_lv_nmos w=64u l=0.75u ng=8

* sources, (code + 2) units of 26.7 uA
* ibp0, half unit: header 4u/0.13u, bottom 11.2u/0.35u, cascode 11.2u/0.35u
XMPH0f ph0f pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; fixed, four half units
XMPB0f pc0f ptp ph0f vdd sg13_lv_pmos w=44.8u l=0.35u ng=4 ; low density for headroom at vdd - 0.3 V
XMPC0f ibp0 vcp pc0f vdd sg13_lv_pmos w=44.8u l=0.35u ng=4 ; PMOS keeps a high output resistance at short L
XMPH0a ph0a enb0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; trim0, two half units
XMPB0a pc0a gp0 ph0a vdd sg13_lv_pmos w=22.4u l=0.35u ng=2
XMPC0a ibp0 cp0 pc0a vdd sg13_lv_pmos w=22.4u l=0.35u ng=2
XMPH0b ph0b enb1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; trim1, four half units
XMPB0b pc0b gp1 ph0b vdd sg13_lv_pmos w=44.8u l=0.35u ng=4
XMPC0b ibp0 cp1 pc0b vdd sg13_lv_pmos w=44.8u l=0.35u ng=4
XMPH0c ph0c enb2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; trim2, eight half units
XMPB0c pc0c gp2 ph0c vdd sg13_lv_pmos w=89.6u l=0.35u ng=8
XMPC0c ibp0 cp2 pc0c vdd sg13_lv_pmos w=89.6u l=0.35u ng=8
* ibp1
XMPH1f ph1f pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMPB1f pc1f ptp ph1f vdd sg13_lv_pmos w=44.8u l=0.35u ng=4
XMPC1f ibp1 vcp pc1f vdd sg13_lv_pmos w=44.8u l=0.35u ng=4
XMPH1a ph1a enb0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMPB1a pc1a gp0 ph1a vdd sg13_lv_pmos w=22.4u l=0.35u ng=2
XMPC1a ibp1 cp0 pc1a vdd sg13_lv_pmos w=22.4u l=0.35u ng=2
XMPH1b ph1b enb1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMPB1b pc1b gp1 ph1b vdd sg13_lv_pmos w=44.8u l=0.35u ng=4
XMPC1b ibp1 cp1 pc1b vdd sg13_lv_pmos w=44.8u l=0.35u ng=4
XMPH1c ph1c enb2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMPB1c pc1c gp2 ph1c vdd sg13_lv_pmos w=89.6u l=0.35u ng=8
XMPC1c ibp1 cp2 pc1c vdd sg13_lv_pmos w=89.6u l=0.35u ng=8

* power-down clamps
XQ1 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clamps at minimum size, they carry no current
XQ2 vcpb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XQ2B vcpb2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XQ3 q2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ4 n2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ5 vcn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ6 nt pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ7 vcp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XQ8 ptp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* vcmo divider
* A switch at each end, of about equal resistance, keeps vcmo at vdd/2
* while 170 uA flows through them. In power-down both are off, which leaks
* less than one alone, and vcmo rests at vdd.
XMV vtop pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; drops about 10 mV at 170 uA
XRV1 vtop vcmo vss rppd w=2u l=27u
XRV2 vcmo vbot vss rppd w=2u l=27u ; 3.5 kOhm, so the refresh capacitors' kicks have gone by the end of hold
XMVn vbot pdb vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ; matches XMV's drop
XMVc vcmo pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XCV vcmo vss cap_cmim w=17u l=17u ; 0.45 pF against the CMFB kicks

* wire loads
Ccw_vbp vbp vss 10f
Ccw_vcpb vcpb vss 10f
Ccw_vcpb2 vcpb2 vss 10f
Ccw_q2 q2 vss 10f
Ccw_n2 n2 vss 10f
Ccw_s s vss 2f
Ccw_vcn vcn vss 30f
Ccw_nt nt vss 30f
Ccw_vcp vcp vss 30f
Ccw_ptp ptp vss 30f
Ccw_vcmo vcmo vss 20f
Ccw_vbot vbot vss 5f
Ccw_ibn0 ibn0 vss 20f
Ccw_ibn1 ibn1 vss 20f
Ccw_ibn2 ibn2 vss 20f
Ccw_ibp0 ibp0 vss 20f
Ccw_ibp1 ibp1 vss 20f
.ends bias

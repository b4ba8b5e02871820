* sampler: input switches, Cs, top-plate reset, bootstrapped flip switches, output short
.subckt sampler inp inn outp outn tp tn p1 p1e p2 p2b hold_off vdd vss

* sampling capacitors, top plate to the OTA
XCsp tp botp cap_cmim w=32.6u l=32.6u                   ; 1.6 pF, kT/C and beta
XCsn tn botn cap_cmim w=32.6u l=32.6u

* S1, input
XS1p botp p1 inp vss sg13_lv_nmos w=24u l=0.3u ng=4      ; 282 ohm at 0.5 V in ss_cold, L 0.3 has the lowest Vth
XS1n botn p1 inn vss sg13_lv_nmos w=24u l=0.3u ng=4

* S2, top plates to vss, opened first by p1e
XS2p tp p1e vss vss sg13_lv_nmos w=5u l=0.13u ng=2       ; 150 ohm in ss_cold
XS2n tn p1e vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* top plates to vss from power-down until run rises, so that the OTA's
* inputs sit where track puts them while the precharge holds its outputs.
* Left floating, they stood near 0.7 V and cut off the input pair, and the
* first track phase kicked vbp 10 mV through Cc and the precharge switch on
* cms. Held to the end of the precharge instead, they kept the OTA in its
* track state, whose imbalance pulled the precharged outputs 20 mV low at
* ss_hot, and the first samples after the precharge followed the common mode
* back up.
XS2sp tp hold_off vss vss sg13_lv_nmos w=2u l=0.13u       ; 0.7 ns with Cs and the OTA's input
XS2sn tn hold_off vss vss sg13_lv_nmos w=2u l=0.13u

* S3, flip
XS3p outp botp p2 p2b vdd vss flipswitch
XS3n outn botn p2 p2b vdd vss flipswitch

* S4, output short in track
XS4 outp p1 outn vss sg13_lv_nmos w=10u l=0.5u ng=2      ; 1.4 kohm at mid-supply in ss_cold

* wire loads
Ccw_tp tp vss 15f
Ccw_tn tn vss 15f
Ccw_botp botp vss 10f
Ccw_botn botn vss 10f
.ends sampler

* Bootstrapped NMOS. The gate sits one vdd above the output in hold, which
* no mid-supply transmission gate reaches at 1.08 V and -40 C.
.subckt flipswitch out bot p2 p2b vdd vss
XMs bot gate out vss sg13_lv_nmos w=8u l=0.13u ng=4      ; 180 ohm across the window in ss_cold, 16 fF of channel

* boost capacitor, charged to vdd in track
XCb top base cap_cmim w=11.5u l=11.5u                    ; 200 fF, 6x the gate node
XMcb base p2b vss vss sg13_lv_nmos w=1u l=0.13u               ; grounds the bottom plate in track, 200 fF in far less than 12 ns
XMct vdd gate top top sg13_lv_pmos w=1u l=0.13u          ; charges the top plate to vdd in track, well at the boosted node

* gate drive in hold
XMg top turn gate top sg13_lv_pmos w=2u l=0.13u           ; wider, it sets how fast the gate rises at hold start
XMturn top gate turn top sg13_lv_pmos w=1u l=0.13u        ; keeps XMg off in track; at 0.5 um mismatch at ss_cold let XMg fight the discharge and S3 missed every other hold
XMx1 turn p2 base vss sg13_lv_nmos w=2u l=0.13u           ; turns XMg on at hold start, against XMturn, while the bottom plate is still low
XMx2 turn gate base vss sg13_lv_nmos w=0.5u l=0.13u       ; holds it on once the bottom plate follows the output
XMb base gate out vss sg13_lv_nmos w=2u l=0.13u           ; bottom plate to the output, so the gate rides one vdd share above it

* gate discharge, cascoded since the gate reaches twice vdd
XMd1 gate vdd mid vss sg13_lv_nmos w=2u l=0.13u           ; keeps the boosted gate off XMd2
XMd2 mid p2b vss vss sg13_lv_nmos w=2u l=0.13u            ; discharges the gate when hold ends

Ccw_gate gate vss 3f
.ends flipswitch

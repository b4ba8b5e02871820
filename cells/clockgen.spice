* Clock phase generator of track_hold
.subckt clockgen clk run prech p1 p1b p1e p1eb p2 p2b p1c p2c hold_off vdd vss

* input gate, two cells in parallel for drive
Xblock1 clk_n clk run vdd vss sg13g2_nand2_2
Xblock2 clk_n clk run vdd vss sg13g2_nand2_2
Xtrack track clk_n vdd vss sg13g2_inv_2
Xhold hold clk_n run vdd vss sg13g2_and2_1

* hold request, falling edge stretched for the ADC's hold time
Xhold_delay1 hold_d1 hold vdd vss sg13g2_dlygate4sd3_1
Xhold_delay2 hold_late hold_d1 vdd vss sg13g2_dlygate4sd3_1
Xhold_request hold_request hold hold_late vdd vss sg13g2_or2_1

* p1e gate
* A NOR of own devices: it falls straight from clk_n, which sets the sampling
* instant, and rises only once p1 is up.
XMp1e_pa p1e_mid clk_n vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8
XMp1e_pb p1e p1_low p1e_mid vdd sg13_lv_pmos w=8.96u l=0.13u ng=8
XMp1e_na p1e clk_n vss vss sg13_lv_nmos w=5.92u l=0.13u ng=8
XMp1e_nb p1e p1_low vss vss sg13_lv_nmos w=5.92u l=0.13u ng=8
Xp1eb_drive p1eb track p1 vdd vss sg13g2_nand2_2
Xp1_sense p1_low p1 vdd vss sg13g2_inv_4

* p1, four stages behind p1e
Xp1_delay1 track_d1 track vdd vss sg13g2_inv_1
Xp1_delay2 track_late track_d1 vdd vss sg13g2_inv_2
Xp1_gate1 p1_n track_late p2_low_late vdd vss sg13g2_nand2_2
Xp1_gate2 p1_n track_late p2_low_late vdd vss sg13g2_nand2_2
Xp1_drive p1 p1_n vdd vss sg13g2_inv_16
Xp1b_buffer p1b_x p1_n vdd vss sg13g2_inv_2
Xp1b_drive p1b p1b_x vdd vss sg13g2_inv_8

* p2
Xp2_gate1 p2_n hold_request p1_low_late vdd vss sg13g2_nand2_2
Xp2_gate2 p2_n hold_request p1_low_late vdd vss sg13g2_nand2_2
Xp2_drive p2 p2_n vdd vss sg13g2_inv_8
Xp2b_gate p2b_n hold_request p1_low_late vdd vss sg13g2_nand2_2
Xp2b_buffer p2b_x p2b_n vdd vss sg13g2_inv_2
Xp2b_drive p2b p2b_x vdd vss sg13g2_inv_8

* refresh phases of the OTA's CMFB
* While prech is high they hold the refresh capacitors on vcmo and vbp (the
* p2 position). Toggled from the first period of run instead, they dragged
* vcmo some 30 mV and kicked vbp 5 to 10 mV, which outlasted the precharge
* at the ss corners. Held across Cc instead, they took the precharge
* divider's level and dragged vcmo 12 mV when the precharge ended. Gates
* from p1b and p2b keep their non-overlap near that of p1 and p2, and leave
* the load on p1_n and p2_n, which set the sampler's timing, as it was. Two
* in parallel for each phase hold the non-overlap under the refresh switches'
* 100 fF, where one left 0.04 ns of overlap at ff_hot.
Xp1c1 p1c p1b prech vdd vss sg13g2_nor2_2      ; p1 and not prech, 100 fF of switch gates
Xp1c2 p1c p1b prech vdd vss sg13g2_nor2_2
Xp2c1 p2c prech p2b vdd vss sg13g2_nand2b_2    ; p2 or prech
Xp2c2 p2c prech p2b vdd vss sg13g2_nand2b_2

* the sampler's top plates held at vss until run rises
Xhold_off hold_off run vdd vss sg13g2_inv_1    ; not run, 10 fF of switch gates

* non-overlap delays, taken from the output nets
Xr_p1_gap p1 p1_rc vss rppd w=0.5u l=8.8u
Xc_p1_gap p1_rc vss cap_cmim w=4.3u l=4.3u
Xp1_gap p1_low_late p1_rc vdd vss sg13g2_inv_2
Xr_p2_gap p2 p2_rc vss rppd w=0.5u l=8.8u
Xc_p2_gap p2_rc vss cap_cmim w=4.3u l=4.3u
Xp2_gap p2_low_late p2_rc vdd vss sg13g2_inv_2

* wire loads
Ccw_clk_n clk_n vss 3f
Ccw_track track vss 3f
Ccw_track_late track_late vss 1f
Ccw_hold hold vss 2f
Ccw_hold_late hold_late vss 1f
Ccw_hold_request hold_request vss 2f
Ccw_p1_low p1_low vss 2f
Ccw_p1_n p1_n vss 3f
Ccw_p1b_x p1b_x vss 2f
Ccw_p2_n p2_n vss 3f
Ccw_p2b_n p2b_n vss 1f
Ccw_p2b_x p2b_x vss 2f
Ccw_p1_low_late p1_low_late vss 2f
Ccw_p2_low_late p2_low_late vss 2f
Ccw_p1 p1 vss 5f
Ccw_p1b p1b vss 5f
Ccw_p1e p1e vss 5f
Ccw_p1eb p1eb vss 3f
Ccw_p2 p2 vss 5f
Ccw_p2b p2b vss 5f
Ccw_p1c p1c vss 5f
Ccw_p2c p2c vss 5f
Ccw_hold_off hold_off vss 3f

* Without a start point ngspice loses the operating point at ss_cold (gmin
* and source stepping end in NaN), so the outputs get one.
.nodeset v(p1)=0 v(p1e)=0 v(p2)=0
.ends

* track_hold: top level and its analog core

* Everything but the sequencer. Block benches that run long at a 10 ps step
* drive run and prech themselves and use this level.
.subckt track_hold_core inp inn outp outn clk pd run prech trim0 trim1 trim2 vdd vss
Xpdb pdb pd vdd vss sg13g2_inv_1
Xclockgen clk run prech p1 p1b p1e p1eb p2 p2b p1c p2c hold_off vdd vss clockgen
Xbias trim0 trim1 trim2 pd pdb vbp vbt vbb vbn vbnc vcmo vdd vss bias

* the top plate of each side's Cs returns to the opposite OTA input
Xsampler inp inn outp outn tp tn p1 p1e p2 p2b hold_off vdd vss sampler
Xota tn tp outp outn cmfb cmfb vcmo vbp vbt vbb vbn vbnc p1c p2c prech pd pdb vdd vss ota
.ends track_hold_core

.subckt track_hold inp inn outp outn clk pd trim0 trim1 trim2 ready vdd vss
Xsequencer clk pd run prech ready vdd vss sequencer
Xcore inp inn outp outn clk pd run prech trim0 trim1 trim2 vdd vss track_hold_core
.ends track_hold

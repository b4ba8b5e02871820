* track_hold: top level
.subckt track_hold inp inn outp outn clk pd trim0 trim1 trim2 ready vdd vss
Xpdb pdb pd vdd vss sg13g2_inv_1

Xsequencer clk pd run prech ready vdd vss sequencer
Xclockgen clk run p1 p1b p1e p1eb p2 p2b vdd vss clockgen
Xbias trim0 trim1 trim2 pd pdb vbp vbpc vbp vbn vbnc vcmo vdd vss bias

* the top plate of each side's Cs returns to the opposite OTA input
Xsampler inp inn outp outn tp tn p1 p1e p2 p2b vdd vss sampler
Xota tn tp outp outn cmfb cmfb vcmo vbp vbpc vbn vbnc p1 p2 prech pd pdb vdd vss ota
.ends track_hold

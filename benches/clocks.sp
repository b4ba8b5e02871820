* clocks: clockgen phases, non-overlap, hold start and output hold time, with the switch loads
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 12.4n 25n)
Rclk clk_source clk 50
Vrun run_source 0 pwl(0 0 35.45n 0 35.55n {vdd})
Rrun run_source run 50
* prech high for the first periods of run, as the sequencer keeps it
Vprech prech_source 0 pwl(0 0 1n 0 1.1n {vdd} 85.45n {vdd} 85.55n 0)
Rprech prech_source prech 50
Xclockgen clk run prech p1 p1b p1e p1eb p2 p2b p1c p2c hold_off vdd 0 clockgen

* loads of the sampler and the OTA's refresh switches
Cp1 p1 0 150f
Cp1b p1b 0 100f
Cp1e p1e 0 100f
Cp1eb p1eb 0 30f
Cp2 p2 0 100f
Cp2b p2b 0 100f
Cp1c p1c 0 100f
Cp2c p2c 0 100f
Chold_off hold_off 0 10f

.control
set num_threads=1
tran 5p 160n 0 10p
let low = 0.1 * v(vdd)
let high = 0.9 * v(vdd)
let half = 0.5 * v(vdd)

* period from 110 ns: clk falls at 122.5 ns and rises at 135 ns
meas tran clk_fall when v(clk)=half fall=5
meas tran clk_rise when v(clk)=half rise=6
meas tran p1e_fall when v(p1e)=half fall=4
meas tran p1_fall when v(p1)=half fall=4
meas tran p1_off when v(p1)=low fall=4
meas tran p2_on when v(p2)=low rise=4
meas tran p2_ready when v(p2)=v(vdd)*0.85 rise=4
meas tran p2_hold when v(p2)=high fall=4
meas tran p2_off when v(p2)=low fall=4
meas tran p1_on when v(p1)=low rise=5

* refresh phases in the same period, after prech has fallen; held in p2
* while prech is high
meas tran p1c_off when v(p1c)=low fall=1 td=110n
meas tran p2c_on when v(p2c)=low rise=1 td=110n
meas tran p2c_off when v(p2c)=low fall=1 td=130n
meas tran p1c_on when v(p1c)=low rise=1 td=130n
meas tran p2c_held min v(p2c) from=36n to=85n
meas tran p1c_held max v(p1c) from=36n to=85n

let gap_hold = (p2_on - p1_off) * 1e9
let gap_track = (p1_on - p2_off) * 1e9
let lead = (p1_fall - p1e_fall) * 1e9
let hold_start = (p2_ready - clk_fall) * 1e9
let output_hold = (p2_hold - clk_rise) * 1e9
echo "nonoverlap_ns = $&gap_hold"
echo "nonoverlap_ns = $&gap_track"
echo "p1e_lead_ns = $&lead"
let refresh_hold = (p2c_on - p1c_off) * 1e9
let refresh_track = (p1c_on - p2c_off) * 1e9
echo "refresh_nonoverlap_ns = $&refresh_hold"
echo "refresh_nonoverlap_ns = $&refresh_track"
let held = p2c_held / v(vdd)[0]
let leak = p1c_held / v(vdd)[0]
echo "# during precharge p2c stays above $&held and p1c under $&leak of vdd"
echo "clock_to_p2_ns = $&hold_start"
echo "output_hold_ns = $&output_hold"
.endc
.end

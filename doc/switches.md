# Switches and the input common mode

All switches are sg13_lv NMOS devices. A mid-supply transmission gate does not
conduct at 1.08 V and -40 C (short NMOS threshold near 0.63 V, PMOS near 0.58 V),
so S3 is bootstrapped and the others sit where an NMOS alone conducts.

## Decision

The input common mode vcmi is 0.25 V. With 0.25 V per side at full scale the
inputs then span 0 to 0.5 V, so no input goes below vss and no junction of
S1 is forward-biased; a driver on the macro's own supply can deliver that
window. An earlier choice of 0.20 V put each input at -0.05 V at full scale.
S1 sees at most 0.5 V on its source, and at that point an NMOS of L = 0.3 um
has the lowest on-resistance of the lengths we swept (0.2 to 0.4 um); it is
24 um wide in four fingers for 282 ohm at ss_cold.

S3 is an NMOS whose gate is lifted one boost-capacitor share of vdd above the
output in hold (the `flipswitch` subcircuit in cells/sampler.spice). Its
source is the OTA output, so the boost capacitor's bottom plate is driven by a
low-impedance node. At the start of hold the bottom plate dips below vss, so
XMx1's gate-to-source voltage and, late in hold, XMd1's drain-to-source
voltage exceed vdd. S4 uses a long NMOS (L =
0.5 um), since it only has to equalise the two outputs at vcmo during track.

## Sweep at ss_cold

Figures from `make switches` (the `switches` bench at ss_cold, 1.08 V, -40 C,
schematic). The rows input_switch, top_plate_switch, flip_switch and
output_short hold these budgets at every corner. The S3 gate is taken as 0.9 vdd above its source, the share that
the 200 fF boost capacitor leaves after charge sharing with the gate node.

| switch | device | window | worst on-resistance | budget |
|---|---|---|---|---|
| S1 input | W 24 um, L 0.3 um | 0 to 0.5 V | 282 ohm | 400 ohm |
| S2 top plate | W 5 um, L 0.13 um | vss | 153 ohm | 200 ohm |
| S3 flip | W 8 um, L 0.13 um, bootstrapped | 0.29 to 0.79 V | 183 ohm | 300 ohm |
| S4 output short | W 10 um, L 0.5 um | vcmo | 1040 ohm | 2 kohm |
| ADC switch (bench) | W 10 um, L 0.13 um, bootstrapped | 0.29 to 0.79 V | 85 ohm | none |

The gate capacitance from the operating point (the model's cgg) is 5.3 fF for
S3 and 54 fF for S1, so the channel of S3 stays far inside the 60 fF per side
that the hold load allows.

# Switches and the input common mode

All switches are sg13_lv NMOS devices. A mid-supply transmission gate does not
conduct at 1.08 V and -40 C (short NMOS threshold near 0.63 V, PMOS near 0.58 V),
so S3 is bootstrapped and the others sit where an NMOS alone conducts.

## Decision

The input common mode vcmi is 0.20 V, the bottom of its allowed range. S1 then
sees at most 0.45 V on its source, where an L = 0.3 um device has the lowest
on-resistance of the lengths we swept (0.13 to 1 um). At vcmi = 0.25 V the top
of the window is 0.5 V and S1 would need L = 0.5 um and twice the width for the
same resistance.

S3 is an NMOS whose gate is lifted one boost-capacitor share of vdd above the
output in hold (the `flipswitch` subcircuit in cells/sampler.spice). Its
source is the OTA output, so the boost capacitor's bottom plate is driven by a
low-impedance node. The gate-to-channel voltage never exceeds vdd, so no
device sees more than the supply across its oxide. S4 uses a long NMOS (L =
0.5 um), since it only has to equalise the two outputs at vcmo during track.

## Sweep at ss_cold

Figures from `make switches` (the `switches` bench at ss_cold, 1.08 V, -40 C,
schematic). The S3 gate is taken as 0.9 vdd above its source, the share that
the 200 fF boost capacitor leaves after charge sharing with the gate node.

| switch | device | window | worst on-resistance | budget |
|---|---|---|---|---|
| S1 input | W 16 um, L 0.3 um | -0.05 to 0.45 V | 298 ohm | 400 ohm |
| S2 top plate | W 5 um, L 0.13 um | vss | 153 ohm | 200 ohm |
| S3 flip | W 8 um, L 0.13 um, bootstrapped | 0.29 to 0.79 V | 183 ohm | 300 ohm |
| S4 output short | W 10 um, L 0.5 um | vcmo | 1040 ohm | 2 kohm |
| ADC switch (bench) | W 10 um, L 0.13 um, bootstrapped | 0.29 to 0.79 V | 85 ohm | none |

The gate capacitance from the operating point (the model's cgg) is 5.3 fF for
S3 and 38 fF for S1, so the channel of S3 stays far inside the 60 fF per side
that the hold load allows.

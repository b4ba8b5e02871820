# walltrack: settling model of the OTA

`walltrack` is the Python settling model of track_hold's fully differential
folded-cascode OTA. It follows H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi,
K. Mafinezhad, "Modified Model for Settling Behavior of Operational Amplifiers
in Nanoscale CMOS", IEEE Transactions on Circuits and Systems II, 2009 (called
"the paper" below). It is used to size the OTA (`python3 -m walltrack.sizing`)
and, given parameters from block simulations at a corner, to predict that
corner's settling.

Tests: `python3 -m pytest -q tests/test_settling.py` from the repository root
(numpy, scipy, pytest; no simulator; about 3 s).

## Functions (walltrack.settling)

Units are SI. Every phase is written for a positive-going output of magnitude
|V_step|. The sign of the step is carried through, because the model is
odd-symmetric in the step.

| function | what it is | paper |
|---|---|---|
| `AmplifierParameters(I0, I1, beta1, VDsat1, beta5, VDsat5, C2, CL, feedback_factor, A0, delta, omega_n)` | frozen dataclass of the amplifier in its loop, checked on creation; `AmplifierParameters.from_poles(omega_p1=, omega_p2=, ...)` takes the poles instead of delta and omega_n; `.replace(**changes)`; `.regime` | Table I |
| `closed_loop_poles(A0, beta, omega_p1, omega_p2)` | gives (omega_n, delta) | eqs. 20, 21 |
| `gain_from_decibels(dB)` | A0 in V/V | |
| `folding_node_time_constant(p)` | C2 / (beta5 VDsat5) | eqs. 7, 13 |
| `slewing_voltage(t, p)` | V_o,sr(t) = 2I0 t/CL − 2C2 I0/(CL beta5 VDsat5) (1 − e^(−beta5 VDsat5 t / C2)) | eq. 17 (magnitude, as in eq. 29) |
| `slewing_slope(t, p)` | dV_o,sr/dt | eq. 35 |
| `slew_end_voltage(p, V_step)` | V_sr0 = (V_id − 2I0/(beta1 VDsat1) − VDsat1/2)/beta | eq. 31 |
| `slew_end_time(p, V_sr0)` | t_sr from Lambert W, principal branch | eq. 32 |
| `final_value(p, V_step)` | V_o,final = V_step A0/(1 + beta A0) | eq. 19 at DC |
| `underdamped_step_response(t, delta, omega_n)` | 1 − A e^(−delta omega_n t) sin(omega t + phi) | eqs. 22–25 |
| `step_response(t, delta, omega_n)` | the same for any delta > 0 | eq. 19; delta ≥ 1 is ours |
| `join(p, V_step) -> Joint` | slewing joined to the linear phase with equal value and slope: t_sr, V_sr0, V_srp, V_final, regime, t_d and V_in (underdamped) or the constants of the delta ≥ 1 forms; `.voltage(t)`, `.error(t)`, `.linear_error(t)`, `.linear_error_slope(t)` | eqs. 26–30, 33–35 |
| `settling_time_numerical(joint, epsilon)` | last exit of the joined waveform from the band ±epsilon (V) | eqs. 36, 37 |
| `settling_time_approximate(joint, epsilon)` | from the envelope of the linear error | eqs. 38, 39 |
| `settling_times(p, V_step, *, epsilon=None, relative_error=None) -> Settling` | both times; `.numerical`, `.approximate`, `.slewing_time`, `.linear_time`, `.joint`, `.epsilon` | |
| `output_waveform(p, V_step, t)` | V_o(t) for plotting and for comparison with transistor runs (0 before the step) | |

Each of the following raises `ValueError` instead of returning a number:
a non-finite, missing (None), zero or negative current, capacitance, beta,
VDsat, A0, delta or omega_n; a feedback factor above 1; I1 ≤ I0; a band ≤ 0; a
zero or non-finite step; and a step whose slewing would pass the final value.
A dataclass field left out raises `TypeError`.

## How the paper was read

- **Sign of eq. 17 against eq. 29.** Eq. 17 gives the slewing of the
  PMOS-input OTA as negative for a positive input. Eq. 29 joins the same
  expression with the opposite sign. We use the magnitude form of eq. 29 and
  apply the sign of the step at the end.
- **I1** is the cascode (output-branch) current at rest. The branch keeps
  I1 − I0 while it slews (eq. 4), so the model needs I1 > I0. The paper has
  0.5 mA against 0.4 mA, and our OTA has I1 ≥ 1.25 I0.
- **The step.** V_step is the closed-loop input of eq. 19. It is also the
  differential input V_id of eq. 31 when the output starts from zero. In the
  flip-around hold it is beta times the ideal output step, so the sizing uses
  V_step = 0.85 × 0.5 V. **V_o,final = V_step A0/(1 + beta A0)** comes from
  eq. 22, with the finite A0 of Table I. With the ideal V_step/beta instead,
  the typical-corner times move by +0.5 to +1.3 % (eq. 39 at 0.0005: 200.2 ps against the paper's 197.3 ps), further from the paper's
  own model figures.
- **epsilon is in volts.** Eq. 36 is |V_o,final − V_o(t)| < epsilon. Tables II
  and III reproduce only when 0.0005 and 0.01 are read as 0.5 mV and 10 mV
  of differential output (the same as relative to 1 V, the paper's V_DD). Read
  as a fraction of V_o,final (0.194 V), they give 245.5 ps and 154.3 ps, 33 %
  and 50 % above SPICE. `settling_times` takes either form:
  `epsilon=` in volts, as in the paper, or `relative_error=` as a fraction of
  |V_o,final|. The specification's 0.05 % is `relative_error=0.0005`.
- **Eq. 30.** The phase term Φ − arctan(omega/(delta omega_n)) is zero,
  because phi = arccos(delta). So the slope of eq. 28 is
  V_in A omega_n e^(−delta omega_n (t − t_d)) sin(omega (t − t_d)).
- **Eq. 33.** The arctan is taken in (0, π) with atan2. That is the quadrant
  where V_in > 0 and the linear response is still rising at the joint.
- **Eq. 32.** The argument of W lies in (−1/e, 0), where W has two real
  branches. The principal branch is the one that gives
  W = −e^(−t_sr beta5 VDsat5 / C2) in (−1, 0), and so a real t_sr > 0. The
  k = −1 branch gives t_sr < 0. Near the branch point (tiny V_sr0), W0 loses
  digits, so a few Newton steps on eq. 17 refine t_sr.

## Our extensions (not in the paper)

- **Critically damped (|delta − 1| ≤ 1e-4) and over-damped (delta > 1) linear
  phases.** The paper's form (a delayed, scaled step response with unknowns
  V_in and t_d) cannot always meet both joint conditions when delta ≥ 1: its
  value-to-slope ratio is bounded. We use instead the general solution of the
  same loop, e'' + 2 delta omega_n e' + omega_n² e = 0, for the error
  e = V_o,final − V_o,lin, with x = t − t_sr. Its two constants come from the
  joint: e(0) = D = V_o,final − V_sr0 and e'(0) = −V_srp.
  - critically damped: e = (c0 + c1 x) e^(−omega_n x), with c0 = D and
    c1 = omega_n D − V_srp;
  - over-damped: e = a e^(−s1 x) + b e^(−s2 x), with
    s1,2 = omega_n (delta ∓ sqrt(delta² − 1)),
    a = (s2 D − V_srp)/(s2 − s1) and b = (V_srp − s1 D)/(s2 − s1).

  For delta < 1 the same general solution is exactly the paper's eq. 28, with
  t_d and V_in as its phase and amplitude. Value and slope are therefore
  continuous by construction. The tests check this, and also check that the
  phase obeys the loop equation and matches scipy's step response of eq. 19.
- **Approximate time for delta ≥ 1.** Write
  e = e^(−delta omega_n x) (D cosh(Omega x) + k sinh(Omega x)/Omega), with
  k = delta omega_n D − V_srp and Omega = omega_n sqrt(delta² − 1). The
  bound takes |D| and |k| in place of D and k. It equals |e| whenever the
  approach is monotonic.
  - Critically damped, the bound is (|D| + |k| x) e^(−omega_n x) = epsilon.
    This is solved in closed form with the k = −1 branch of Lambert W, the
    later of the two roots.
  - Over-damped, it is solved by bracketing.

  The bound is continuous at delta = 1 from above.
- **Eq. 39 near delta = 1.** Eq. 39 bounds |sin| by 1 and so overestimates by
  up to ln(A)/(delta omega_n). A diverges as delta → 1−, so the approximate
  time jumps at delta = 1. The numerical time does not jump. At delta = 0.85,
  A = 1.9, which costs at most 0.21 ns in the sizing.
- **Numerical settling time.** The search for the last exit runs on the whole
  joined waveform, not on the envelope. It looks only between the extrema of
  the error, where the error is monotonic:
  - underdamped, the peaks are at t_d + k π/omega, with height
    V_in e^(−k π delta/sqrt(1 − delta²));
  - for delta ≥ 1, there is at most one extremum.

  The exit is then found with brentq. A dense scan in the tests confirms it
  for delta from 0.05 to 1.8, including over-damped phases that overshoot.
- **No slewing.** If eq. 31 gives V_sr0 ≤ 0 (the step is smaller than the
  input pair's full-steering voltage), settling is linear from rest:
  t_sr = 0, V_sr0 = V_srp = 0, t_d = 0 and V_in = V_o,final. The settling time
  is continuous across that threshold.

## Published case (Table I; PTNT, 27 °C)

Parameters typed into the tests: 2I0 0.8 mA, I1 0.5 mA, beta1 80 mA/V²,
beta5 65 mA/V², VDsat1 98 mV, VDsat5 120 mV, C2 104 fF, CL 131 fF, beta 1,
step 200 mV, A0 30.17 dB, delta 0.58, omega_n 54 Grad/s.

The model gives t_sr = 17.86 ps, V_sr0 = 48.96 mV, V_srp = 4.507 V/ns,
V_o,final = 193.99 mV, t_d = 3.92 ps and V_in = 182.81 mV.

The "paper's model" columns are SPICE × (1 + the error stated in Tables II
and III).

| epsilon | SPICE | paper eq. 37 | ours eq. 37 | paper eq. 39 | ours eq. 39 |
|---|---|---|---|---|---|
| 0.0005 (Table II) | 185 ps | 181.97 ps (−1.64 %) | 182.13 ps (−1.55 %) | 197.34 ps (+6.67 %) | 198.89 ps (+7.51 %) |
| 0.01 (Table III) | 103.1 ps | 99.57 ps (−3.42 %) | 99.79 ps (−3.21 %) | 102.59 ps (−0.49 %) | 103.24 ps (+0.14 %) |

Against the paper's own model figures, ours differ by +0.09 % and +0.21 %
(eq. 37) and by +0.79 % and +0.63 % (eq. 39).

The test behind each figure, in tests/test_settling.py:

- `test_published_numerical_against_spice[eps]` checks eq. 37 against SPICE.
  The tolerance is the worst eq. 37 error over all nine corners of the same
  table (3.12 % in Table II, 4.31 % in Table III). The test also checks that
  eq. 37 is below SPICE, as it is in every row of both tables.
- `test_published_approximate_against_spice[eps]` checks eq. 39 against SPICE
  within 10 %, the bound the paper states in Section V. The worst table row
  is 10.13 %.
- `test_published_against_paper_model[eps-formula]` checks ours against the
  paper's model figures. Each paper figure must lie within the spread of our
  model over the rounding of Table I (delta 0.575–0.585, omega_n 53.5–54.5
  Grad/s, A0 ± 0.005 dB). Our nominal figure must be within 2 % of it, which
  is the rounding in delta·omega_n.
- `test_published_epsilon_is_volts_not_relative` checks that the relative
  reading lands more than 25 % above SPICE.
- `test_published_joint_quantities` checks the quantities of eqs. 31–35.

## Sizing (walltrack.sizing)

`python3 -m walltrack.sizing` calls `format_report(SettlingBudget())`, which is
built on `size_ota(allotment) -> OtaTargets`,
`corner_settling(targets, allotment, corner=, current_factor=, code=, budget=)` and
`sizing_table(allotment)`.

The budget's figures (track_hold architecture, sections Amplifier and Budgets):

- CL 0.8 pF per side and beta 0.85;
- f_u = beta gm1/CL = 340 MHz, which gives gm1 = 2.01 mS;
- delta 0.85;
- tail 300 uA and I1 = 1.25 I0;
- A0 52 dB;
- a 0.5 V differential output step to 0.05 % of the final value.

The sizing works as follows:

1. omega_p1 = gm1/(A0 CL).
2. omega_p2 comes from eqs. 20 and 21 solved at the chosen delta: it is the
   larger root of (p1 + p2)² = 4 delta² (1 + A0 beta) p1 p2. This gives
   2.89 f_u.
3. gm5 = I1/(Vov5 − VDsat5/2).
4. C2 = gm5/omega_p2.

The sg13_lv figures are assumed, since the architecture gives none: VDsat 0.1 V for M1
and M5, and a 0.15 V cascode overdrive, so gm5 = 10 I1 per volt and
beta·VDsat = gm as in eq. 2.

Corners: the currents scale with the corner factor times the trim
1 + (code − 2)/6. The constant-gm reference holds gm1 and gm5 at nominal at
code 2 at any corner, and trim scales them with the current (the input pair is
near weak inversion). So delta stays at 0.85. C2 and CL keep their tt values.
The "total" adds 1.2 ns clock-to-switch and a 1 ns common-mode kick to the
eq. 37 time.

```
OTA targets at tt, trim code 2 (CL 0.80 pF per side, beta 0.85, A0 52 dB, 0.50 V output step to 0.05%)
  I0 150.0 uA (tail 300 uA), I1 187.5 uA
  gm1 2.011 mS, gm5 1.875 mS (beta5*VDsat5), C2 303 fF
  f_u 340 MHz, folding pole 983 MHz (2.89 x f_u), delta 0.850, omega_n 3.639 Grad/s

corner  I/Inom  code  I0 uA  gm1 mS  delta  t_sr ns  t_lin ns  t_set ns (eq.39)  total ns  budget  ok
tt        1.00     2  150.0   2.011  0.850    0.869     2.245     3.115 (3.157)     5.315     6.5  yes
ss        0.55     2   82.5   2.011  0.850    1.833     2.164     3.997 (4.009)     6.197       -  -
ss        0.55     7  151.3   3.686  0.850    1.000     1.180     2.180 (2.186)     4.380     8.0  yes
ss        0.70     2  105.0   2.011  0.850    1.374     2.196     3.570 (3.591)     5.770       -  -
ss        0.70     5  157.5   3.016  0.850    0.916     1.464     2.380 (2.394)     4.580     8.0  yes
```

C2 = 303 fF per folding node is well above the roughly 80 fF of device
capacitance there (design review R9), so most of it is MIM, as the architecture
foresees. The ss rows after trim are optimistic. gm rises with the trim, and
the model leaves out the corner spread of MIM, switch resistance and clock
delay. The transistor settling bench is the judge.

## Fitted per corner (model bench)

The model bench (`benches/model.py`, bench `model` of signoff/track_hold.toml)
takes every parameter from block runs at the corner and the recorded trim
code, with the OTA extracted. It then predicts the settling time of each
history of the settling bench, picks the worst, and runs the transistor
settling of that history on the macro's core (track_hold_core, from a settled
start, the history held at edge 4). Bench `prediction` is the same script with
`--prediction`, which stops after the model and feeds the row model_settle.

| parameter | block run | how |
|---|---|---|
| I0, I1 | OTA with its outputs held at vcmo, operating point | drain currents of M1 and M5 at rest, all fingers |
| beta1, VDsat1 | the same, inputs swept by ±0.5 V (`extract.fit_pair`) | eq. (1) fitted to M2's share of the pair current; VDsat1 is kept at or under sqrt(2 tail/beta1), where eq. (31) still holds |
| beta5, VDsat5 | the same sweep (`extract.fit_saturated`) | the line of M5's current against its Vgs across I1 − I0 to I1 + I0 gives beta5·VDsat5; VDsat5 is the device's own saturation voltage at rest |
| feedback factor | OTA and sampler in hold, AC (run 1 and 4) | a source in series with each OTA input closes the loop around it; run 4 gives the share of that source the OTA's input takes, and run 1 the factor |
| A0, omega_n, delta | run 1 (`extract.open_loop_poles`) | the OTA's gain v(out)/v(in) inside the hold loop fitted with the two-pole open loop of eq. (18) up to where the loop gain falls to one, then eqs. (20) and (21) |
| CL | run 2 | Im(Y)/omega at the outputs with the top plates held, 5 to 50 MHz, less beta·Cs |
| C2 | run 3 | Im(Y)/omega at the folding nodes with the outputs held, 0.2 to 1 GHz |
| clock to S3 | clock generator and sampler, transient | clk falling to the S3 gate 0.75 vdd above the output |

Cs and the ADC capacitor are read in the same AC runs. The model starts from
the output that S3's closing leaves, (C_adc V_previous + (1 − beta) Cs
V_input)/CL, and its time is counted from clk falling, so the clock-to-S3
delay is added. The band is the settling bench's 0.25 mV.

The booster's doublet and any other slow pole are outside the two-pole model.
The bench fits an exponential to the transistor error from 50 mV down to 5 mV
and prints the share of the transistor error at the model's settling time
that this exponential does not explain (slow_tail_pct).

Figures (signoff sim model at each corner on c26f4b9, OTA extracted,
sampler, bias and clock generator from their schematics):

| corner | code | I0 (uA) | VDsat1 (mV) | C2 (fF) | CL (fF) | beta | A0 (dB) | delta | omega_n (Grad/s) | model (ns) | transistors (ns) | error | slow tail |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 251.6 | 104.4 | 1540 | 2814 | 0.646 | 50.9 | 2.53 | 7.68 | 6.887 | 7.115 | −3.2% | 20.5% |
| ss_hot | 2 | 311.3 | 124.3 | 1635 | 3036 | 0.670 | 48.2 | 2.89 | 8.65 | 7.210 | 7.356 | −2.0% | 28.6% |
| ss_cold | 2 | 221.6 | 80.6 | 1571 | 3025 | 0.668 | 51.8 | 4.62 | 15.17 | 7.706 | 7.439 | +3.6% | 28.9% |
| ff_hot | 0 | 238.4 | 122.1 | 1525 | 2615 | 0.624 | 50.2 | 1.82 | 4.69 | 7.093 | 7.519 | −5.7% | 28.6% |

The worst history is −0.5 V to +0.5 V at every corner. The transistor times
are within 0.05 ns of the settling bench's, which holds the same history at
edge 7.

Note that the loop is nearly one-pole around its crossover. The 250 ohm in
series with the output capacitor puts a zero close to the folding pole, so
the fitted second pole (2.7 to 22 GHz) is loosely set and delta comes out
between 1.8 and 4.6. The settling is set by the slow closed-loop pole, near
beta times the gain-bandwidth product, which the fit holds well. The feedback
factor is 0.62 to 0.67, not the plan's 0.85, since the OTA's input
capacitance is some 0.86 pF once the Miller part through the folding node is
counted.

The model is early at three corners. The input pair runs at a gm/Id near 20,
so it leaves full steering gradually, while the velocity-saturation law of
eq. (31) ends slewing at once. The transistors then spend some 0.5 ns in
partial steering that the model's linear phase covers at the small-signal
rate.

### Attempts at model_agreement

1. The closed hold loop's response v(out)/v(source), fitted with 1/H = 1 +
   2 delta s/omega_n + s²/omega_n² up to 60 degrees of lag: delta 1.32,
   omega_n 4.0 Grad/s at tt, a model time of 6.241 ns against 7.115 ns,
   −12.3% (signoff sim model at tt, OTA extracted). That fit let the
   feed-through above 1 GHz pull its slow pole up to 1.8 Grad/s, against the
   1.55 Grad/s of beta times the gain-bandwidth product.
2. The OTA's own gain inside the same loop, fitted with eq. (18) up to unity
   loop gain and closed with eqs. (20) and (21), as the paper does: −3.2%,
   −2.0%, +3.6% and −5.7% (the table above). Met at every corner.

### Linearity (make linearity)

`make linearity` runs the prediction and function benches at every corner
and sweeps 64 input levels from −0.5 to +0.5 V through the model
(scripts/linearity.py). Each level is reached from the opposite full-scale
sample and read at the ADC's sampling instant. The model holds A0 and the
feedback factor constant over the window, so it shows the gain error and the
settling left at 12.95 ns, and not the charge injection, offset and the gain
drop at the window's edges that the function bench sees.

Record of `make linearity` on the code of c26f4b9 (the model from the prediction bench
with the OTA extracted, the function bench on the same netlists):

| corner | code | model, worst of 64 levels (%FS) | at level (V) | transistors, function bench, worst of 8 levels (%FS) |
|---|---|---|---|---|
| tt | 1 | +0.216 | -0.500 | 0.487 |
| ss_hot | 2 | +0.287 | -0.500 | 0.848 |
| ss_cold | 2 | +0.190 | -0.500 | 0.411 |
| ff_hot | 0 | +0.237 | -0.500 | 0.550 |

The model's error is the loop's gain error, 1/(beta A0) of the level, and
grows with the level, so its worst is at full scale. The transistors add
about 0.2 to 0.6% FS more, which the model does not describe.

## Failures met, causes and fixes

1. **epsilon read as relative to V_o,final.** The first reading gave 245.5 ps
   and 154.3 ps against SPICE's 185 ps and 103.1 ps. Cause: the paper's
   epsilon is the absolute band of eq. 36 in volts. Fix: read it that way,
   which reproduces all four typical-corner figures. The relative form stays
   available for the specification's 0.05 %.
2. **Over-damped approximation near delta = 1.** The first bound,
   (|a| + |b|) e^(−s1 x), diverged as delta → 1+ (a and b tend to ±∞), and
   sat 1.8 % above the critical value at delta = 1 + 3e-4. Fix: the
   cosh/sinh bound above, which is continuous at 1 and exact for a monotonic
   approach.
3. **"Settling falls as current rises" with a fixed over-damped loop.** At
   delta = 1.8 with omega_n fixed, raising only I0 and I1 beyond about 1.6×
   the published current lengthens settling again. Cause: the model's own
   physics. Eq. 31 ends slewing earlier, because the input pair needs
   2I0/(beta1 VDsat1) more overdrive to steer the tail. That leaves a larger
   remainder to the slow pole, which costs more than the faster slewing saves.
   The underdamped and critical loops do not show this up to 2×. The test now
   checks three things:
   - the physical scaling (currents, beta1, beta5 and omega_n together) falls
     for delta 0.58, 1 and 1.8;
   - the current alone falls for delta ≤ 1;
   - `test_overdamped_loop_has_a_best_tail_current` records the minimum.
4. **Root tolerance.** At delta = 0.3 a time tolerance of 1e-18 s left the
   error at the exit 2e-8 off epsilon, because the slope there is steep. Fix:
   xtol 1e-22 s.
5. **The flip switch's bootstrap in an AC run.** With p2 held high from the
   start, the operating point put the boost capacitor's top plate at 1.59 V
   and the switch's gate at 0.92 V, the track state of its gate latch, so S3
   was off and the hold loop closed only at some 10 MHz. Fix: inductors from
   the level that the clock generator's transient gives (gate 0.99 V above
   the output at tt) hold both the top plate and the gate at DC.
6. **A run left an AC ground behind.** Run 4 of the hold loop came after run
   2 had set the OTA inputs' 1 F grounds, and gave a share of 1. Fix: each run
   sets back what the one before it changed.
7. **The pair law at ss_cold.** The pair's shoulders are rounder there and
   the fit ran off to VDsat1 = 4 V, a square-law pair, for which eq. (31)
   does not hold, so the model had no slewing at all (−20%). Fix: VDsat1 is
   fitted as a fraction of sqrt(2 tail/beta1), at which the law is a
   square-law pair and eq. (31) is still continuous.


"""OTA sizing from the settling budget (``python3 -m walltrack.sizing``)."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from .settling import AmplifierParameters, Settling, gain_from_decibels, settling_times

__all__ = ["SettlingBudget", "TYPICAL_CODE", "OtaTargets", "CornerResult", "trim_factor",
           "restoring_code", "size_ota", "corner_settling", "sizing_table",
           "format_report", "main"]


@dataclass(frozen=True)
class SettlingBudget:
    """Budget of the track_hold architecture, sections Amplifier, Budgets and Revision 2, SI units."""

    CL: float = 2.4e-12                 # effective load per side, twice the first cut's, output MIM included
    feedback_factor: float = 0.85       # beta >= 0.85
    unity_gain_frequency: float = 320e6  # loop unity-gain frequency beta gm1 / CL, Hz
    delta: float = 0.85                 # folding-node pole about 3x the unity-gain frequency
    tail_current: float = 500e-6        # 2 I0, sized for the +0.5 to -0.5 V history
    cascode_ratio: float = 1.28         # I1 / I0
    A0_db: float = 50.0                 # DC gain at vcmo, the NMOS half with the boosted PMOS half
    output_step: float = 0.5            # differential output step, V
    relative_error: float = 0.0005      # 0.05% of the final value
    # Assumed sg13_lv figures: velocity-saturation voltage
    # 0.1 V for M1 and M5 and a 0.15 V cascode overdrive, so that in eq. (2)
    # gm = beta * VDsat and gm5 = I1 / (Vov5 - VDsat5 / 2) = 10 I1 per volt.
    VDsat1: float = 0.10
    VDsat5: float = 0.10
    overdrive5: float = 0.15
    # Budgets, seconds.
    clock_to_switch: float = 1.0e-9
    common_mode_kick: float = 0.5e-9
    slewing_budget: float = 2.5e-9
    linear_budget: float = 2.5e-9
    total_budget_tt: float = 6.5e-9
    total_budget_ss: float = 8.0e-9
    # Current of the constant-gm reference at ss_hot and ss_cold, before trim.
    ss_current_factors: tuple = (1.0, 0.70)


TYPICAL_CODE = 1


def trim_factor(code: int) -> float:
    """Current scale of trim[2:0]: (code + 2) / 3, codes 0 to 7, 1 at the typical code 1."""
    if int(code) != code or not 0 <= code <= 7:
        raise ValueError(f"trim code must be an integer 0..7, got {code!r}")
    return (int(code) + 2) / 3.0


def restoring_code(current_factor: float) -> int:
    """Lowest trim code from the typical one up that brings the current back to at least nominal (7 if none does)."""
    for code in range(TYPICAL_CODE, 8):
        if current_factor * trim_factor(code) >= 1.0 - 1e-12:
            return code
    return 7


@dataclass(frozen=True)
class OtaTargets:
    """The OTA's targets at tt and the typical code, and the model parameters they give."""

    I0: float
    I1: float
    gm1: float
    gm5: float
    C2: float
    A0: float
    omega_p1: float
    omega_p2: float
    omega_u: float
    parameters: AmplifierParameters = field(repr=False)


def size_ota(allotment: SettlingBudget = SettlingBudget()) -> OtaTargets:
    """From the budget: I0, I1, gm1, gm5 and the C2 that sets the chosen delta."""
    I0 = allotment.tail_current / 2.0
    I1 = allotment.cascode_ratio * I0
    omega_u = 2.0 * math.pi * allotment.unity_gain_frequency
    gm1 = omega_u * allotment.CL / allotment.feedback_factor   # omega_u = beta gm1 / CL
    gm5 = I1 / (allotment.overdrive5 - allotment.VDsat5 / 2.0)
    A0 = gain_from_decibels(allotment.A0_db)
    omega_p1 = gm1 / (A0 * allotment.CL)                   # output pole, Rout = A0 / gm1
    # Eqs. (20), (21) solved for the folding-node pole omega_p2 at the chosen
    # delta: (p1 + p2)^2 = 4 delta^2 (1 + A0 beta) p1 p2, the larger root.
    k = 4.0 * allotment.delta ** 2 * (1.0 + A0 * allotment.feedback_factor) * omega_p1
    b = 2.0 * omega_p1 - k
    omega_p2 = (-b + math.sqrt(b * b - 4.0 * omega_p1 ** 2)) / 2.0
    C2 = gm5 / omega_p2                               # folding node: pole gm5 / C2
    parameters = AmplifierParameters.from_poles(
        omega_p1=omega_p1, omega_p2=omega_p2,
        I0=I0, I1=I1, beta1=gm1 / allotment.VDsat1, VDsat1=allotment.VDsat1,
        beta5=gm5 / allotment.VDsat5, VDsat5=allotment.VDsat5, C2=C2, CL=allotment.CL,
        feedback_factor=allotment.feedback_factor, A0=A0)
    return OtaTargets(I0=I0, I1=I1, gm1=gm1, gm5=gm5, C2=C2, A0=A0,
                      omega_p1=omega_p1, omega_p2=omega_p2, omega_u=omega_u,
                      parameters=parameters)


@dataclass(frozen=True)
class CornerResult:
    """Settling at one corner and trim code; times in seconds."""

    corner: str
    current_factor: float
    code: int
    parameters: AmplifierParameters
    settling: Settling
    total: float
    budget: float | None
    slewing_budget: float | None = None
    linear_budget: float | None = None

    @property
    def meets_budget(self) -> bool | None:
        """Total (and, where given, slewing and linear) within budget; None if no budget."""
        if self.budget is None:
            return None
        ok = self.total <= self.budget
        if self.slewing_budget is not None:
            ok = ok and self.settling.slewing_time <= self.slewing_budget
        if self.linear_budget is not None:
            ok = ok and self.settling.linear_time <= self.linear_budget
        return ok


def corner_settling(targets: OtaTargets, allotment: SettlingBudget, *, corner: str,
                    current_factor: float, code: int, budget: float | None,
                    slewing_budget: float | None = None,
                    linear_budget: float | None = None) -> CornerResult:
    """Settling of the allotment's output step at a corner whose current is current_factor
    of nominal before trim, with trim code `code`.

    Currents scale with current_factor * trim_factor(code).  The constant-gm
    reference holds gm1 and gm5 at nominal at the typical code at any corner, and the trim
    scales them with the current (input pair near weak inversion): so omega_u and
    omega_p2 move together and delta stays put; C2 and CL keep their tt values.
    """
    trim = trim_factor(code)
    current = current_factor * trim
    p0 = targets.parameters
    gm1, gm5 = targets.gm1 * trim, targets.gm5 * trim
    parameters = AmplifierParameters.from_poles(
        omega_p1=targets.omega_p1 * trim, omega_p2=targets.omega_p2 * trim,
        I0=p0.I0 * current, I1=p0.I1 * current,
        beta1=gm1 / p0.VDsat1, VDsat1=p0.VDsat1,
        beta5=gm5 / p0.VDsat5, VDsat5=p0.VDsat5,
        C2=p0.C2, CL=p0.CL, feedback_factor=p0.feedback_factor, A0=p0.A0)
    # The paper's V_step is the closed-loop input: beta times the ideal output step.
    V_step = allotment.feedback_factor * allotment.output_step
    settling = settling_times(parameters, V_step, relative_error=allotment.relative_error)
    total = allotment.clock_to_switch + allotment.common_mode_kick + settling.numerical
    return CornerResult(corner=corner, current_factor=current_factor, code=code,
                        parameters=parameters, settling=settling, total=total,
                        budget=budget, slewing_budget=slewing_budget,
                        linear_budget=linear_budget)


def sizing_table(allotment: SettlingBudget = SettlingBudget()) -> tuple[OtaTargets, list[CornerResult]]:
    """Targets and the settling at tt (typical code) and at each ss current factor,
    before trim (typical code, no budget) and at the code that restores the current."""
    targets = size_ota(allotment)
    rows = [corner_settling(targets, allotment, corner="tt", current_factor=1.0, code=TYPICAL_CODE,
                            budget=allotment.total_budget_tt,
                            slewing_budget=allotment.slewing_budget,
                            linear_budget=allotment.linear_budget)]
    for factor in allotment.ss_current_factors:
        if restoring_code(factor) != TYPICAL_CODE:
            rows.append(corner_settling(targets, allotment, corner="ss", current_factor=factor,
                                        code=TYPICAL_CODE, budget=None))
        rows.append(corner_settling(targets, allotment, corner="ss", current_factor=factor,
                                    code=restoring_code(factor),
                                    budget=allotment.total_budget_ss))
    return targets, rows


def format_report(allotment: SettlingBudget = SettlingBudget()) -> str:
    """The targets and the corner table as text."""
    targets, rows = sizing_table(allotment)
    p = targets.parameters
    ns = 1e9
    lines = [
        f"OTA targets at tt, trim code {TYPICAL_CODE} "
        f"(CL {allotment.CL * 1e12:.2f} pF per side, beta {allotment.feedback_factor:.2f}, "
        f"A0 {allotment.A0_db:.0f} dB, {allotment.output_step:.2f} V output step to "
        f"{allotment.relative_error * 100:.3g}%)",
        f"  I0 {targets.I0 * 1e6:.1f} uA (tail {2 * targets.I0 * 1e6:.0f} uA), "
        f"I1 {targets.I1 * 1e6:.1f} uA",
        f"  gm1 {targets.gm1 * 1e3:.3f} mS, gm5 {targets.gm5 * 1e3:.3f} mS "
        f"(beta5*VDsat5), C2 {targets.C2 * 1e15:.0f} fF",
        f"  f_u {targets.omega_u / (2 * math.pi) / 1e6:.0f} MHz, folding pole "
        f"{targets.omega_p2 / (2 * math.pi) / 1e6:.0f} MHz "
        f"({targets.omega_p2 / targets.omega_u:.2f} x f_u), "
        f"delta {p.delta:.3f}, omega_n {p.omega_n / 1e9:.3f} Grad/s",
        "",
        "corner  I/Inom  code  I0 uA  gm1 mS  delta  t_sr ns  t_lin ns  "
        "t_set ns (eq.39)  total ns  budget  ok",
    ]
    for r in rows:
        s = r.settling
        budget = "-" if r.budget is None else f"{r.budget * ns:.1f}"
        ok = "-" if r.meets_budget is None else ("yes" if r.meets_budget else "NO")
        lines.append(
            f"{r.corner:<6}  {r.current_factor:6.2f}  {r.code:4d}  "
            f"{r.parameters.I0 * 1e6:5.1f}  {r.parameters.beta1 * r.parameters.VDsat1 * 1e3:6.3f}  "
            f"{r.parameters.delta:5.3f}  {s.slewing_time * ns:7.3f}  "
            f"{s.linear_time * ns:8.3f}  {s.numerical * ns:8.3f} ({s.approximate * ns:5.3f})"
            f"  {r.total * ns:8.3f}  {budget:>6}  {ok}")
    lines.append(
        f"t_set from the step at the OTA (eq. 37, eq. 39 in brackets); total adds "
        f"{allotment.clock_to_switch * ns:.1f} ns clock to switch and "
        f"{allotment.common_mode_kick * ns:.1f} ns common-mode kick. "
        f"Budgets: slewing {allotment.slewing_budget * ns:.1f} ns, linear "
        f"{allotment.linear_budget * ns:.1f} ns at tt.")
    return "\n".join(lines)


def main(argv=None) -> int:
    print(format_report(SettlingBudget()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

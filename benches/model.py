#!/usr/bin/env python3
"""Settling model fitted from block runs at the corner, against the transistor settling of its worst history.

With --prediction it stops at the model's own figures.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (ADC_HOLD, VCMI, BenchError, clock_fall, clock_rise, corner, fail, macro_deck, measured,
                           ota_devices, read_subcircuits, recorded_code, run_ngspice)
from benches.settling import BAND, HISTORY, NORMAL, S3_ON
from walltrack import AmplifierParameters, closed_loop_poles, settling_times
from walltrack.extract import (capacitance, feedback_factor, fit_pair, fit_saturated, gain_bandwidth, late_tail,
                               open_loop_poles)
from walltrack.measure import MeasureError, crossings, read_wrdata, settling_time, value_at

BETA_GUESS = 0.85
SWEEP = 0.5
TAIL_HIGH = 50e-3
TAIL_LOW = 5e-3
CLOCK_FALL = 2e-9

BIAS = """
Vdd vdd 0 {{supply}}
Vpd pd 0 0
Vpdb pdb 0 {{supply}}
{trim}
Xbias trim0 trim1 trim2 pd pdb vbp vbt vbb vbn vbnc vcmo vdd 0 bias
"""


def header(where, code, title):
    bits = [(code >> bit) & 1 for bit in range(3)]
    trim = "\n".join(f"Vtrim{bit} trim{bit} 0 {{supply * {value}}}" for bit, value in enumerate(bits))
    return [f"* model: {title} at {where.name}, trim code {code}", f".include {where.header}",
            f".include {where.netlist}", f".param supply={where.vdd}", BIAS.format(trim=trim)]


def finish(lines, control):
    return "\n".join([*lines, ".option itl1=2000", ".control", "set num_threads=1", *control, ".endc", ".end", ""])


# clock to flip switch

def switch_run(where):
    """clk falling to the S3 gate one S3_ON share of vdd above the output, and the gate's level in hold."""
    lines = [f"* model: clock generator and sampler at {where.name}", f".include {where.header}",
             f".include {where.netlist}", f".param supply={where.vdd}",
             "Vdd vdd 0 {supply}",
             f"Vclk clk_source 0 pwl(0 {{supply}} {CLOCK_FALL:.4e} {{supply}} {CLOCK_FALL + 100e-12:.4e} 0)",
             "Rclk clk_source clk 50",
             "Vrun run 0 {supply}",
             "Vprech prech 0 0",
             "Xclockgen clk run prech p1 p1b p1e p1eb p2 p2b p1c p2c hold_off vdd 0 clockgen",
             "Cp1c p1c 0 50f",
             "Cp2c p2c 0 50f",
             f"Vinp inp 0 {VCMI}",
             f"Vinn inn 0 {VCMI}",
             "Xsampler inp inn outp outn tp tn p1 p1e p2 p2b hold_off vdd 0 sampler",
             "Voutp outp 0 {supply / 2}",
             "Voutn outn 0 {supply / 2}",
             "Ctp tp 0 300f",
             "Ctn tn 0 300f"]
    control = [f"tran 2p {CLOCK_FALL + 4e-9:.4e} 0 5p",
               "wrdata switch.txt v(clk) v(xsampler.xs3p.gate)-v(outp)"]
    run_ngspice(finish(lines, control), where.folder / "switch.sp")
    time, (clock, gate) = read_wrdata(where.folder / "switch.txt", 2)
    falls = crossings(time, clock, where.vdd / 2, rising=False)
    rises = [when for when in crossings(time, gate, S3_ON * where.vdd) if falls and when > falls[0]]
    if not falls or not rises:
        raise BenchError("the flip switch never turns on after clk falls")
    return rises[0] - falls[0], float(gate[-1])


# input pair and cascode

def sweep_run(where, code, devices):
    """The OTA with its outputs held at vcmo: operating point, then the input swept across the pair."""

    def probe(name, model, parameter):
        return f"@n.xota.{devices[name][0]}.nsg13_lv_{model}[{parameter}]"

    lines = header(where, code, "input pair and cascode sweep") + [
        "Vp1 p1 0 0", "Vp2 p2 0 {supply}", "Vprech prech 0 0",
        "Xota inp inn outp outn cmfb cmfb vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd 0 ota",
        "Boutp outp 0 v=v(vcmo)", "Boutn outn 0 v=v(vcmo)", "Bcm cmfb 0 v=v(vbp)",
        "Vid id 0 0",
        f"Bicm icm 0 v={BETA_GUESS}*(v(vcmo)-{VCMI})",
        "Binp inp 0 v=v(icm)+0.5*v(id)", "Binn inn 0 v=v(icm)-0.5*v(id)"]
    count = {name: len(devices[name]) for name in ("xm1", "xm2", "xm5")}
    currents = [probe("xm1", "pmos", "ids"), probe("xm2", "pmos", "ids"), probe("xm5", "nmos", "ids")]
    control = ["op",
               f"let i1 = abs({count['xm1']} * {probe('xm1', 'pmos', 'ids')})",
               f"let i5 = abs({count['xm5']} * {probe('xm5', 'nmos', 'ids')})",
               f"let gm1 = {count['xm1']} * {probe('xm1', 'pmos', 'gm')}",
               f"let vdsat5 = {probe('xm5', 'nmos', 'vdss')}",
               'echo "rest_i1 = $&i1"', 'echo "rest_i5 = $&i5"', 'echo "rest_gm1 = $&gm1"',
               'echo "rest_vdsat5 = $&vdsat5"',
               *[f"save {name}" for name in currents], "save v(vbnc) v(xota.fp)",
               f"dc vid {-SWEEP} {SWEEP} 0.005",
               f"wrdata sweep.txt {currents[0]} {currents[1]} {currents[2]} v(vbnc)-v(xota.fp)"]
    text = run_ngspice(finish(lines, control), where.folder / "sweep.sp")
    vid, (m1, m2, m5, vgs5) = read_wrdata(where.folder / "sweep.txt", 4)
    pair_m1, pair_m2 = np.abs(m1) * count["xm1"], np.abs(m2) * count["xm2"]
    cascode = np.abs(m5) * count["xm5"]
    return {"I0": measured(text, "rest_i1"), "I1": measured(text, "rest_i5"), "gm1": measured(text, "rest_gm1"),
            "VDsat5": measured(text, "rest_vdsat5"),
            "vid": vid, "m1": pair_m1, "m2": pair_m2, "m5": cascode, "vgs5": vgs5}


# hold loop

def sampler_capacitor(netlist):
    """w and l of the sampler's Cs from the simulated netlist."""
    cells = read_subcircuits(netlist)
    if "sampler" not in cells:
        raise BenchError("the netlist has no sampler")
    for instance, _, model, params in cells["sampler"][1]:
        if instance == "xcsp" and model == "cap_cmim":
            return params["w"], params["l"]
    raise BenchError("the sampler has no XCsp")


def loop_run(where, code, boost):
    """Four AC runs of the OTA and sampler in hold.

    1. A source in series with each OTA input closes the hold loop around
       it, which gives the OTA's gain, the closed loop and the feedback factor.
    2. The top plates held, a current into each output gives the output
       capacitance with all of Cs.
    3. The outputs held, a current into each folding node gives C2.
    4. The outputs held, the series sources alone give the share of the
       injected voltage that the OTA's input capacitance takes from the top
       plates, which run 1 needs to tell the feedback factor apart.
    """
    width, length = sampler_capacitor(where.netlist)
    lines = header(where, code, "hold loop") + [
        "Vp1 p1 0 0", "Vp1e p1e 0 0", "Vp2 p2 0 {supply}", "Vp2b p2b 0 0", "Vhold_off hold_off 0 0",
        "Vprech prech 0 0",
        f"Vinp inp 0 {VCMI}", f"Vinn inn 0 {VCMI}",
        "Xsampler inp inn outp outn tps tns p1 p1e p2 p2b hold_off vdd 0 sampler",
        "Vinjp tpo tps dc 0 ac 0.5",
        "Vinjn tno tns dc 0 ac 0.5 180",
        "Xota tno tpo outp outn cmfb cmfb vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd 0 ota",
        "",
        "* DC only: the OTA inputs at their hold level, the CMFB node at its",
        "* steady level, and each flip switch's gate at the level that clockgen gives",
        f"Bicm icm 0 v={BETA_GUESS}*(v(vcmo)-{VCMI})",
        "Bservop servop 0 v=v(icm) - 0.5*(v(outp)-v(outn))",
        "Bservon servon 0 v=v(icm) + 0.5*(v(outp)-v(outn))",
        "Lservop servop tno 1e9", "Lservon servon tpo 1e9",
        "Bcm cmdc 0 v=v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcmo)",
        "Lcm cmdc cmfb 1e9",
        f"Bbootp bootp 0 v=v(outp)+{boost:.5f}", f"Bbootn bootn 0 v=v(outn)+{boost:.5f}",
        "Lbootp bootp xsampler.xs3p.top 1e9", "Lbootn bootn xsampler.xs3n.top 1e9",
        "Lgatep bootp xsampler.xs3p.gate 1e9", "Lgaten bootn xsampler.xs3n.gate 1e9",
        "",
        "* ADC load, its capacitor current sensed",
        "Vadc adc_supply 0 {supply}",
        "Bgatep gatep 0 v=v(outp)+v(adc_supply)", "Bgaten gaten 0 v=v(outn)+v(adc_supply)",
        "XMadcp outp gatep adcp 0 sg13_lv_nmos w=10u l=0.13u",
        "XMadcn outn gaten adcn 0 sg13_lv_nmos w=10u l=0.13u",
        "Vsadcp adcp adcpc dc 0", "Vsadcn adcn adcnc dc 0",
        "XCadcp adcpc 0 cap_cmim w=18.2u l=18.2u", "XCadcn adcnc 0 cap_cmim w=18.2u l=18.2u",
        "",
        "* a copy of Cs, read alone",
        "Vcsd csd 0 dc 0 ac 1", "Vcss css 0 dc 0",
        f"XCcopy csd css cap_cmim w={width} l={length}",
        "",
        "* drives and AC grounds of runs 2 to 4, off in run 1",
        "Cgndp tpo 0 1e-18", "Cgndn tno 0 1e-18",
        "Cshortp outp 0 1e-18", "Cshortn outn 0 1e-18",
        "Ioutp 0 outp dc 0 ac 0", "Ioutn 0 outn dc 0 ac 0",
        "Ifoldp 0 xota.fp dc 0 ac 0", "Ifoldn 0 xota.fn dc 0 ac 0",
        ".nodeset v(outp)={supply/2} v(outn)={supply/2}"]
    control = [
        "op",
        "ac dec 20 10k 5g",
        "wrdata loop.txt v(outp)-v(outn) v(tno)-v(tpo) v(tns)-v(tps) i(vcss)",
        "destroy all",
        "alter vinjp acmag = 0", "alter vinjn acmag = 0",
        "alter cgndp = 1", "alter cgndn = 1",
        "alter ioutp acmag = 0.5", "alter ioutn acmag = 0.5", "alter ioutn acphase = 180",
        "ac dec 20 1meg 100meg",
        "wrdata output.txt v(outp)-v(outn) i(vsadcp) v(adcp)",
        "destroy all",
        "alter ioutp acmag = 0", "alter ioutn acmag = 0",
        "alter cshortp = 1", "alter cshortn = 1",
        "alter ifoldp acmag = 0.5", "alter ifoldn acmag = 0.5", "alter ifoldn acphase = 180",
        "ac dec 20 100meg 2g",
        "wrdata fold.txt v(xota.fp)-v(xota.fn)",
        "destroy all",
        "alter ifoldp acmag = 0", "alter ifoldn acmag = 0",
        "alter cgndp = 1e-18", "alter cgndn = 1e-18",
        "alter vinjp acmag = 0.5", "alter vinjn acmag = 0.5",
        "ac dec 10 100k 10meg",
        "wrdata share.txt v(tno)-v(tpo) v(tns)-v(tps)"]
    run_ngspice(finish(lines, control), where.folder / "loop.sp")
    return (read_complex(where.folder / "loop.txt", 4), read_complex(where.folder / "output.txt", 3),
            read_complex(where.folder / "fold.txt", 1), read_complex(where.folder / "share.txt", 2))


def injected_share(frequency, signals):
    """Share of the series source's voltage that falls across the top plates' side, the outputs held."""
    gate, top = signals
    value = np.real(-top / (gate - top))
    if not np.all((value > 0) & (value < 1)) or np.ptp(value) > 0.01:
        raise BenchError("the injected share is not a steady fraction")
    return float(np.median(value))


def read_complex(path, columns):
    """Frequency and complex signals from an AC wrdata file (real and imaginary column pairs)."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns or data.shape[0] < 10:
        raise BenchError(f"{path.name}: expected {columns} complex signals")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


# transistors

def transistor_run(where, code, previous, level):
    """Settling of one history on the macro's core, timed as the settling bench times it."""
    levels = [0.0, 0.0, previous, level]
    edge = len(levels)
    stop = clock_rise(edge) + 1e-9
    analysis = [f"tran 10p {stop:.4e} 0 20p",
                "wrdata history.txt v(adcp)-v(adcn) v(xdut.xsampler.xs3p.gate)-v(outp)"]
    deck = macro_deck(where, code, [], analysis, stop, levels=levels, options=NORMAL, core=True, settled=True)
    run_ngspice(deck, where.folder / "history.sp")
    time, (difference, gate) = read_wrdata(where.folder / "history.txt", 2)
    start = clock_fall(edge)
    end = clock_rise(edge) + ADC_HOLD - 50e-12
    settle = settling_time(time, difference, start, end, BAND)
    rises = [when for when in crossings(time, gate, S3_ON * where.vdd) if when > start]
    if not rises:
        raise BenchError("the S3 gate never rises in hold")
    return settle, rises[0] - start, time, difference, start, end


# model

def parameters(where, code):
    devices = ota_devices(where.netlist)
    switch, boost = switch_run(where)
    sweep = sweep_run(where, code, devices)
    loop, outputs, fold, share = loop_run(where, code, boost)
    frequency, (output, gate, top, copy) = loop
    out_frequency, (out_voltage, adc_current, adc_voltage) = outputs
    fold_frequency, (fold_voltage,) = fold

    # the PMOS pair: M2's current rises with inp - inn
    beta1, vdsat1, pair_rms = fit_pair(sweep["vid"], sweep["m2"], sweep["m1"])

    # The cascode's line across the currents that slewing gives it, I1 - I0
    # to I1 + I0, is beta5 VDsat5. It runs in moderate inversion there, where
    # the sweep can't tell VDsat5 from the curvature, so VDsat5 is the
    # device's own saturation voltage at rest.
    transconductance, _, cascode_rms = fit_saturated(sweep["vgs5"], sweep["m5"])
    vdsat5 = sweep["VDsat5"]
    beta5 = transconductance / vdsat5

    injected = gate - top
    gain = output / gate
    low = (frequency >= 1e5) & (frequency <= 1e7)
    beta = feedback_factor(-output[low], top[low], injected[low], injected_share(*share))

    # the paper's two-pole open loop, closed by eqs. (20) and (21)
    a0, omega_p1, omega_p2, loop_rms = open_loop_poles(frequency, gain, beta)
    omega_n, delta = closed_loop_poles(a0, beta, omega_p1, omega_p2)
    bandwidth, _, bandwidth_spread = gain_bandwidth(frequency, gain)

    cs, _ = capacitance(frequency, copy, 1e6, 1e7)
    full, full_spread = capacitance(out_frequency, 1 / out_voltage, 5e6, 5e7)
    cadc, _ = capacitance(out_frequency, adc_current / adc_voltage, 5e6, 5e7)
    c2, c2_spread = capacitance(fold_frequency, 1 / fold_voltage, 2e8, 1e9)
    cl = full - beta * cs

    p = AmplifierParameters(I0=sweep["I0"], I1=sweep["I1"], beta1=beta1, VDsat1=vdsat1, beta5=beta5, VDsat5=vdsat5,
                            C2=c2, CL=cl, feedback_factor=beta, A0=a0, delta=delta, omega_n=omega_n)
    notes = {"pair fit rms": pair_rms, "cascode fit rms": cascode_rms, "open-loop fit rms": loop_rms,
             "first pole MHz": omega_p1 / (2e6 * math.pi), "second pole MHz": omega_p2 / (2e6 * math.pi),
             "gain-bandwidth spread": bandwidth_spread, "output C spread": full_spread, "C2 spread": c2_spread,
             "gm1 at rest": sweep["gm1"], "gain-bandwidth": bandwidth}
    return p, switch, cs, cadc, notes


def start_level(p, cs, cadc, previous, level):
    """The output once S3 has closed: the ADC capacitor's last sample and Cs's bottom plate shared over CL."""
    return (cadc * previous + (1 - p.feedback_factor) * cs * level) / p.CL


def predict(p, switch, cs, cadc, previous, level):
    """Model settling time from clk falling, and the model's start level and settling."""
    initial = start_level(p, cs, cadc, previous, level)
    step = p.feedback_factor * (level - initial)
    settling = settling_times(p, step, epsilon=BAND)
    return switch + settling.numerical, initial, step, settling


def record(path, p, switch, cs, cadc, code, worst):
    """The corner's model as JSON, for the linearity sweep and the datasheet's plots."""
    fields = {field: getattr(p, field) for field in
              ("I0", "I1", "beta1", "VDsat1", "beta5", "VDsat5", "C2", "CL", "feedback_factor", "A0", "delta",
               "omega_n")}
    path.write_text(json.dumps({"parameters": fields, "switch": switch, "cs": cs, "cadc": cadc, "code": code,
                                "worst": worst}, indent=1))


def report(p, code, notes, switch, cs, cadc, predictions, worst):
    _, _, step, settling = predictions[worst]
    for (previous, level), (when, begin, _, _) in predictions.items():
        print(f"# model, history {previous:+.1f} to {level:+.1f}: {when * 1e9:.3f} ns from a start at {begin:+.4f} V")
    print(f"# worst history {worst[0]:+.1f} to {worst[1]:+.1f}, trim code {code}")
    for name, value in notes.items():
        print(f"# {name}: {value:.4g}")
    print(f"# Cs {cs * 1e15:.1f} fF, ADC capacitor {cadc * 1e15:.1f} fF, step {step * 1e3:.1f} mV at the OTA input")
    print(f"# model slewing {settling.slewing_time * 1e9:.3f} ns, linear {settling.linear_time * 1e9:.3f} ns")
    print(f"i0_ua = {p.I0 * 1e6:.2f}")
    print(f"i1_ua = {p.I1 * 1e6:.2f}")
    print(f"beta1_ma_v2 = {p.beta1 * 1e3:.2f}")
    print(f"vdsat1_mv = {p.VDsat1 * 1e3:.2f}")
    print(f"beta5_ma_v2 = {p.beta5 * 1e3:.2f}")
    print(f"vdsat5_mv = {p.VDsat5 * 1e3:.2f}")
    print(f"c2_ff = {p.C2 * 1e15:.1f}")
    print(f"cl_ff = {p.CL * 1e15:.1f}")
    print(f"feedback_factor = {p.feedback_factor:.4f}")
    print(f"a0_db = {20 * math.log10(p.A0):.2f}")
    print(f"delta = {p.delta:.4f}")
    print(f"omega_n_grad_s = {p.omega_n * 1e-9:.4f}")
    print(f"switch_ns = {switch * 1e9:.3f}")
    print(f"model_settle_ns = {predictions[worst][0] * 1e9:.3f}")


def compare(where, code, model_time, worst):
    """The transistor settling of the worst history against the model's time."""
    settle, transistor_switch, time, difference, start, end = transistor_run(where, code, *worst)

    # The booster's doublet and any other slow pole show as a tail that the
    # linear phase's exponential, fitted from 50 mV down to 5 mV of error,
    # does not explain at the model's settling time.
    final = value_at(time, difference, end)
    window = (time >= start) & (time <= end)
    tau, linear_part, error_at_model = late_tail(time[window], difference[window] - final, TAIL_HIGH, TAIL_LOW,
                                                 start + model_time)
    tail_at_model = error_at_model - linear_part
    print(f"# transistors: S3 on at {transistor_switch * 1e9:.3f} ns, linear phase from {TAIL_HIGH * 1e3:.0f} to "
          f"{TAIL_LOW * 1e3:.0f} mV with a time constant of {tau * 1e9:.3f} ns")
    print(f"# at the model's settling time the transistors are {error_at_model * 1e3:+.4f} mV off, "
          f"{linear_part * 1e3:+.4f} mV from that exponential and {tail_at_model * 1e3:+.4f} mV beyond it")
    print(f"transistor_settle_ns = {settle * 1e9:.3f}")
    print(f"slow_tail_pct = {100 * abs(tail_at_model) / abs(error_at_model):.1f}")
    print(f"error_pct = {100 * (model_time - settle) / settle:.2f}")


def main():
    where = corner()
    code = recorded_code(where.name)
    p, switch, cs, cadc, notes = parameters(where, code)

    histories = [(HISTORY[k - 1], HISTORY[k]) for k in range(1, len(HISTORY))]
    predictions = {history: predict(p, switch, cs, cadc, *history) for history in histories}
    worst = max(histories, key=lambda history: predictions[history][0])
    record(where.folder / "model.json", p, switch, cs, cadc, code, worst)
    report(p, code, notes, switch, cs, cadc, predictions, worst)
    if "--prediction" not in sys.argv[1:]:
        compare(where, code, predictions[worst][0], worst)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ValueError) as error:
        fail(str(error))

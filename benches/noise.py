#!/usr/bin/env python3
"""Sampled differential output noise, an estimate from .noise in track and in hold."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import ADC_LOAD_ON, ROOT, VCMI, BenchError, corner, fail, measured, ota_devices, recorded_code, run_ngspice

BETA = 0.85
SHARES = 14

COMMON = """
.param supply={vdd}
Vdd vdd 0 dc {{supply}} ac 1
Vpd pd 0 0
Vpdb pdb 0 {{supply}}
{trim}
Xbias trim0 trim1 trim2 pd pdb vbp vbt vbb vbn vbnc vcmo vdd 0 bias

* The CMFB node reaches DC only through capacitors. In steady state the
* refresh keeps it at vbp plus the output common-mode error, and the
* inductor gives it that level at DC only.
Bcm cmdc 0 v=v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcmo)
Lcm cmdc cmfb 1e9
"""

TRACK = """
* track: S1 and S2 on, outputs shorted
Vp1 p1 0 {{supply}}
Vp1e p1e 0 {{supply}}
Vp2 p2 0 0
Vp2b p2b 0 {{supply}}
Vprech prech 0 0
Vhold_off hold_off 0 0
Vinp inp_source 0 {vcmi}
Vinn inn_source 0 {vcmi}
Rinp inp_source inp 50
Rinn inn_source inn 50
Xsampler inp inn outp outn tp tn p1 p1e p2 p2b hold_off vdd 0 sampler
Xota tn tp outp outn cmfb cmfb vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd 0 ota

* Charge left on each top plate when S2 opens, referred to the held output:
* the bottom-to-top voltage plus the share that Cp holds, (1/beta - 1) v(top).
Bsampled sampled 0 v=(v(xsampler.botp)-v(tp)-{cp_ratio}*v(tp)) - (v(xsampler.botn)-v(tn)-{cp_ratio}*v(tn))
Rsampled sampled 0 1g
"""

HOLD = """
* hold: Cs flipped around the OTA with the ADC load. Inductors give the
* inputs their hold common mode and null the output at DC only. S3 is
* left out because its bootstrapped gate has no DC operating point.
Vp1 p1 0 0
Vp2 p2 0 {{supply}}
Vprech prech 0 0
Xota tn tp outp outn cmfb cmfb vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd 0 ota
XCsp outp tp cap_cmim {cs}
XCsn outn tn cap_cmim {cs}
Bicm icm 0 v={beta}*(v(vcmo)-{vcmi})
Bservop servop 0 v=v(icm) + 0.5*(v(outp)-v(outn))
Bservon servon 0 v=v(icm) - 0.5*(v(outp)-v(outn))
Lp servop tp 1e9
Ln servon tn 1e9
{adc_load}
"""

ANALYSIS = [
    "noise v({output}) Vdd dec 20 1k 100g 1",
    "setplot noise1",
    "set filetype=ascii",
    "write {name}_spectra.raw",
    "setplot noise2",
    "print onoise_total",
]


def estimate(where, code, name, circuit, output):
    """Total output noise of one configuration, V rms, and each device's noise power."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    trim = "\n".join(f"Vtrim{bit} trim{bit} 0 {{supply * {value}}}" for bit, value in enumerate(bits))
    body = COMMON.format(vdd=where.vdd, trim=trim) + circuit.format(vcmi=VCMI, beta=BETA, cp_ratio=1 / BETA - 1,
                                                                    cs=sampling_capacitor(), adc_load=ADC_LOAD_ON)
    lines = [f"* {name} noise at {where.name}, trim code {code}", f".include {where.header}",
             f".include {where.netlist}", body,
             # With the OTA extracted, the hold operating point at ff_hot
             # met a singular matrix without a shunt on every node.
             ".option rshunt=1e12 itl1=2000",
             ".control", "set num_threads=1",
             *[line.format(output=output, name=name) for line in ANALYSIS], ".endc", ".end", ""]
    text = run_ngspice("\n".join(lines), where.folder / f"noise_{name}.sp")
    total = measured(text, "onoise_total")
    return total, device_shares(where.folder / f"{name}_spectra.raw", total)


def sampling_capacitor():
    """Size of the sampler's Cs, so that the hold circuit has the macro's own capacitor."""
    netlist = ROOT / "cells" / "sampler.spice"
    for line in netlist.read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == "xcsp":
            size = [field for field in fields if field.startswith(("w=", "l="))]
            if len(size) == 2:
                return " ".join(size)
    raise BenchError(f"{netlist} has no XCsp with w and l")


def by_device(shares, names=None):
    """Noise power by device, the kit's inner model instance folded into its
    subcircuit's name, and a drawn device's fingers into its schematic name."""
    names = names or {}
    out = {}
    for name, power in shares.items():
        device = re.sub(r"\.n(sg13_lv_(n|p)mos|r1)$", "", name)
        device = names.get(device, device)
        out[device] = out.get(device, 0.0) + power
    return out


def read_spectra(path):
    """Vector names and a points-by-vectors table from an ASCII raw file of a noise run."""
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.split()]
        table = np.array(values).reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path.name}: unreadable noise spectra ({error})") from None
    return names, table


def device_shares(path, total):
    """Each device's noise power, integrated from its spectrum.

    ngspice's integrated figures per device come out wrong for the kit's
    OSDI models, so only its total is taken and the spectra are integrated
    here. The sum must agree with the total, or the shares are not trusted.
    """
    names, table = read_spectra(path)
    frequency = table[:, 0]
    spectra = {name[len("onoise_"):]: table[:, k] for k, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name: float(np.trapezoid(density ** 2, frequency)) for name, density in spectra.items()
               if not any(name.startswith(other + "_") for other in spectra if other != name)}
    if not devices:
        raise BenchError(f"{path.name}: no device spectra")
    if abs(sum(devices.values()) - total ** 2) > 0.02 * total ** 2:
        raise BenchError(f"{path.name}: device shares add up to {sum(devices.values()) ** 0.5:.3e} V, "
                         f"not the total {total:.3e} V")
    return devices


def main():
    where = corner()
    code = recorded_code(where.name)
    track, _ = estimate(where, code, "track", TRACK, "sampled")
    hold, shares = estimate(where, code, "hold", HOLD, "adcp,adcn")

    # The ADC samples its own capacitor, so its switch's kT/C is its own and
    # is listed apart from the macro's noise.
    names = {f"n.xota.{instance}": f"n.xota.{device}"
             for device, instances in ota_devices(where.netlist).items() for instance in instances}
    devices = by_device(shares, names)
    adc = sum(power for device, power in devices.items() if device.startswith("n.xmadc"))
    ota = hold ** 2 - adc
    pair = devices.get("n.xota.xm1", 0.0) + devices.get("n.xota.xm2", 0.0)
    if pair <= 0.0:
        raise BenchError("no noise from the input pair in the hold spectra")
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[:SHARES]:
        if not device.startswith("n.xmadc"):
            print(f"# hold share {device[len('n.xota.'):] if device.startswith('n.xota.') else device}: "
                  f"{100 * power / ota:.1f} %")
    print(f"# trim code {code}")
    print(f"# ADC switch, its own kT/C: {math.sqrt(adc) * 1e6:.2f} uVrms")
    print(f"# track, sampled: {track * 1e6:.2f} uVrms")
    print(f"# hold, OTA: {math.sqrt(ota) * 1e6:.2f} uVrms")
    print(f"noise_factor = {ota / pair:.2f}")
    print(f"noise_uvrms = {math.sqrt(track ** 2 + ota) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))

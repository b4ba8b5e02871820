#!/usr/bin/env python3
"""Output devices of the OTA with its outputs held at both window edges: Vds - Vdsat and the gain there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import ADC_LOAD_ON, VCMI, BenchError, corner, fail, ota_devices, recorded_code, run_ngspice

BETA = 0.85
SWING = 0.5
STRESS = {"ss_hot": 7}

# device and model of each output device, both sides
OUTPUT_DEVICES = [
    ("xm3", "nmos"), ("xm5", "nmos"), ("xm7", "pmos"), ("xm9", "pmos"), ("xm9c", "pmos"),
    ("xm4", "nmos"), ("xm6", "nmos"), ("xm8", "pmos"), ("xm10", "pmos"), ("xm10c", "pmos"),
]

CIRCUIT = """
.param supply={vdd} swing=0
Vdd vdd 0 {{supply}}

* bias and trim
Vpd pd 0 0
Vpdb pdb 0 {{supply}}
{trim}
Xbias trim0 trim1 trim2 pd pdb vbp vbt vbb vbn vbnc vcmo vdd 0 bias

* OTA in hold: p2 high, refresh capacitors off the sense node
Vp1 p1 0 0
Vp2 p2 0 {{supply}}
Vprech prech 0 0
Xota inp inn outp outn cms cmg vcmo vbp vbt vbb vbn vbnc p1 p2 prech pd pdb vdd 0 ota

* Inputs at their hold common mode. An inductor servo holds the differential
* output at the swing at DC only, and the AC drive comes in through 1 F.
Bicm icm 0 v={beta}*(v(vcmo)-{vcmi})
Bservop servop 0 v=v(icm) - 0.5*(v(outp)-v(outn)-{{swing}})
Bservon servon 0 v=v(icm) + 0.5*(v(outp)-v(outn)-{{swing}})
Lservop servop inp 1e9
Lservon servon inn 1e9
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180
Cacp acp inp 1
Cacn acn inn 1

* CMFB gate at the level that the refresh capacitors give it in steady state
Bcm cmdc 0 v=v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcmo)
Lcm cmdc cmg 1e9
Ccm cmg 0 1
Rsense cms vbp 1g

* hold load: ADC switch and capacitor, and Cs in series with Cp
{adc_load}
XCsp outp topp cap_cmim w=38.2u l=38.2u
XCsn outn topn cap_cmim w=38.2u l=38.2u
XCpp topp 0 cap_cmim w=16u l=16u
XCpn topn 0 cap_cmim w=16u l=16u
Rtopp topp 0 1g
Rtopn topn 0 1g
.option itl1=2000
.nodeset v(cmg)={{supply-0.45}}
"""


def deck(where, code, edges=True):
    bits = [(code >> bit) & 1 for bit in range(3)]
    trim = "\n".join(f"Vtrim{bit} trim{bit} 0 {{supply * {value}}}" for bit, value in enumerate(bits))
    devices = ota_devices(where.netlist)

    # A drawn device is one instance per finger, all at one operating point,
    # so the first finger is probed and a conductance scaled by the count.
    def probe(name, model, parameter):
        return f"@n.xota.{devices[name][0]}.nsg13_lv_{model}[{parameter}]"

    def total(name, model, parameter):
        return f"{len(devices[name])} * {probe(name, model, parameter)}"

    margins = []
    for name, model in OUTPUT_DEVICES:
        margins += [f"let margin = abs({probe(name, model, 'vds')}) - abs({probe(name, model, 'vdss')})",
                    f'echo "{name} $&margin"']

    # gain halves at vcmo: the NMOS stack down from outp and the boosted PMOS stack up
    halves = [
        "alterparam swing=0", "reset", "op",
        f"let gm1 = {total('xm1', 'pmos', 'gm')}",
        f"let r13 = 1 / ({total('xm1', 'pmos', 'gds')} + {total('xm3', 'nmos', 'gds')})",
        f"let ro5 = 1 / ({total('xm5', 'nmos', 'gds')})",
        f"let gm5 = {total('xm5', 'nmos', 'gm')} + {total('xm5', 'nmos', 'gmb')}",
        f"let r9 = 1 / ({total('xm9', 'pmos', 'gds')} + {total('xm9c', 'pmos', 'gds')})",
        f"let ro7 = 1 / ({total('xm7', 'pmos', 'gds')})",
        f"let gm7 = {total('xm7', 'pmos', 'gm')} + {total('xm7', 'pmos', 'gmb')}",
        "let nmos_half = db(gm1 * (ro5 + r13 + gm5 * ro5 * r13))",
        *[f'set {name} = "$&{name}"' for name in ("gm1", "r9", "ro7", "gm7", "nmos_half")],
        "ac dec 10 1k 10k",
        "let boost = mag(v(xota.gp) / v(xota.dp))",
        "let a_boost = boost[0]",
        "let pmos_half = db($gm1 * ($ro7 + $r9 + $gm7 * (1 + a_boost) * $ro7 * $r9))",
        'echo "halves $nmos_half $&pmos_half $&a_boost"', "destroy all",
    ]
    control = ["set num_threads=1", *halves]
    for edge in (-SWING, SWING) if edges else ():
        control += [f"alterparam swing={edge}", "reset", "op",
                    f'echo "edge {edge:+.2f}"', *margins,
                    "let boost_p = v(xota.gp)", "let boost_n = v(xota.gn)",
                    'echo "boosters $&boost_p $&boost_n"',
                    "ac dec 10 1k 10k",
                    "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                    "let gain_low = gain[0]", 'echo "gain $&gain_low"', "destroy all"]
    body = CIRCUIT.format(vdd=where.vdd, trim=trim, beta=BETA, vcmi=VCMI, adc_load=ADC_LOAD_ON)
    return "\n".join([f"* headroom at {where.name}, trim code {code}", f".include {where.header}",
                      f".include {where.netlist}", body, ".control", *control, ".endc", ".end", ""])


def parse(text):
    """{edge: (margins by device, booster outputs, gain)} and the gain halves at vcmo from the log."""
    out, edge, halves = {}, None, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "halves" and len(fields) == 4:
            halves = tuple(float(field) for field in fields[1:])
        elif fields[0] == "edge":
            edge = float(fields[1])
            out[edge] = [{}, None, None]
        elif edge is not None and fields[0] in dict(OUTPUT_DEVICES) and len(fields) == 2:
            out[edge][0][fields[0]] = float(fields[1])
        elif edge is not None and fields[0] == "boosters":
            out[edge][1] = (float(fields[1]), float(fields[2]))
        elif edge is not None and fields[0] == "gain":
            out[edge][2] = float(fields[1])
    for edge, (margins, boosters, gain) in out.items():
        if len(margins) != len(OUTPUT_DEVICES) or boosters is None or gain is None:
            raise BenchError(f"edge {edge:+.2f}: incomplete results in the log")
    if len(out) != 2:
        raise BenchError("the log does not hold both window edges")
    if halves is None:
        raise BenchError("the log holds no gain halves")
    return out, halves


def halves_of(text):
    """NMOS half, PMOS half and booster gain at vcmo from the log."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "halves" and len(fields) == 4:
            return tuple(float(field) for field in fields[1:])
    raise BenchError("the log holds no gain halves")


def main():
    where = corner()
    codes = [recorded_code(where.name)]
    if where.name in STRESS and STRESS[where.name] not in codes:
        codes.append(STRESS[where.name])
    for code in codes:
        text = run_ngspice(deck(where, code), where.folder / f"headroom_code{code}.sp")
        edges, (nmos_half, pmos_half, boost) = parse(text)
        print(f"# code {code}, outputs at vcmo: NMOS half {nmos_half:.2f} dB, PMOS half {pmos_half:.2f} dB, "
              f"booster gain {boost:.1f}")
        for edge, (margins, boosters, gain) in edges.items():
            print(f"# code {code}, outputs {edge:+.2f} V differential: Vds - Vdsat "
                  + ", ".join(f"{name} {1e3 * value:+.0f}" for name, value in margins.items())
                  + f" mV; booster outputs {boosters[0]:.3f} / {boosters[1]:.3f} V")
            print(f"margin_mv = {1e3 * min(margins.values()):.1f}")
            print(f"edge_gain_db = {gain:.2f}")

    # the halves at every other code, so that the trim range can be read
    for code in sorted(set(range(8)) - set(codes)):
        text = run_ngspice(deck(where, code, edges=False), where.folder / f"halves_code{code}.sp")
        nmos_half, pmos_half, boost = halves_of(text)
        print(f"# code {code}, outputs at vcmo: NMOS half {nmos_half:.2f} dB, PMOS half {pmos_half:.2f} dB, "
              f"booster gain {boost:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))

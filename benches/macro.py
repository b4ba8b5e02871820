"""Deck writing and ngspice runs for the whole-macro command benches."""

import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRIM_RECORD = ROOT / "benches" / "trim_codes.csv"

PERIOD = 25e-9
EDGE = 100e-12
FIRST_RISE = 10e-9
RELEASE = 2e-9
ADC_HOLD = 0.5e-9
VCMI = 0.25
SOURCE_OHMS = 50
SETTLED_PRECH_END = 5e-9


# The ADC's switch and capacitor on each output, the switch on (its gate one
# vdd above the output), for the benches of the OTA in hold.
ADC_LOAD_ON = "\n".join([
    "Vadc adc_supply 0 {supply}",
    "Bgatep gatep 0 v=v(outp)+v(adc_supply)",
    "Bgaten gaten 0 v=v(outn)+v(adc_supply)",
    "XMadcp outp gatep adcp 0 sg13_lv_nmos w=10u l=0.13u",
    "XMadcn outn gaten adcn 0 sg13_lv_nmos w=10u l=0.13u",
    "XCadcp adcp 0 cap_cmim w=18.2u l=18.2u",
    "XCadcn adcn 0 cap_cmim w=18.2u l=18.2u",
])


class BenchError(RuntimeError):
    """A run that can't give its figures."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path


def corner():
    """The corner that signoff hands to a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        )
    except (KeyError, ValueError) as error:
        raise BenchError(f"not run by signoff: {error}") from None


def recorded_code(corner_name):
    """The trim code chosen for a corner by the settling search.

    A configuration whose corners have no record of their own (the
    crossings) gives each one the code of its nearest recorded corner as
    the parameter trim.
    """
    given = os.environ.get("SIGNOFF_TRIM")
    if given is not None:
        try:
            code = int(float(given))
        except ValueError:
            raise BenchError(f"the trim parameter {given!r} is not a code") from None
        if not 0 <= code <= 7 or code != float(given):
            raise BenchError(f"the trim parameter {given!r} is not a code from 0 to 7")
        return code
    if not TRIM_RECORD.is_file():
        raise BenchError(f"{TRIM_RECORD} is missing")
    with TRIM_RECORD.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = {row["corner"]: row["code"] for row in csv.DictReader(lines)}
    if corner_name not in rows:
        raise BenchError(f"no trim code recorded for corner {corner_name}")
    code = int(rows[corner_name])
    if not 0 <= code <= 7:
        raise BenchError(f"recorded trim code {code} for {corner_name} is out of range")
    return code


def clock_rise(edge):
    """Time of the clk rising edge numbered from 1 after the release."""
    return FIRST_RISE + (edge - 1) * PERIOD


def clock_fall(edge):
    """Start of the hold phase that ends at rising edge `edge`."""
    return clock_rise(edge) - PERIOD / 2


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {value:.5g}" for time, value in points) + ")"


def input_steps(levels, vdd, in_hold=False):
    """Differential input levels, one for each track phase, changed 1 ns into track.

    levels[k] is the input sampled at the clk falling edge before rising edge
    k + 1. With in_hold=True each level comes 1 ns into the hold before its
    track phase instead, as a driver that moves while the macro holds.
    """
    first = 0
    if in_hold:
        while first + 1 < len(levels) and clock_fall(first + 1) + 1e-9 <= 0:
            first += 1
    positive, negative = [(0.0, VCMI + levels[first] / 2)], [(0.0, VCMI - levels[first] / 2)]
    for k in range(first + 1, len(levels)):
        change = (clock_fall(k) if in_hold else clock_rise(k)) + 1e-9
        positive += [(change, VCMI + levels[k - 1] / 2), (change + EDGE, VCMI + levels[k] / 2)]
        negative += [(change, VCMI - levels[k - 1] / 2), (change + EDGE, VCMI - levels[k] / 2)]
    return pwl(positive), pwl(negative)


def macro_deck(corner, code, body, analysis, stop, pd_release=RELEASE, levels=(0.0,), options="", clock_running=True,
               core=False, settled=False, in_hold=False):
    """A deck with the macro, its sources, the ADC load and the given control lines.

    With core=True the bench drives run and prech and simulates
    track_hold_core, which saves the sequencer's devices in long runs at a
    fine step. With settled=True as well, pd is low from the start and the
    run begins from an operating point in track with precharge on, so the
    bias starts settled.
    """
    if settled and not core:
        raise BenchError("a settled start drives run and prech itself, so it needs core=True")
    bits = [(code >> bit) & 1 for bit in range(3)]
    positive, negative = input_steps(list(levels), corner.vdd, in_hold)
    if not clock_running:
        clock = "dc 0"
    elif settled:
        # high from the start, so the operating point is taken in track
        clock = (f"pulse({{supply}} 0 {clock_fall(2) - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} "
                 f"{PERIOD:.4e})")
    else:
        clock = f"pulse(0 {{supply}} {FIRST_RISE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    power_down = "dc 0" if settled else f"pwl(0 {{supply}} {pd_release:.4e} {{supply}} {pd_release + EDGE:.4e} 0)"
    lines = [
        f"* track_hold at {corner.name}, trim code {code}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'cells' / 'track_hold.spice'}",
        f".param supply={corner.vdd}",
        "Vdd vdd 0 {supply}",
        "",
        "* clock, power-down, trim and input through 50 ohm",
        f"Vclk clk_source 0 {clock}",
        f"Rclk clk_source clk {SOURCE_OHMS}",
        f"Vpd pd_source 0 {power_down}",
        f"Rpd pd_source pd {SOURCE_OHMS}",
        *[f"Vtrim{bit} trim{bit}_source 0 {{supply * {value}}}\nRtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS}" for bit, value in enumerate(bits)],
        f"Vinp inp_source 0 {positive}",
        f"Vinn inn_source 0 {negative}",
        f"Rinp inp_source inp {SOURCE_OHMS}",
        f"Rinn inn_source inn {SOURCE_OHMS}",
        *(core_lines(settled, pd_release) if core else ["Xdut inp inn outp outn clk pd trim0 trim1 trim2 ready vdd 0 track_hold"]),
        "",
        "* ADC load: its switch is bootstrapped by the ADC and opens 0.5 ns after clk rises",
        f"Vadc adc_on 0 pulse({{supply}} 0 {FIRST_RISE + ADC_HOLD - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "Vadd adc_supply 0 {supply}",
        "Bgatep adc_gatep 0 v=(v(outp) + v(adc_supply)) * v(adc_on) / v(adc_supply)",
        "Bgaten adc_gaten 0 v=(v(outn) + v(adc_supply)) * v(adc_on) / v(adc_supply)",
        "XMadcp outp adc_gatep adcp 0 sg13_lv_nmos w=10u l=0.13u",
        "XMadcn outn adc_gaten adcn 0 sg13_lv_nmos w=10u l=0.13u",
        "XCadcp adcp 0 cap_cmim w=18.2u l=18.2u",
        "XCadcn adcn 0 cap_cmim w=18.2u l=18.2u",
        "",
        *body,
        "* Power-down leaves nodes that only leakage defines. At ss_cold the operating",
        "* point then needs more Newton steps and a 1 Tohm shunt on every node, which",
        "* draws under 1 nA in all.",
        f".option itl1=2000 rshunt=1e12 {options}",
        ".control",
        "set num_threads=1",
        *analysis,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def core_lines(settled=False, release=RELEASE):
    """run and prech as the sequencer makes them, or for a settled start.

    The sequencer raises prech at the release and run at edge 2, and ends
    prech at edge 4. A settled start has run high throughout and prech from
    the operating point until SETTLED_PRECH_END, in the first track phase.
    """
    if settled:
        return [
            "Vrun run_source 0 {supply}",
            f"Rrun run_source run {SOURCE_OHMS}",
            f"Vprech prech_source 0 pwl(0 {{supply}} {SETTLED_PRECH_END:.4e} {{supply}} {SETTLED_PRECH_END + EDGE:.4e} 0)",
            f"Rprech prech_source prech {SOURCE_OHMS}",
            "Xdut inp inn outp outn clk pd run prech trim0 trim1 trim2 vdd 0 track_hold_core",
        ]
    run_at = clock_rise(2) + 0.5e-9
    prech_end = clock_rise(4) + 0.5e-9
    return [
        f"Vrun run_source 0 pwl(0 0 {run_at:.4e} 0 {run_at + EDGE:.4e} {{supply}})",
        f"Rrun run_source run {SOURCE_OHMS}",
        f"Vprech prech_source 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{supply}} "
        f"{prech_end:.4e} {{supply}} {prech_end + EDGE:.4e} 0)",
        f"Rprech prech_source prech {SOURCE_OHMS}",
        "Xdut inp inn outp outn clk pd run prech trim0 trim1 trim2 vdd 0 track_hold_core",
    ]


def bias_nets():
    """Nets that the bias block drives in track_hold_core, from its instance line."""
    netlist = ROOT / "cells" / "track_hold.spice"
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xbias":
            nets = [net for net in fields[1:-1] if not re.fullmatch(r"trim\d|pd|pdb|vdd|vss", net)]
            if nets:
                return list(dict.fromkeys(nets))
    raise BenchError(f"{netlist} has no Xbias instance")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def read_subcircuits(path):
    """{name: (ports, [(instance, nets, model, params)])} of every subcircuit in a SPICE file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = subcircuits[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def length(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    if not match:
        raise BenchError(f"{text!r} is no length")
    return round(float(match.group(1)) * SCALE[match.group(2)] * 1e9)


def flat_devices(subcircuits, name):
    """[(path, key)] of the transistors and resistors of a subcircuit, its own subcircuits opened.

    Paths join instance names with dots, as ngspice names the devices, and
    inner nets with underscores, as an extracted netlist names them. The key
    is what a drawn finger shares with its schematic device: model, sizes,
    gate and bulk, and the two ends in either order.
    """
    found = []

    def walk(cell, path, prefix, outer):
        for instance, nets, model, params in subcircuits[cell][1]:
            nets = [outer.get(net, prefix + net) for net in nets]
            if model in subcircuits:
                inner = dict(zip(subcircuits[model][0], nets))
                walk(model, path + instance + ".", prefix + instance + "_", inner)
            elif "mos" in model and len(nets) == 4 and "l" in params:
                drain, gate, source, bulk = nets
                found.append((path + instance, (model, (length(params["l"]),), (gate, bulk), frozenset((drain, source)))))
            elif len(nets) == 3 and "w" in params and "l" in params:
                sizes = (length(params["w"]), length(params["l"]))
                found.append((path + instance, (model, sizes, (nets[2],), frozenset(nets[:2]))))

    if name not in subcircuits:
        raise BenchError(f"no subcircuit {name} in the netlist")
    walk(name, "", "", {port: port for port in subcircuits[name][0]})
    return found


def ota_devices(netlist, schematic=ROOT / "cells" / "ota.spice"):
    """{schematic device: [its instances in the simulated netlist]}, both in
    the form that a probe such as @n.xota.NAME.nsg13_lv_nmos[gm] takes.

    A drawn OTA comes back from extraction flat, under new names and with one
    transistor for each finger, so each is found by its key. Dummies, whose
    terminals are all on one net, belong to no device.
    """
    wanted = {}
    for path, key in flat_devices(read_subcircuits(schematic), "ota"):
        if key in wanted:
            raise BenchError(f"{wanted[key]} and {path} of the schematic cannot be told apart")
        wanted[key] = path
    found = {path: [] for path in wanted.values()}
    for path, key in flat_devices(read_subcircuits(netlist), "ota"):
        if key in wanted:
            found[wanted[key]].append(path)
        elif len({*key[2], *key[3]}) > 1:
            raise BenchError(f"{path} of the simulated OTA matches no schematic device")
    missing = [path for path, instances in found.items() if not instances]
    if missing:
        raise BenchError(f"the simulated OTA lacks {', '.join(missing[:5])}")
    return found


def run_ngspice(deck_text, path, transient_op=False):
    """Run one deck in batch mode and return its log; any error fails the bench.

    transient_op=True accepts an operating point that only ngspice's
    transient fallback found, which is safe only where pd holds every block
    off and no latch can be left undecided.
    """
    path = Path(path)
    path.write_text(deck_text)
    # ngspice's notes on stderr would break lines of its stdout in one file,
    # so each stream has its own and the text is the one after the other.
    log, errors = path.with_suffix(".log"), path.with_suffix(".err")
    with log.open("w") as out, errors.open("w") as err:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    problems = [line for line in text.splitlines() if re.match(r"\s*(Error|.*timestep too small|.*singular matrix)", line, re.I)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {path.name}: {problems[:3] or done.returncode}")
    if "Transient op finished" in text and not transient_op:
        raise BenchError(f"{path.name}: the operating point converged only by the transient fallback")
    return text


def measured(text, name):
    """A .meas result from a log, which must be present and numeric."""
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"measure {name} is missing from the log")
    return float(match.group(1))


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)

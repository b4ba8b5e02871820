#!/usr/bin/env python3
"""The datasheet's plots from the benches' own output (make plots)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import ADC_HOLD, PERIOD, clock_fall, clock_rise
from benches.noise import read_spectra
from benches.settling import BAND
from benches.wakeup import BAND as WAKE_BAND
from benches.wakeup import LAST_EDGE, RELEASES, level, settled_samples
from walltrack import AmplifierParameters, output_waveform
from walltrack.measure import read_wrdata

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
HISTORY_EDGE = 4
SIZE = (7.5, 5.0)
DPI = 80


def finish(figure, axes, path, minor=True):
    for axis in axes:
        axis.grid(True, which="both" if minor else "major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def model_waveform(record, previous, level, time):
    p = AmplifierParameters(**record["parameters"])
    initial = (record["cadc"] * previous + (1 - p.feedback_factor) * record["cs"] * level) / p.CL
    step = p.feedback_factor * (level - initial)
    shifted = time - record["switch"]
    return np.where(shifted < 0, np.nan, initial + output_waveform(p, step, np.maximum(shifted, 0)))


def settling(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 7), sharex=True)
    for k, corner in enumerate(CORNERS):
        folder = runs / "spec" / "model" / corner
        record = json.loads((folder / "model.json").read_text())
        time, (difference, _) = read_wrdata(folder / "history.txt", 2)
        start = clock_fall(HISTORY_EDGE)
        window = (time >= start - 0.5e-9) & (time <= start + PERIOD / 2 + ADC_HOLD - 60e-12)
        local = (time[window] - start)
        final = np.interp(start + PERIOD / 2 + ADC_HOLD - 50e-12, time, difference)
        model = model_waveform(record, *record["worst"], local)
        colour = f"C{k}"
        upper.plot(local * 1e9, difference[window], colour, label=f"{corner}, transistors")
        upper.plot(local * 1e9, model, colour, linestyle="--", label=f"{corner}, model")
        lower.semilogy(local * 1e9, np.abs(difference[window] - final) * 1e3, colour)
        lower.semilogy(local * 1e9, np.abs(model - model[-1]) * 1e3, colour, linestyle="--")
    lower.axhline(BAND * 1e3, color="k", linewidth=0.8)
    lower.set_ylim(1e-3, 1e3)
    upper.set_ylabel("held output (V)")
    lower.set_ylabel("|error| (mV)")
    lower.set_xlabel("time from clk falling (ns)")
    upper.legend(fontsize=7, ncol=2)
    upper.set_title("Hold settling of the worst history, OTA extracted (model bench)")
    finish(figure, (upper, lower), out / "settling.png")


def ota_gain(runs, out):
    data = np.loadtxt(runs / "spec" / "model" / "tt" / "loop.txt")
    frequency = data[:, 0]
    output = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 4] + 1j * data[:, 5]
    # Above some 1 GHz the reading is the path through the feedback network,
    # not the OTA, so the plot stops there.
    band = frequency <= 1e9
    frequency, gain = frequency[band], output[band] / gate[band]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title("OTA open-loop gain in hold, tt, OTA extracted (model bench)")
    finish(figure, (upper, lower), out / "ota_gain.png")


def wakeup(runs, out):
    folder = runs / "spec" / "wakeup" / "tt"
    path = folder / "wakeup_clk_low.txt"
    columns = np.loadtxt(path, ndmin=2).shape[1] // 2
    time, (difference, ready, prech, *_) = read_wrdata(path, columns)
    release = RELEASES["clk_low"][0]
    edges = [edge for edge in range(1, LAST_EDGE + 1) if clock_rise(edge) > release]
    samples = {edge: np.interp(clock_rise(edge) + ADC_HOLD - 50e-12, time, difference) for edge in edges}
    settled = settled_samples(samples)
    error = [abs(samples[edge] / settled[1 if level(edge) > 0 else -1] - 1) * 100 for edge in edges]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.semilogy([(clock_rise(edge) - release) * 1e9 for edge in edges], error, "o-")
    upper.axhline(WAKE_BAND * 100, color="k", linewidth=0.8)
    upper.set_ylim(1e-4, 100)
    lower.plot((time - release) * 1e9, ready, label="ready")
    lower.plot((time - release) * 1e9, prech, label="prech")
    upper.set_ylabel("sample error (%)")
    lower.set_ylabel("(V)")
    lower.set_xlabel("time from pd falling (ns)")
    lower.legend(fontsize=8)
    upper.set_title("Wake-up from power-down, tt, release with clk low (wakeup bench)")
    finish(figure, (upper, lower), out / "wakeup.png", minor=False)


def noise(runs, out):
    folders = sorted((runs / "spec" / "noise").glob("tt*"))
    if not folders:
        raise SystemExit(f"no noise run under {runs / 'spec' / 'noise'}")
    names, table = read_spectra(folders[0] / "hold_spectra.raw")
    total = table[:, names.index("onoise_spectrum")]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(table[:, 0], total * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title("Differential output noise density in hold, tt, 85 C, OTA extracted (noise bench)")
    finish(figure, (axis,), out / "noise.png")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: datasheet_plots.py MODEL_RUNS TT_RUNS OUT")
    model_runs, tt_runs, out = (Path(argument) for argument in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    settling(model_runs, out)
    ota_gain(model_runs, out)
    wakeup(tt_runs, out)
    noise(tt_runs, out)


if __name__ == "__main__":
    main()

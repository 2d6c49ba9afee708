"""Datasheet plots from a model bench run and a sine bench run.

    python3 -m inis_dual.datasheet MODEL_RUN_DIR SINE_RUN_DIR OUT_DIR
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import decisions, loop, model, sine_post, spectrum  # noqa: E402

SWEEP_DBFS = {"wide": np.arange(-60.0, 0.5, 2.0), "narrow": np.arange(-80.0, 0.5, 2.0)}
SPECTRUM_DBFS = {"wide": -2.5, "narrow": -3.0}
SEED = 1


def load_mode_params(folder, mode):
    path = os.path.join(folder, f"params_{mode}.json")
    if not os.path.isfile(path):
        raise ValueError(f"missing {path}")
    return model.load_params(path)


def psd_dbfs(v):
    """Hann-windowed spectrum in dB against a full-scale sine, one-sided."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 64:
        raise ValueError("record too short for a spectrum")
    n = np.arange(v.size)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * n / v.size)
    spectrum_ = np.abs(np.fft.rfft(v * window)) / (window.sum() / 2.0)
    return 20.0 * np.log10(np.maximum(spectrum_, 1e-12))


def sndr_sweep(params):
    """SNDR against input level at the tone nearest BW/5, one seed, the model's own record length."""
    settings = params.settings
    cycles = settings["cycles"]
    levels = SWEEP_DBFS[params.mode]
    rows = []
    for level in levels:
        u, tone_bin = loop.coherent_tone(cycles, settings["band_hz"] / 5.0, settings["clock_hz"], level)
        rows.append(u)
    v = model.simulate(params, np.array(rows), SEED)
    band_bins = cycles // (2 * settings["osr"])
    return levels, np.array([spectrum.sndr_db(record, tone_bin, band_bins) for record in v])


def model_spectrum(params):
    settings = params.settings
    cycles = settings["cycles"]
    u, tone_bin = loop.coherent_tone(cycles, settings["band_hz"] / 5.0, settings["clock_hz"],
                                     SPECTRUM_DBFS[params.mode])
    v = model.simulate(params, u, SEED)
    band_bins = cycles // (2 * settings["osr"])
    frequency = np.arange(cycles // 2 + 1) * settings["clock_hz"] / cycles
    return frequency, psd_dbfs(v), spectrum.sndr_db(v, tone_bin, band_bins)


def plot_model_spectra(all_params, out_dir):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, params in zip(axes, all_params):
        frequency, psd, sndr = model_spectrum(params)
        band = params.settings["band_hz"]
        axis.semilogx(frequency[1:], psd[1:], linewidth=0.4)
        axis.axvline(band, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{params.mode}, {SPECTRUM_DBFS[params.mode]:g} dBFS, SNDR {sndr:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-160, 5)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("dBFS")
    figure.suptitle("Output spectrum, model at tt, one seed", fontsize=10)
    figure.tight_layout()
    path = os.path.join(out_dir, "model_spectrum.png")
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def plot_sndr_sweep(all_params, out_dir):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    lines = []
    for params in all_params:
        levels, sndr = sndr_sweep(params)
        axis.plot(levels, sndr, marker=".", label=f"{params.mode} (peak {sndr.max():.1f} dB)")
        lines.append((params.mode, levels, sndr))
    axis.axhline(72, color="C1", linestyle=":", linewidth=0.8)
    axis.axhline(48, color="C0", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("SNDR against input level, model at tt, one seed", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = os.path.join(out_dir, "sndr_vs_level.png")
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path, lines


def plot_transistor_spectrum(sine_dir, out_dir):
    v, meta = decisions.load(sine_dir)
    record = np.asarray(v[-sine_post.RECORD:], dtype=float)
    sndr = sine_post.sndr_from_record(v)
    clock = 1.0 / meta["period"]
    frequency = np.arange(record.size // 2 + 1) * clock / record.size
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.semilogx(frequency[1:], psd_dbfs(record)[1:], linewidth=0.7)
    axis.axvline(sine_post.BAND_BINS * clock / record.size, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Transistor-level modulator, wide, -6 dBFS, 512 cycles at tt, SNDR {sndr:.1f} dB",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = os.path.join(out_dir, "transistor_spectrum.png")
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("model_run")
    parser.add_argument("sine_run")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    try:
        all_params = [load_mode_params(args.model_run, mode) for mode in ("wide", "narrow")]
        written = [plot_model_spectra(all_params, args.out_dir)]
        path, lines = plot_sndr_sweep(all_params, args.out_dir)
        written.append(path)
        written.append(plot_transistor_spectrum(args.sine_run, args.out_dir))
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for mode, levels, sndr in lines:
        for level, figure in zip(levels, sndr):
            print(f"{mode} {level:.1f} dBFS {figure:.2f} dB")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Records too long for CI, from the fitted model of each corner"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import bilinear  # noqa: E402
from model import hornbeam as hb  # noqa: E402

SEED = 20261225
DICE = 1000
GAIN_STEP_PCT = 1.45  # the plan's budget for the gain DAC's relative step (the DAC's own largest: item dac-step)
OFFSET_LSB = 4e-9


def load(path: Path) -> tuple[hb.Macro, dict]:
    data = json.loads(path.read_text())
    return hb.from_dict(data["macro"]), data


def surface(macro: hb.Macro, points: int = 41) -> dict[str, float]:
    """Peak deviation from the bilinear fit over a points x points grid of both inputs at full scale."""
    fs1, fs2 = macro.full_scale_vid(1), macro.full_scale_vid(2)
    v1, v2 = np.meshgrid(np.linspace(-fs1, fs1, points), np.linspace(-fs2, fs2, points))
    iout = macro.iout(v1.ravel(), v2.ravel())
    x, y = v1.ravel() / macro.gm1.r_deg, v2.ravel() / macro.gm2.r_deg
    dev, fs, _ = bilinear.deviation_pct(x, y, iout, fs1 / macro.gm1.r_deg, fs2 / macro.gm2.r_deg)
    return {"dev_pct": dev, "fs_na": fs * 1e9}


def spectrum(macro: hb.Macro) -> dict[str, float]:
    """The main transient's signals (5 kHz triangle on input 1, 100 kHz sine on input 2, full scale, 1 ms)
    through the static model and the output pole; the largest component other than the wanted sidebands."""
    rate, length = 20e6, 1e-3
    t = np.arange(int(rate * length)) / rate
    fs1, fs2 = macro.full_scale_vid(1), macro.full_scale_vid(2)
    triangle = fs1 * (2 * np.abs(2 * ((t * 5e3) % 1) - 1) - 1)
    sine = fs2 * np.sin(2 * np.pi * 1e5 * t)

    # evaluate on a grid of the static surface, then interpolate, to keep the record short
    grid1, grid2 = np.linspace(-fs1, fs1, 41), np.linspace(-fs2, fs2, 41)
    g1, g2 = np.meshgrid(grid1, grid2, indexing="ij")
    table = macro.iout(g1.ravel(), g2.ravel()).reshape(g1.shape)
    k1 = np.clip(np.searchsorted(grid1, triangle) - 1, 0, 39)
    k2 = np.clip(np.searchsorted(grid2, sine) - 1, 0, 39)
    a = (triangle - grid1[k1]) / (grid1[k1 + 1] - grid1[k1])
    b = (sine - grid2[k2]) / (grid2[k2 + 1] - grid2[k2])
    iout = ((1 - a) * (1 - b) * table[k1, k2] + a * (1 - b) * table[k1 + 1, k2]
            + (1 - a) * b * table[k1, k2 + 1] + a * b * table[k1 + 1, k2 + 1])

    # first-order output pole, then the spectrum
    alpha = 1 - np.exp(-2 * np.pi * macro.output_pole() / rate)
    filtered = np.empty_like(iout)
    state = iout[0]
    for k, value in enumerate(iout):
        state += alpha * (value - state)
        filtered[k] = state
    window = np.hanning(len(t))
    amplitude = np.abs(np.fft.rfft(filtered * window)) / window.sum() * 2
    freq = np.fft.rfftfreq(len(t), 1 / rate)

    # the wanted product lies at 100 kHz +- odd multiples of 5 kHz
    offset = np.abs(freq - 1e5)
    wanted = (np.abs(freq - 1e5) < 100e3) & (np.isclose(offset % 10e3, 5e3, atol=1.5e3))
    spur = amplitude.copy()
    spur[wanted | (freq < 2e3)] = 0
    k = int(np.argmax(spur))
    return {"spur_dbfs": float(20 * np.log10(spur[k] / hb.FULL_SCALE)), "spur_khz": float(freq[k] / 1e3),
            "wanted_peak_na": float(amplitude[wanted].max() * 1e9)}


def dice(macro: hb.Macro, gm_over_i: dict[str, float]) -> dict[str, float]:
    """A population of dice drawn from the mismatch terms, each term's output a linear sum of its draw: the
    untrimmed offset and what the DAC's 4 nA step leaves of it, each input's odd feedthrough term, and the
    gain's spread with what the plan's 1.45% gain step leaves after the trim."""
    rng = np.random.default_rng(SEED)
    eps = hb.term_sigmas(macro, gm_over_i)
    names = list(eps)
    fs1, fs2 = macro.full_scale_vid(1), macro.full_scale_vid(2)
    reads = {label: hb.term_reads(macro, a, b) for label, (a, b) in {
        "zero": (0.0, 0.0), "pp": (fs1, fs2), "nn": (-fs1, -fs2), "pn": (fs1, -fs2), "np": (-fs1, fs2),
        "p0": (fs1, 0.0), "n0": (-fs1, 0.0), "0p": (0.0, fs2), "0n": (0.0, -fs2)}.items()}
    draws = rng.standard_normal((DICE, len(names))) * np.array([eps[n] for n in names])
    vector = lambda label: np.array([reads[label][n] for n in names])

    offset = draws @ vector("zero")
    trimmed = offset - OFFSET_LSB * np.round(offset / OFFSET_LSB)
    in1 = draws @ ((vector("p0") - vector("n0")) / 2)
    in2 = draws @ ((vector("0p") - vector("0n")) / 2)
    worst_ft = np.maximum(np.abs(in1), np.abs(in2)) + np.abs(trimmed)
    gain = draws @ ((vector("pp") + vector("nn") - vector("pn") - vector("np")) / 4) / hb.FULL_SCALE * 100
    gain_left = gain - GAIN_STEP_PCT * np.round(gain / GAIN_STEP_PCT)
    return {"offset_sigma_na": float(offset.std() * 1e9), "offset_trimmed_max_na": float(np.abs(trimmed).max() * 1e9),
            "ft_max_na": float(worst_ft.max() * 1e9), "ft_yield_pct": float(np.mean(worst_ft < 25e-9) * 100),
            "gain_sigma_pct": float(gain.std()), "gain_trimmed_max_pct": float(np.abs(gain_left).max())}


def noise(macro: hb.Macro) -> dict[str, float]:
    """The model's output noise from 1 kHz to 1 MHz and its density at 10 kHz at (FS, FS)."""
    density = macro.noise_density(macro.full_scale_vid(1), macro.full_scale_vid(2))
    return {"irms_na": macro.noise_rms() * 1e9, "density_pa_rthz": float(np.sqrt(density) * 1e12)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("models", nargs="+", type=Path, help="model.json of each corner, as CORNER=PATH")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    rows = []
    for item in args.models:
        corner, _, path = str(item).partition("=")
        macro, data = load(Path(path))
        print(f"records: {corner}", flush=True)
        record = {"corner": corner, **{f"surface_{k}": v for k, v in surface(macro).items()},
                  **{f"spectrum_{k}": v for k, v in spectrum(macro).items()},
                  **{f"dice_{k}": v for k, v in dice(macro, data["gm_over_i"]).items()},
                  **{f"noise_{k}": v for k, v in noise(macro).items()}}
        rows.append(record)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(rows, indent=1))
    for row in rows:
        print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

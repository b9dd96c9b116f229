"""Datasheet curves from the ac and noise benches at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import noise, wrdata

RUNS = Path("build/signoff/aitenna.sim.{bench}/spec/{bench}/tt")
STAMP = {"Software": "doc/plot_curves.py (make plots), from signoff sim signoff/aitenna.toml at tt"}


def band(axis):
    axis.axvspan(150, 1000, color="0.92", zorder=0)
    axis.set_xscale("log")
    axis.set_xlabel("frequency (MHz)")
    axis.grid(True, which="both", linewidth=0.3)


# read the runs
ac = wrdata.read(Path(str(RUNS).format(bench="ac")) / "ac.dat")
spectrum = wrdata.read(Path(str(RUNS).format(bench="noise")) / "noise.dat")
print("plotting from", RUNS, file=sys.stderr)

# gain and match
figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
band(axis)
axis.plot(ac["frequency"] / 1e6, ac["gain_db"], label="gain (dB)")
axis.plot(ac["frequency"] / 1e6, ac["s11_db"], label="S11 (dB)")
axis.axhline(13, color="C0", linestyle=":", linewidth=0.8)
axis.axhline(-10, color="C1", linestyle=":", linewidth=0.8)
axis.set_title("Gain and S11, extracted core and bias, tt", fontsize=10)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig("doc/gain_s11_tt.png", metadata=STAMP)

# noise figure
figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
band(axis)
frequency = spectrum["frequency"]
axis.plot(frequency / 1e6, noise.noise_figure_db(spectrum["inoise_spectrum"]), label="NF (dB)")
axis.axhline(4.8, color="C0", linestyle=":", linewidth=0.8)
axis.set_title("Noise figure, extracted core and bias, tt", fontsize=10)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig("doc/nf_tt.png", metadata=STAMP)
print("wrote doc/gain_s11_tt.png and doc/nf_tt.png", file=sys.stderr)

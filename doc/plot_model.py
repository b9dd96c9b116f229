"""Datasheet curve of the model's gain against the transistors' at tt."""

import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, model_blocks, wrdata

RUNS = Path("build/signoff/aitenna.sim.{bench}/spec/{bench}/tt")
STAMP = {"Software": "doc/plot_model.py (make plots), from signoff sim signoff/aitenna.toml at tt"}
FREQUENCIES = (150e6, 200e6, 300e6, 400e6, 500e6, 600e6, 700e6, 800e6, 900e6, 1000e6)


# read the fitted parameters and the transistors' sweep
fitted = Path(str(RUNS).format(bench="model")) / "tone_verilator.params"
if not fitted.is_file():
    raise SystemExit(f"no {fitted}: run signoff sim signoff/aitenna.toml model --corner tt")
params = {}
for line in fitted.read_text().splitlines():
    name, value = line.split()
    params[name] = float(value)
ac = wrdata.read(Path(str(RUNS).format(bench="ac")) / "ac.dat")
print("plotting from", fitted, "and the ac bench", file=sys.stderr)

# sweep the model
with tempfile.TemporaryDirectory() as folder:
    try:
        gains = [model_blocks.model_gain_db("verilator", params, frequency, Path(folder),
                                            f"gain_{round(frequency / 1e6)}")
                 for frequency in FREQUENCIES]
    except MeasureError as error:
        raise SystemExit(f"model run failed: {error}")

# print the model's error at each frequency
transistors = np.interp(FREQUENCIES, ac["frequency"], ac["gain_db"])
print("frequency (MHz)  model (dB)  transistors (dB)  model - transistors (dB)")
for frequency, gain, reference in zip(FREQUENCIES, gains, transistors):
    print(f"{frequency / 1e6:15.0f}  {gain:10.3f}  {reference:16.3f}  {gain - reference:24.3f}")

# gain from the pin, model and transistors
figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
axis.axvspan(150, 1000, color="0.92", zorder=0)
axis.set_xscale("log")
axis.set_xlabel("frequency (MHz)")
axis.grid(True, which="both", linewidth=0.3)
axis.plot(ac["frequency"] / 1e6, ac["gain_db"], label="transistors, extracted core and bias")
axis.plot(np.array(FREQUENCIES) / 1e6, gains, "o", markersize=4, label="model in Verilator")
axis.set_ylabel("gain from the pin (dB)")
axis.set_title("Model against transistors, tt", fontsize=10)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig("doc/model_gain_tt.png", metadata=STAMP)
print("wrote doc/model_gain_tt.png", file=sys.stderr)

#!/usr/bin/env python3
"""Real-number model against the transistors at 500 MHz."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import welch

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, emit, fail, progress  # noqa: E402
from measure import model_blocks, model_fit, model_sim  # noqa: E402

TONE_HZ = 500e6
STEP = model_blocks.MODEL_STEP

# Noise run, and the band around 500 MHz over which its density, referred to the input bin by bin, is
# averaged; 2^19 steps in 2048-step segments give about 2 % of scatter
NOISE_STEPS = 2 ** 19
NOISE_SEGMENT = 2048
NOISE_BAND = (300e6, 700e6)
SEED = 1

# EMF of each tone in the model's two-tone run for its IIP2
IIP2_EMF = 10e-3


def block_runs(header, netlist, folder):
    """Fit the model from runs of the core at this corner."""
    core = model_blocks.ROOT / model_blocks.CORE

    # AC and two-tone levels in one run, with KLU
    ac = folder / "block_ac.dat"
    trans = [(level, folder / f"block_tran_{round(level * 1e3)}mv.dat")
             for level in model_blocks.LEVELS]
    control = model_blocks.ac_control(ac) + "\n" + model_blocks.tran_control(trans)
    deck = folder / "block.sp"
    model_blocks.write_deck(deck, "Aitenna core block runs for the model",
                            [header, netlist, core], ".options reltol=1e-4 klu", control)
    model_blocks.run_ngspice(deck, [ac] + [name for _, name in trans])

    # Noise in a run of its own, because KLU refuses .noise
    noise = folder / "block_noise.dat"
    deck = folder / "block_noise.sp"
    control = ("noise v(outp, outn) vtone1 lin 3 450e6 550e6\n"
               f"setplot noise1\nwrdata {noise} inoise_spectrum")
    model_blocks.write_deck(deck, "Aitenna core block noise for the model",
                            [header, netlist, core], "", control)
    model_blocks.run_ngspice(deck, [noise])

    freq, nodes = model_blocks.read_ac(ac)
    divider, pad, paths = model_blocks.fit_linear(freq, nodes)
    levels = {level: model_blocks.read_tran(name) for level, name in trans}
    polynomials = model_blocks.fit_polynomials(paths, levels)

    table = model_blocks.wrdata.read(noise)
    inoise = np.interp(TONE_HZ, model_blocks.wrdata.column(table, "frequency"),
                       model_blocks.wrdata.column(table, "inoise_spectrum"))
    params = model_blocks.parameters(divider, pad, paths, polynomials, float(inoise) ** 2)
    misfit = max(divider["misfit_db"], pad["misfit_db"], paths["cg"]["misfit_db"],
                 paths["cs"]["misfit_db"])
    return params, polynomials, misfit


def whole_circuit(header, netlist, folder):
    """Gain from the pin of the whole circuit at 500 MHz, from its own AC run."""
    data = folder / "whole_ac.dat"
    deck = folder / "whole.sp"
    body = model_blocks.ROOT / "benches/model_whole.spice"
    control = model_blocks.ac_control(data).replace(model_blocks.AC, "ac lin 3 450e6 550e6")
    model_blocks.write_deck(deck, "Aitenna whole circuit at 500 MHz for the model",
                            [header, netlist, body], ".options klu", control)
    model_blocks.run_ngspice(deck, [data])
    freq, nodes = model_blocks.read_ac(data)
    index = int(np.argmin(np.abs(freq - TONE_HZ)))
    if abs(freq[index] - TONE_HZ) > 1:
        raise MeasureError(f"{data} has no point at {TONE_HZ:g} Hz")
    return 20 * math.log10(abs((nodes["outp"][index] - nodes["outn"][index]) / nodes["pin"][index]))


def model_noise_figure(params, folder):
    """NF at 500 MHz from the model's output noise, referred to the source by the fitted gain."""
    run = model_sim.run("verilator", {**params, "dt_s": STEP, "steps": NOISE_STEPS, "seed": SEED,
                                      "tone1_hz": TONE_HZ, "tone1_v": 0, "tone2_hz": model_fit.F2,
                                      "tone2_v": 0}, folder, "noise_verilator")
    freq, density = welch(run["outp"] - run["outn"], fs=1 / STEP, nperseg=NOISE_SEGMENT)
    inside = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few noise bins around 500 MHz")
    divider, cg, cs = model_blocks.model_response(params, freq[inside])
    referred = float(np.mean(density[inside] / np.abs(divider * (cg - cs)) ** 2))
    return 10 * math.log10(model_fit.noise_factor(referred))


def main():
    try:
        header, netlist, folder = model_blocks.environment()
        if "MC_MM_SWITCH=1" in header.read_text().replace(" ", ""):
            raise MeasureError("this bench runs at nominal corners, because its noise run is a "
                               "deck of its own and would draw a sample's mismatch afresh")

        params, polynomials, misfit = block_runs(header, netlist, folder)
        transistor_db = whole_circuit(header, netlist, folder)

        gains = {}
        for simulator in ("verilator", "icarus"):
            gains[simulator] = model_blocks.model_gain_db(simulator, params, TONE_HZ, folder,
                                                          f"tone_{simulator}")
            progress(f"{simulator}: {gains[simulator]:.4f} dB from the pin, "
                     f"transistors {transistor_db:.4f} dB")
        nf_model = model_noise_figure(params, folder)
        tone, product = model_blocks.model_two_tone(params, IIP2_EMF, folder, "iip2_verilator")
        iip2 = model_fit.intercept_dbm(IIP2_EMF, tone, product, 2)
        _, cg, cs = model_blocks.model_response(params, TONE_HZ)

        emit("verilator_error_db", abs(gains["verilator"] - transistor_db))
        emit("icarus_error_db", abs(gains["icarus"] - transistor_db))
        emit("model_gain_500_db", gains["verilator"])
        emit("transistor_gain_500_db", transistor_db)
        for path in ("cg", "cs"):
            emit(f"{path}_a1", params[f"{path}_a1"])
            emit(f"{path}_a2_per_v", params[f"{path}_a2"])
            emit(f"{path}_a3_per_v2", params[f"{path}_a3"])
            emit(f"{path}_a2_angle_deg", polynomials[path]["a2_angle_deg"])
            emit(f"{path}_a3_angle_deg", polynomials[path]["a3_angle_deg"])
            emit(f"{path}_pole_ghz", params[f"{path}_f0_hz"] / 1e9)
            emit(f"{path}_pole_q", params[f"{path}_q"])
        emit("diff_a2_per_v", params["cg_a2"] - params["cs_a2"])
        emit("diff_a2_angle_deg", polynomials["diff"]["a2_angle_deg"])
        emit("input_gain", params["div_gain"])
        emit("fit_misfit_db", misfit)
        emit("model_balance_500_db", 20 * math.log10(abs(cg / cs)))
        emit("noise_density_nv", math.sqrt(params["noise_v2_hz"]) * 1e9)
        emit("model_nf_500_db", nf_model)
        emit("transistor_nf_500_db", 10 * math.log10(model_fit.noise_factor(params["noise_v2_hz"])))
        emit("model_iip2_dbm", iip2)
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

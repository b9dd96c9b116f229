#!/usr/bin/env python3
"""IIP2 of the real-number model at one mismatch sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, emit, fail  # noqa: E402
from measure import iip2, model_blocks  # noqa: E402

# EMF of each tone at the two levels of the model's run, 10 dB apart
LEVELS = (10e-3, 31.6e-3)
SLOPE_RANGE = (1.9, 2.1)

# FM carriers whose sum product falls in DAB band III
FM_TONES = (96e6, 104e6)


def block_runs(header, netlist, folder):
    """a1 and poles from AC and a2 from one two-tone level, in one run so the sample holds."""
    ac = folder / "block_ac.dat"
    level = model_blocks.LEVELS[0]
    tran = folder / "block_tran.dat"
    control = model_blocks.ac_control(ac) + "\n" + model_blocks.tran_control([(level, tran)])
    deck = folder / "block.sp"
    model_blocks.write_deck(deck, "Aitenna core block runs for the model's IIP2",
                            [header, netlist, model_blocks.ROOT / model_blocks.CORE],
                            ".options reltol=1e-4 klu", control)
    model_blocks.run_ngspice(deck, [ac, tran])

    freq, nodes = model_blocks.read_ac(ac)
    divider, pad, paths = model_blocks.fit_linear(freq, nodes)
    polynomials = model_blocks.fit_polynomials(paths, {level: model_blocks.read_tran(tran)})
    return model_blocks.parameters(divider, pad, paths, polynomials, 0.0), polynomials


def main():
    try:
        header, netlist, folder = model_blocks.environment()
        params, polynomials = block_runs(header, netlist, folder)

        low, high = (model_blocks.model_two_tone(params, emf, folder, f"iip2_{round(emf * 1e4)}")
                     for emf in LEVELS)
        fm_low, fm_high = (model_blocks.model_two_tone(params, emf, folder,
                                                       f"iip2_fm_{round(emf * 1e4)}",
                                                       FM_TONES, "sum")
                           for emf in LEVELS)
        emit("cg_a2_per_v", params["cg_a2"])
        emit("cs_a2_per_v", params["cs_a2"])
        emit("cg_a2_angle_deg", polynomials["cg"]["a2_angle_deg"])
        emit("cs_a2_angle_deg", polynomials["cs"]["a2_angle_deg"])
        emit("diff_a2_per_v", params["cg_a2"] - params["cs_a2"])
        emit("diff_a2_angle_deg", polynomials["diff"]["a2_angle_deg"])
        emit("path_gain_ratio", abs(params["cg_a1"] / params["cs_a1"]))
        iip2.report(LEVELS[0], fm_low, LEVELS[1], fm_high, SLOPE_RANGE, suffix="fm")
        iip2.report(LEVELS[0], low, LEVELS[1], high, SLOPE_RANGE)
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

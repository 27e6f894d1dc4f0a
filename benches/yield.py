#!/usr/bin/env python3
"""Model yield of the trimmed range and monotonicity, with mismatch sigmas from this run's block copies."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import blocks, dies, model_fit, pulse_run, spread, trim, waves  # noqa: E402

DIES = 10000
SEED = 1
LIMITS = ROOT / "signoff/delaytrim.limits.toml"

# copies in each deck, and what the decks feed them
DAC_COPIES = 8
DAC_WINDOWS_US = [59.8, 63.8, 67.8, 71.8, 75.8]
RAMP_COPIES = 12
RAMP_BIAS = 100e-9
RAMP_TRIMS = [0, 1, 2, 4, 8, 15]
OFFSET_COPIES = 8
REFERENCE_COPIES = 12


def copies_printed(output, name, count):
    return np.array([blocks.printed(output, f"{name}_{copy}") for copy in range(count)])


def block_sigmas(folder, header, netlist):
    """Mismatch sigmas of the blocks, each from copies in one deck at the corner."""
    def deck(name):
        return blocks.deck_text(ROOT / f"benches/{name}.sp", header, netlist, ROOT)

    run, _ = blocks.run(folder, "yield_dac", deck("yield_dac"))
    table = waves.read_table(run / "dac.dat", [f"vth{copy}" for copy in range(DAC_COPIES)])
    levels = np.array([waves.value_at(table["time"], table[f"vth{copy}"], np.array(DAC_WINDOWS_US) * 1e-6)
                       for copy in range(DAC_COPIES)])
    dac = spread.dac(levels)

    run, _ = blocks.run(folder, "yield_ramp", deck("yield_ramp"))
    names = [f"{side}{copy}" for copy in range(RAMP_COPIES) for side in ("output", "timer")]
    table = waves.read_table(run / "ramp.dat", names)
    if not np.array_equal(table["time"], np.arange(len(RAMP_TRIMS))):
        raise waves.MeasureError("the ramp sweep does not hold one point at each TRIM")
    output = np.array([table[f"output{copy}"] for copy in range(RAMP_COPIES)])
    timer = np.array([table[f"timer{copy}"] for copy in range(RAMP_COPIES)])
    ramp = spread.ramp(output, timer, RAMP_BIAS)

    _, text = blocks.run(folder, "yield_offset", deck("yield_offset"))
    offset_mv = spread.sigma(copies_printed(text, "error_mv", OFFSET_COPIES), "comparator copies")

    _, text = blocks.run(folder, "yield_iref", deck("yield_iref"))
    scale = spread.relative_sigma(copies_printed(text, "ratio_x_h", REFERENCE_COPIES), "reference copies")

    return {
        "SIGMA_UNIT": dac["unit"],
        "SIGMA_N0": dac["n0"],
        "SIGMA_DAC_GAIN": dac["gain"],
        "SIGMA_TRIM_INPUT": ramp["input"],
        "SIGMA_TRIM_OUTPUT": ramp["output"],
        "SIGMA_RAMP_GAIN": ramp["gain"],
        "SIGMA_OFFSET": offset_mv * 1e-3,
        "SIGMA_SCALE": scale,
    }


def nominal(folder, header, netlist, supply, conditions, prefix):
    """The model's parameters on a die without mismatch, fitted as the model bench fits them."""
    extra = [blocks.MISMATCH_OFF, *conditions]
    vth, slopes, delays = blocks.fit_runs(folder, header, netlist, ROOT, supply, extra, prefix)
    return model_fit.parameters(vth, slopes, delays)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    limits = dies.range_limits(LIMITS)

    sigmas = block_sigmas(folder, header, netlist)
    print(f"sigma_dac_unit_pct = {sigmas['SIGMA_UNIT'] * 100:.3f}")
    print(f"sigma_n0_pct = {sigmas['SIGMA_N0'] * 100:.3f}")
    print(f"sigma_dac_gain_pct = {sigmas['SIGMA_DAC_GAIN'] * 100:.3f}")
    print(f"sigma_trim_input_pct = {sigmas['SIGMA_TRIM_INPUT'] * 100:.3f}")
    print(f"sigma_trim_output_pct = {sigmas['SIGMA_TRIM_OUTPUT'] * 100:.3f}")
    print(f"sigma_ramp_gain_pct = {sigmas['SIGMA_RAMP_GAIN'] * 100:.3f}")
    print(f"sigma_offset_mv = {sigmas['SIGMA_OFFSET'] * 1e3:.4f}")
    print(f"sigma_scale_pct = {sigmas['SIGMA_SCALE'] * 100:.3f}")

    tester_values = nominal(folder, header, netlist, blocks.TESTER_VDD, blocks.tester_conditions(), "tester_")
    corner_values = nominal(folder, header, netlist, supply, [], "corner_")
    print(f"td_ns_at_70_tester = {tester_values['TD_REFERENCE'] * 1e9:.3f}")
    print(f"td_ns_at_70_corner = {corner_values['TD_REFERENCE'] * 1e9:.3f}")

    run = folder / "dies"
    dies.build(run, ROOT, sigmas, tester_values, corner_values, DIES, SEED, pulse_run.TESTER_TRIM)
    _, picked, corner = dies.run(run, DIES, pulse_run.TESTER_TRIM)
    tally = dies.judge(picked, corner, limits)
    codes = [code for code in picked.values() if code is not None]
    print(f"dies = {tally.dies}")
    print(f"rejected_dies = {tally.rejected}")
    print(f"range_misses = {tally.range_misses}")
    print(f"step_misses = {tally.step_misses}")
    print(f"dies_at_trim_end = {sum(code in (0, 15) for code in codes)}")
    print(f"worst_code0_error_pct = {tally.worst_error[0] * 100:.3f}")
    print(f"worst_code15_error_pct = {tally.worst_error[15] * 100:.3f}")
    if codes:
        print(f"least_step_ns = {tally.least_step_ns:.3f}")
    print(f"yield_pct = {tally.yield_pct:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.MeasureError, trim.TrimError) as error:
        sys.exit(f"yield: {error}")

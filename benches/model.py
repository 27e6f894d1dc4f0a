#!/usr/bin/env python3
"""The real-number model against the transistor widths: its parameters fitted from this run's block runs."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delaytrim import blocks, model_fit, pulse_run, waves  # noqa: E402

TRIM = 7


def model_widths(folder, values):
    run = folder / "model"
    run.mkdir(exist_ok=True)
    (run / "fit.svh").write_text(model_fit.override_text(values))
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(run), "-s", "model_widths", "-P", f"model_widths.TRIM={TRIM}",
         "-o", str(run / "model.vvp"), str(ROOT / "model/tb/model_widths.sv"), str(ROOT / "model/zcs_timer_model.sv")],
        capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise waves.MeasureError(f"iverilog: {(build.stdout + build.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(run / "model.vvp")], capture_output=True, text=True)
    (run / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise waves.MeasureError(f"vvp failed in {run}, see run.log")
    return [blocks.printed(done.stdout, f"model_width_ns_{code:02d}") for code in model_fit.CODES]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # The block runs and the whole timer's pulse runs, two halves of the codes, run side by
    # side, since the pulse runs take most of the bench's time.
    supply = float(os.environ["SIGNOFF_VDD"])
    codes = list(model_fit.CODES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        width_runs = [pool.submit(pulse_run.widths_ns, folder, half, TRIM, header, netlist, ROOT,
                                  name=f"widths_{half[0]:02d}_{half[-1]:02d}") for half in (codes[:8], codes[8:])]
        vth, slopes, delays = blocks.fit_runs(folder, header, netlist, ROOT, supply)
        transistor = [width for future in width_runs for width in future.result()]

    values = model_fit.parameters(vth, slopes, delays)
    n0, units, dac_residual = model_fit.fit_dac(vth)
    scale, output_unit, input_unit, ramp_residual = model_fit.fit_ramp(slopes)
    print(f"n0_units = {n0 / units[0]:.4f}")
    for bit, current in enumerate(units):
        print(f"unit_na_bit{bit} = {current * 1e9:.4f}")
    print(f"dac_residual_mv = {dac_residual * 1e3:.4f}")
    print(f"slope_trim7_mv_us = {slopes[TRIM] * 1e-3:.3f}")
    print(f"trim_output_unit = {output_unit:.4f}")
    print(f"trim_input_unit = {input_unit:.4f}")
    print(f"ramp_residual_pct = {ramp_residual * 100:.4f}")
    print(f"td_ns_at_70 = {values['TD_REFERENCE'] * 1e9:.3f}")
    print(f"td_ns_per_octave = {values['TD_PER_OCTAVE'] * 1e9:.3f}")

    # the model and the whole timer at every code
    model = model_widths(folder, values)
    errors = []
    for code in model_fit.CODES:
        errors.append(model[code] - transistor[code])
        print(f"width_ns_{code:02d} = {transistor[code]:.3f}")
        print(f"model_width_ns_{code:02d} = {model[code]:.3f}")
    print(f"max_error_ns = {max(abs(error) for error in errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        sys.exit(f"model: {error}")

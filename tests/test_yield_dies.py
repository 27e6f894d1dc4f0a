import statistics
import subprocess
from pathlib import Path

import pytest

from delaytrim import dies, model_fit, waves

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["SIGMA_UNIT", "SIGMA_N0", "SIGMA_DAC_GAIN", "SIGMA_TRIM_INPUT", "SIGMA_TRIM_OUTPUT",
         "SIGMA_RAMP_GAIN", "SIGMA_OFFSET", "SIGMA_SCALE"]
# the corner's fit differs from the tester's in its capacitor alone, so its widths are 10% longer
TESTER = {"C_R": 2.0e-12}
CORNER = {"C_R": 2.2e-12}


def sigmas(**given):
    return {name: given.get(name, 0.0) for name in NAMES}


def model_widths(folder, values, trim):
    """Widths of the model alone at every code, from the model bench's own testbench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.svh").write_text(model_fit.override_text(values))
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "model_widths", "-P", f"model_widths.TRIM={trim}",
                    "-o", str(folder / "model.vvp"), str(ROOT / "model/tb/model_widths.sv"),
                    str(ROOT / "model/zcs_timer_model.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], capture_output=True, text=True, check=True).stdout
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("model_width_ns_")]


def test_matched_dies_are_the_nominal_model(tmp_path):
    dies.build(tmp_path / "dies", ROOT, sigmas(), TESTER, CORNER, 20, 1, 3)
    tester, picked, corner = dies.run(tmp_path / "dies", 20, 3)
    nominal = model_widths(tmp_path / "tester", TESTER, 3)
    assert all(widths == pytest.approx([nominal[0], nominal[15]], abs=1e-3) for widths in tester.values())
    assert len(set(picked.values())) == 1
    trim = picked[0]
    assert all(widths == pytest.approx(model_widths(tmp_path / "corner", CORNER, trim), abs=1e-3)
               for widths in corner.values())


def test_offset_moves_code0_by_its_sigma_over_the_slope(tmp_path):
    dies.build(tmp_path, ROOT, sigmas(SIGMA_OFFSET=2e-3), TESTER, CORNER, 400, 1, 3)
    tester, _, _ = dies.run(tmp_path, 400, 3)
    nominal = model_widths(tmp_path / "nominal", TESTER, 3)
    ns_per_volt = (nominal[15] - nominal[0]) / 15 / (model_fit.R_L * 10e-9)
    spread = statistics.stdev(widths[0] for widths in tester.values())
    assert spread == pytest.approx(2e-3 * ns_per_volt, rel=0.12)
    # the offset is common to both codes of a die
    assert all(widths[1] - widths[0] == pytest.approx(nominal[15] - nominal[0], abs=1e-2)
               for widths in tester.values())


def test_units_move_the_steps_and_not_the_trim(tmp_path):
    dies.build(tmp_path, ROOT, sigmas(SIGMA_UNIT=0.05), TESTER, CORNER, 200, 1, 3)
    _, picked, corner = dies.run(tmp_path, 200, 3)
    trim = statistics.mode(picked.values())
    single = [corner[die][1] - corner[die][0] for die, code in picked.items() if code == trim]
    nominal = model_widths(tmp_path / "nominal", CORNER, trim)
    assert len(single) > 150
    assert statistics.stdev(single) == pytest.approx(0.05 * (nominal[1] - nominal[0]), rel=0.15)


def test_the_seed_sets_the_dies(tmp_path):
    found = []
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        dies.build(tmp_path / name, ROOT, sigmas(SIGMA_SCALE=0.03), TESTER, CORNER, 10, seed, 3)
        found.append(dies.run(tmp_path / name, 10, 3)[0])
    assert found[0] == found[1]
    assert found[0] != found[2]


def test_a_rejected_die_is_not_pulsed_at_the_corner(tmp_path):
    dies.build(tmp_path, ROOT, sigmas(SIGMA_SCALE=0.03), TESTER, CORNER, 3, 1, 3)
    (tmp_path / "trims.txt").write_text("5\n-1\n9\n")
    text = dies.simulate(tmp_path, "corner", 3, f"+trims={tmp_path / 'trims.txt'}")
    assert set(dies.read(text, "corner", [0, 2], 16)) == {0, 2}


def test_a_short_trims_file_fails(tmp_path):
    dies.build(tmp_path, ROOT, sigmas(), TESTER, CORNER, 3, 1, 3)
    (tmp_path / "trims.txt").write_text("5\n")
    with pytest.raises(waves.MeasureError):
        dies.simulate(tmp_path, "corner", 3, f"+trims={tmp_path / 'trims.txt'}")


def test_both_models_get_the_same_draws(tmp_path):
    every = {name: 0.03 for name in NAMES} | {"SIGMA_OFFSET": 1e-3}
    dies.build(tmp_path, ROOT, every, TESTER, CORNER, 50, 1, 3)
    tester = dies.read(dies.simulate(tmp_path, "tester", 50), "tester", range(50), 2)
    (tmp_path / "trims.txt").write_text("3\n" * 50)
    corner = dies.read(dies.simulate(tmp_path, "corner", 50, f"+trims={tmp_path / 'trims.txt'}"), "corner", range(50), 16)
    ratios = [(corner[die][15] - corner[die][0]) / (tester[die][1] - tester[die][0]) for die in range(50)]
    assert ratios == pytest.approx([1.1] * 50, rel=1e-5)
    assert statistics.stdev(widths[1] for widths in tester.values()) > 20

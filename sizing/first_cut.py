#!/usr/bin/env python3
"""First-cut sizes of the timer from the gm/ID tables and the delay equation."""

import csv
import math
from pathlib import Path

TABLES = Path(__file__).parent / "tables"
BOLTZMANN_OVER_Q = 8.617333e-5
UT = BOLTZMANN_OVER_Q * 300.15

# targets
STEP_NS = 2000 / 15
WIDTH0_NS = 500.0
# t_d from the comparator bench at tt and 70 mV/us, VTH at code 15 from the DAC at 27 C
TD_NS = 113.0
VTH15_V = 0.1585
# 2 pF of MIM plus about 0.14 pF of switches, comparator input and ceiling detector
C_R_F = 2.15e-12
I_X = 40e-9
I_H = 100e-9
I_U = 10e-9
K = 8
TRIM_NOMINAL = 7

# kit sheet resistances (ohm/square) and the width we draw resistors at
RS_XHIGH = 2000.0
RS_HIGH = 325.0
RES_WIDTH_UM = 0.35


def table(device):
    with open(TABLES / f"gmid_{device}.csv") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    return [{key: float(value) for key, value in row.items()} for row in rows]


def slope_factor(device, length):
    peak = max(row["gm_over_id_per_v"] for row in table(device) if row["l_um"] == length and row["vgs_v"] > 0.05)
    return 1 / (UT * peak)


def bias_of(device, length, width, current):
    """|VGS| and gm/ID of a device of the given size carrying current."""
    rows = [row for row in table(device) if row["l_um"] == length and row["vgs_v"] > 0.1]
    row = min(rows, key=lambda row: abs(math.log(row["id_per_um_a"] * width / current)))
    return row["vgs_v"], row["gm_over_id_per_v"]


def resistor_length(resistance, sheet):
    return resistance * (RES_WIDTH_UM - 0.056) / sheet


def main():
    n = slope_factor("nfet_01v8_lvt", 8)
    r_x = n * UT * math.log(K) / I_X
    r_h = n * UT * math.log(K) / I_H

    n0 = (WIDTH0_NS - TD_NS) / STEP_NS
    r_l = VTH15_V / ((n0 + 15) * I_U)
    slope = VTH15_V / ((n0 + 15) * STEP_NS * 1e-9)
    i_r = C_R_F * slope
    mirror = (60 - TRIM_NOMINAL) / (40 + TRIM_NOMINAL)
    k = i_r / (I_H * mirror)

    unit_vgs, unit_ratio = bias_of("pfet_01v8_lvt", 10, 1.0, I_U)
    ramp_vgs, ramp_ratio = bias_of("pfet_01v8_lvt", 4, 1.0, I_H / (40 + TRIM_NOMINAL))

    rows = [
        ("slope factor n (nfet_01v8_lvt, L 8 um)", f"{n:.2f}"),
        ("R_X, res_xhigh_po", f"{r_x / 1e6:.2f} MOhm, l = {resistor_length(r_x, RS_XHIGH):.0f} um at w = 0.35 um"),
        ("R_H, res_high_po", f"{r_h / 1e6:.2f} MOhm, l = {resistor_length(r_h, RS_HIGH):.0f} um at w = 0.35 um"),
        ("N0", f"{n0:.2f} units"),
        ("R_L, res_xhigh_po", f"{r_l / 1e6:.3f} MOhm"),
        ("ramp slope", f"{slope / 1e3:.1f} mV/us"),
        ("I_R at TRIM 7", f"{i_r * 1e9:.0f} nA, so k = {k:.2f} on the 53/47 trim mirror"),
        ("DAC unit, pfet 1/10 at I_U", f"|VGS| = {unit_vgs:.2f} V, gm/ID = {unit_ratio:.1f} /V"),
        ("ramp mirror input unit, pfet 1/4", f"|VGS| = {ramp_vgs:.2f} V, gm/ID = {ramp_ratio:.1f} /V"),
    ]
    for name, value in rows:
        print(f"{name:40s} {value}")


if __name__ == "__main__":
    main()

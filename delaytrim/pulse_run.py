"""Pulse widths of the whole timer at given codes, from one ngspice run."""

import os
import re
import subprocess
from pathlib import Path

from delaytrim import trim, waves

RAMP_US = 10.0
FIRST_PULSE_US = 65.0
# PHASE is high for the whole 15 us of the NMOS phase between pulses, since the comparator
# stores its offset in the last microseconds of it.
PERIOD_US = 19.5
LOW_US = 4.5
EDGE_NS = 5.0

# The bench's own solver settings, and the fine fixed step that they are checked against.
SOLVER = {
    "bench": ["* breakpoints at the pulse edges",
              ".include {root}/benches/solver_guard.inc",
              "xguard xtimer.ramp xtimer.vth xtimer.stop xtimer.ceil xtimer.stop pgate phase ready solver_guard end_tick=2n hold_tick=5n",
              ".option method=gear"],
    "reference": [".option method=gear reltol=1e-4"],
}
STEPS = {"bench": ("4n", "100n"), "reference": ("0.5n", "0.5n")}


def _pwl(points):
    return " ".join(f"{time:.9g}u {value}" for time, value in points)


def _phase_points(count):
    edge = EDGE_NS / 1000
    # PHASE rises 15 us before the first fall, as the clock gives it, so that the first
    # pulse's offset storage is no longer than the others'
    first_rise = FIRST_PULSE_US - (PERIOD_US - LOW_US)
    points = [(0, "0"), (first_rise, "0"), (first_rise + edge, "{vdd}")]
    for index in range(count):
        fall = FIRST_PULSE_US + index * PERIOD_US
        points += [(fall, "{vdd}"), (fall + edge, "0"), (fall + LOW_US, "0"), (fall + LOW_US + edge, "{vdd}")]
    return points


def _bit_points(codes, bit):
    """Each code is set 0.5 us into the PHASE-high gap before its pulse, as the search sets it."""
    edge = EDGE_NS / 1000
    points = [(0, "0")]
    level = "0"
    for index, code in enumerate(codes):
        new = "{vdd}" if code >> bit & 1 else "0"
        change = FIRST_PULSE_US + index * PERIOD_US - (PERIOD_US - LOW_US) + 0.5
        points += [(change, level), (change + edge, new)]
        level = new
    return points


def deck(codes, trim, header, netlist, root, temp=None, vdd=None, solver="bench"):
    """Deck text: the timer from a supply ramp, one pulse for each code, with the bench's
    solver settings or the fine fixed-step reference."""
    stop = FIRST_PULSE_US + len(codes) * PERIOD_US
    lines = [f"timer pulse widths at codes {' '.join(map(str, codes))}, TRIM {trim}",
             f".include {header}", f".include {netlist}", f".include {root}/cells/zcs_timer.spice"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [
        "",
        "* supplies through their source resistance",
        f"Vsupply supply 0 PWL(0 0 {RAMP_US}u {{vdd}})",
        "Rsupply supply vdd 10",
        "Vout_source vout_source 0 {vout}",
        "Rout vout_source vout 1",
        "",
        "* controls through 10 kOhm with 5 ns edges",
        f"Vphase phase_source 0 PWL({_pwl(_phase_points(len(codes)))})",
        "Rphase phase_source phase 1k",
    ]
    for bit in range(4):
        lines += [f"Vcode{bit} code{bit}_source 0 PWL({_pwl(_bit_points(codes, bit))})",
                  f"Rcode{bit} code{bit}_source code{bit} 10k"]
    for bit in range(4):
        level = "{vdd}" if trim >> bit & 1 else "0"
        lines += [f"Vtrim{bit} trim{bit}_source 0 PWL(0 0 {RAMP_US}u {level})",
                  f"Rtrim{bit} trim{bit}_source trim{bit} 10k"]
    lines += [
        "",
        "* switch node held low, as between pulses",
        "Rsw vsw 0 1k",
        "",
        "* power PMOS gate driver on VOUT",
        "XMdrive_p pgate pmos_on vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMdrive_n pgate pmos_on 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Cgate pgate 0 200f",
        "",
        "xtimer vdd 0 vout vsw pgate phase code0 code1 code2 code3 trim0 trim1 trim2 trim3 pmos_on early ready zcs_timer",
        "",
        "* upper rail for the VTH watch",
        waves.RAIL_SOURCE,
        "",
        *(line.format(root=root) for line in SOLVER[solver]),
        "",
        f".save v(pmos_on) v(ready) {waves.RAIL_SAVES}",
        ".control",
        "set num_threads=1",
        *waves.RAIL_WATCH,
        "tran {} {}u 0 {} uic".format(STEPS[solver][0], stop, STEPS[solver][1]),
        *waves.RAIL_CHECK,
        "wrdata pulses.dat v(pmos_on) v(ready)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def widths_ns(folder, codes, trim, header, netlist, root, temp=None, vdd=None, name="pulses", solver="bench"):
    """Runs the deck in folder and returns the width of each code's pulse in ns."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(codes, trim, header, netlist, root, temp, vdd, solver))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        rail = waves.rail_message(folder / "run.log")
        if rail:
            raise waves.MeasureError(f"{rail} in {folder}")
        raise waves.MeasureError(f"ngspice failed in {folder}, see run.log")
    table = waves.read_table(folder / "pulses.dat", ["pmos_on", "ready"])
    supply = float(vdd) if vdd is not None else float(os.environ["SIGNOFF_VDD"])
    found = [(start, width) for start, width in waves.pulses(table["time"], table["pmos_on"], supply / 2)
             if start > FIRST_PULSE_US * 1e-6 - 0.5e-6]
    if len(found) != len(codes):
        raise waves.MeasureError(f"{len(found)} pulses for {len(codes)} codes in {folder}")
    for index, (start, _) in enumerate(found):
        expected = (FIRST_PULSE_US + index * PERIOD_US) * 1e-6
        if not expected < start < expected + LOW_US * 1e-6:
            raise waves.MeasureError(f"pulse {index} starts at {start * 1e6:.3f} us, outside its PHASE low")
    return [width * 1e9 for _, width in found]


# The tester measures at TRIM 3, near the slow end. The comparator's storage timer runs on
# the ramp current, and a slow die at TRIM 7 trips it so late that a mismatched one stored too
# little and ended its code-15 pulse early on the tester.
TESTER_TRIM = 3


def tester_trim(folder, header, netlist, root, measured_trim=TESTER_TRIM):
    """The tester's step on this die: widths at codes 0 and 15 at 27 C and 0.9 V, then the
    TRIM that delaytrim.trim picks. Returns (TRIM, tester widths, predicted widths)."""
    tester = widths_ns(folder, [0, 15], measured_trim, header, netlist, root, temp=27, vdd=0.9, name="tester")
    picked, predicted = trim.pick(tester[0], tester[1], measured_trim, trim.N0)
    return picked, tester, predicted


def mismatch_on(header):
    """True when the corner's header turns the kit's mismatch on (a sample), False for the
    nominal die."""
    text = Path(header).read_text()
    found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise waves.MeasureError(f"{header} sets MC_MM_SWITCH {len(found)} times ({', '.join(found) or 'never'}), "
                                 "so the die is neither nominal nor a sample")
    return found[0] == "1"


# How far the TRIM that a sample's own corner widths ask for may lie from the TRIM it ran at.
# One TRIM step moves the width by about 4.2%. The scale mismatch of up to about 3% sigma
# (pending list, scale_mismatch) takes a die at 3.3 sigma about 2.4 steps away, and the
# corner's conditions differ from the tester's by up to a step more, so only a TRIM that is
# off by more than that is taken as stale. The nominal dnl run checks the table exactly.
FIT_CODES = 4


def corner_trim(width0_ns, width15_ns, ran_trim):
    """TRIM that delaytrim.trim would pick from widths measured at the corner at ran_trim."""
    try:
        picked, _ = trim.pick(width0_ns, width15_ns, ran_trim, trim.N0)
    except trim.Rejected as rejected:
        picked = rejected.trim
    except trim.TrimError as error:
        raise waves.MeasureError(str(error)) from None
    return picked


def check_fit(width0_ns, width15_ns, ran_trim):
    """Fails when a sample's own widths ask for a TRIM more than FIT_CODES from the one it
    ran at, which means the bench's TRIM for the corner no longer fits the design."""
    wanted = corner_trim(width0_ns, width15_ns, ran_trim)
    if abs(wanted - ran_trim) > FIT_CODES:
        raise waves.MeasureError(
            f"the sample ran at TRIM {ran_trim}, but its widths ({width0_ns:.1f} and {width15_ns:.1f} ns "
            f"at codes 0 and 15) ask for TRIM {wanted}: the bench's TRIM for this corner is stale")
    return wanted

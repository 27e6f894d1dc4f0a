"""Power-up behaviour of the timer: no pulse before READY, break-before-make."""

import sys

import numpy as np

from delaytrim.waves import MeasureError, crossings, post_main, value_at

COLUMNS = ["phase", "pmos_on", "ready", "vdd"]
MIN_BBM = 10e-9

# While the supply ramps, from MIN_SUPPLY to RAMP_END of its final value, signals are
# sliced at half the present supply. PMOS_ON is not driven to either rail there, so a
# pulse is a rise of more than PULSE_STEP of the present supply within a PHASE low.
MIN_SUPPLY = 0.2
RAMP_END = 0.9
PULSE_STEP = 0.25


def edges(time, signal, level):
    return crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")


def ramp_figures(table, ready_time):
    """Pulses during the supply ramp, and the PHASE falls there that found READY high.

    Early in the ramp READY can follow the start-up to most of a low supply. Only the
    time before READY rises at half the final supply counts.
    """
    time, supply = table["time"], table["vdd"]
    half = supply / 2
    low = table["phase"] <= half
    early = (time < ready_time) & (supply >= MIN_SUPPLY) & (supply < RAMP_END * supply[-1])
    falls = [index for index in np.nonzero(~low[:-1] & low[1:])[0] + 1 if early[index]]
    pulses = 0
    ready_high = 0
    for fall in falls:
        ends = np.nonzero(~low[fall:])[0]
        end = fall + ends[0] if ends.size else len(time)
        rise = table["pmos_on"][fall:end] - table["pmos_on"][fall]
        if np.any(rise > PULSE_STEP * supply[fall:end]):
            pulses += 1
        if table["ready"][fall] > half[fall]:
            ready_high += 1
    return pulses, ready_high


def evaluate(table):
    """Figures of one power-up record, and the reasons it fails (empty when it passes).

    Every signal is sliced at half the final supply, which is where the power-stage
    driver switches. A pulse is a rising edge of PMOS_ON.
    """
    time = table["time"]
    level = 0.5 * float(table["vdd"][-1])
    if level <= 0:
        raise MeasureError("the supply never came up")

    ready_rises, _ = edges(time, table["ready"], level)
    if ready_rises.size == 0:
        raise MeasureError("READY never rises")
    ready_time = ready_rises[0]

    phase_rises, phase_falls = edges(time, table["phase"], level)
    pulse_rises, _ = edges(time, table["pmos_on"], level)
    if pulse_rises.size == 0:
        raise MeasureError("PMOS_ON never rises")

    ramp_pulses, glitch_falls = ramp_figures(table, ready_time)
    figures = {
        "ready_us": ready_time * 1e6,
        "first_pulse_us": pulse_rises[0] * 1e6,
        "pulses": pulse_rises.size,
        "pulses_before_ready": int(np.sum(pulse_rises < ready_time)),
        "ramp_pulses": ramp_pulses,
        "glitch_phase_falls": glitch_falls,
    }

    # A pulse belongs to the last PHASE fall before it, and PHASE must still be low.
    bbm = []
    orphans = 0
    unready = 0
    for rise in pulse_rises:
        earlier = phase_falls[phase_falls < rise]
        if earlier.size == 0 or np.any((phase_rises > earlier[-1]) & (phase_rises < rise)):
            orphans += 1
            continue
        fall = earlier[-1]
        bbm.append(rise - fall)
        if value_at(time, table["ready"], fall)[0] < level:
            unready += 1
    figures["pulses_without_ready"] = unready
    figures["pulses_outside_phase_low"] = orphans
    figures["min_bbm_ns"] = min(bbm) * 1e9 if bbm else float("nan")

    both_high = (table["phase"] > level) & (table["pmos_on"] > level)
    figures["overlap_ns"] = float(np.sum(np.diff(time)[both_high[:-1] & both_high[1:]])) * 1e9

    failures = []
    if figures["pulses_before_ready"]:
        failures.append(f"{figures['pulses_before_ready']} pulses before READY")
    if ramp_pulses:
        failures.append(f"{ramp_pulses} pulses on PHASE falls during the supply ramp")
    if unready:
        failures.append(f"{unready} pulses after a PHASE fall that found READY low")
    if orphans:
        failures.append(f"{orphans} pulses not inside a PHASE low")
    if not bbm or min(bbm) < MIN_BBM:
        failures.append(f"break-before-make of {figures['min_bbm_ns']:.3g} ns, under {MIN_BBM * 1e9:g} ns")
    if figures["overlap_ns"] > 0:
        failures.append(f"PHASE and PMOS_ON both high for {figures['overlap_ns']:.3g} ns")
    return figures, failures


def main():
    return post_main("powerup", "powerup.dat", COLUMNS, evaluate)


if __name__ == "__main__":
    sys.exit(main())

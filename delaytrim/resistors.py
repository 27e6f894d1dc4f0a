"""Model-card temperature factors of the poly resistors, for the res_xhigh_po share of R_H.

ngspice drops the coefficient of res_xhigh_po's body, a behavioural element in the kit's combined
library that the benches load, so the drift bench scales the share's length by the card's factor
instead.
"""

import re

from delaytrim.waves import MeasureError

# Body coefficients from the kit's model card. res_xhigh_po's tc1 is the -1.47e-3 on the body
# resistor's own line in the card's sky130_fd_pr__res_xhigh_po and its __base, which ngspice
# applies where it loads that card. The card's .model resbody, which its body does not use,
# adds -5e-7 * var_mult * rsheet, and var_mult is 0 at the typical resistor corner. The combined
# library that the benches load writes that term with the whole sheet, -2.47e-3 at 2000 Ohm/sq,
# on a body whose coefficient ngspice drops.
CARD = {
    "res_xhigh_po": {"tc1": -1.47e-3, "tc2": 2.7e-6, "tnom": 25.0},
    "res_high_po": {"tc1": 0.514e-3, "tc2": 0.122e-5, "tnom": 30.0},
}

# The res_xhigh_po instances of R_H and of its replica in iref, by name
SHARE_PREFIXES = ("XRhx", "XRohx")
SHARE_COUNT = 4


def factor(device, temp, reference=27.0):
    """Card resistance at temp over the card resistance at reference."""
    if device not in CARD:
        raise MeasureError(f"no model card coefficients for {device!r}")
    card = CARD[device]

    def absolute(t):
        delta = t - card["tnom"]
        return 1 + card["tc1"] * delta + card["tc2"] * delta * delta

    return absolute(temp) / absolute(reference)


def scale_share(netlist, scale):
    """The netlist text with the length of every R_H share instance in iref multiplied by scale.

    The body is rsh * (l - 0.0592) / w, so scaling l by the factor scales the share's
    resistance to within 0.01% at the lengths used.
    """
    inside = False
    found = 0
    lines = []
    share = re.compile(rf"^({'|'.join(SHARE_PREFIXES)})\d+\s", re.I)
    length = re.compile(r"(\bl\s*=\s*)([0-9.eE+-]+)", re.I)
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "iref"
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and share.match(line):
            if "res_xhigh_po" not in line:
                raise MeasureError(f"share instance is not res_xhigh_po: {line}")
            line, count = length.subn(lambda match: f"{match.group(1)}{float(match.group(2)) * scale:.6g}", line)
            if count != 1:
                raise MeasureError(f"no single l= in share instance: {line}")
            found += 1
        lines.append(line)
    if found != SHARE_COUNT:
        raise MeasureError(f"{found} R_H share instances in iref, expected {SHARE_COUNT}")
    return "\n".join(lines) + "\n"

"""signoff sim runs outside CI: a configuration written under build/ with its own corners and benches."""

import re
import subprocess
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT_CONFIG = ROOT / "signoff/delaytrim.toml"
LIMITS = ROOT / "signoff/delaytrim.limits.toml"


class RunError(RuntimeError):
    """A run that gave no trustworthy figures."""


def locked_corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def project_benches():
    return {bench["name"]: bench for bench in tomllib.loads(PROJECT_CONFIG.read_text())["bench"]}


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def write_config(name, corners, benches):
    """A kind-models configuration with the project's cells, these corners and these benches."""
    project = tomllib.loads(PROJECT_CONFIG.read_text())
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             f'no_liberty = "{name}: runs outside CI, no rows"', "", "[library]"]
    lines += [f"{key} = {_value(value)}" for key, value in project["library"].items()]
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {_value(value)}" for key, value in cell.items()]
    for corner in corners:
        lines += ["", "[[corner]]"] + [f"{key} = {_value(value)}" for key, value in corner.items()]
    for bench in benches:
        lines += ["", "[[bench]]"] + [f"{key} = {_value(value)}" for key, value in bench.items()]
    path = ROOT / "build/verify" / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


LINE = re.compile(r"^(\S+) (\S+): (.*)$")


def _number(text, bench, corner, key):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{bench} at {corner}: {key} = {text!r} is not a number") from None


def figures(text, bench, corner, log=None):
    """The name = value figures that signoff sim printed for one bench at one corner.

    A figure that the run printed more than once comes as (least, greatest). signoff sim
    shortens a long list to its first figures and "and N more"; the rest are then read from
    the run's own log, which must hold exactly N others.
    """
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] == bench and match[2] == corner:
            found = {}
            items = match[3].split(", ")
            shortened = re.fullmatch(r"(.*) and (\d+) more", items[-1])
            if shortened:
                items[-1] = shortened[1]
            for item in items:
                key, equals, value = item.partition("=")
                if not equals:
                    raise RunError(f"{bench} at {corner}: unparsed figure {item!r}")
                key = key.strip()
                low, dots, high = value.partition("..")
                if dots:
                    found[key] = (_number(low, bench, corner, key), _number(high, bench, corner, key))
                else:
                    found[key] = _number(value, bench, corner, key)
            if shortened:
                found.update(_rest(found, int(shortened[2]), log, bench, corner))
            return found
    raise RunError(f"no figures for {bench} at {corner}")


def _rest(found, count, log, bench, corner):
    """The figures that signoff sim left out of its line, from the run's command.log."""
    if log is None or not Path(log).is_file():
        raise RunError(f"{bench} at {corner}: {count} figures left out of signoff's line and no run log to read")
    rest = {}
    for line in Path(log).read_text().splitlines():
        key, equals, value = line.partition(" = ")
        key = key.strip()
        if equals and key not in found and re.fullmatch(r"\w+", key):
            rest[key] = _number(value.strip(), bench, corner, key)
    if len(rest) != count:
        raise RunError(f"{bench} at {corner}: signoff left out {count} figures, the run log holds {len(rest)} others")
    return rest


def run(config, bench, corner, out, extra=()):
    """signoff sim of one bench at one corner, in its own folder. Returns its figures and its output."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(out).parent / f"{Path(out).name}.log").write_text(text)
    if done.returncode != 0:
        raise RunError(f"{' '.join(command)} exited {done.returncode}:\n{text[-2000:]}")
    return figures(text, bench, corner, Path(out) / "spec" / bench / corner / "command.log"), text


def provenance():
    """When and from which commit a record is made, and whether the cells or benches differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "delaytrim", "layout"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"on {when}, from commit {commit}" + (" with uncommitted changes to the cells or benches" if dirty else "")

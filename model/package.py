"""Sequencer constants read from the logic's package."""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "zebel_pkg.sv"

# every cycle count and depth that the model's sequence uses
NEEDED = (
    "FINE_BITS", "FINE_MAX", "TRIM_BITS", "TRIM_MAX", "TRIM_NEUTRAL", "BAND_MAX",
    "START_CYCLES", "START_BAND", "TRIM_CYCLES_PER_BIT", "START_TRIM_BITS", "LOCK_TRIM_BITS",
    "BAND_SETTLE_CYCLES", "BAND_DECISIONS", "BAND_LATE_VOTES",
    "FINE_CYCLES_PER_BIT", "FINE_SKIP_CYCLES", "END_UPDATES",
    "LOCK_WINDOW", "LOCK_REVERSALS", "LOCKED_DEPTH", "RELOCK_STEPS", "STEADY_STEPS", "WALK_UPDATES",
    "LOSS_PATTERNS", "TRACK_CYCLES", "LINE_SYNC_STAGES",
)

_DECLARATION = re.compile(r"\blocalparam\b([^;]*);", re.S)
_ASSIGNMENT = re.compile(r"^\s*(?:int\s+|integer\s+|logic\s*(?:\[[^\]]*\])?\s*)?(\w+)\s*=\s*(.+?)\s*$", re.S)
_NUMBER = re.compile(r"^(?:(\d+)?'([dhb]))?([0-9a-fA-F_]+)$")


def _value(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a plain number: {text.strip()!r}")
    base = {"d": 10, "h": 16, "b": 2, None: 10}[match.group(2)]
    return int(match.group(3).replace("_", ""), base)


def read(path=PACKAGE, needed=NEEDED):
    """Integer localparams of the package; a needed name that is missing or not a number fails."""
    path = Path(path)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    values = {}
    problems = {}
    for declaration in _DECLARATION.finditer(text):
        match = _ASSIGNMENT.match(declaration.group(1))
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        try:
            values[name] = _value(value)
        except ValueError as error:
            problems[name] = str(error)
    missing = [name for name in needed if name not in values and name not in problems]
    garbled = [f"{name} ({problems[name]})" for name in needed if name in problems]
    if missing or garbled:
        parts = []
        if missing:
            parts.append("missing " + ", ".join(missing))
        if garbled:
            parts.append("garbled " + ", ".join(garbled))
        raise ValueError(f"{path}: {'; '.join(parts)}")
    return {name: values[name] for name in needed}

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Shortest drawn length at which the hv devices stand 3.3 V gate to drain
SHORTEST = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def spice_number(text):
    """Value of a SPICE number such as 0.6u, 6e-7 or 600n; None when it is not a plain number."""
    match = NUMBER.fullmatch(text.strip().strip("'\"").lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass
class Device:
    source: str
    line: int
    name: str
    model: str
    length: float | None
    written: str | None


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed, with their first line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def hv_devices(text, source="netlist"):
    devices = []
    for number, line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens[0][0].lower() in "xm":
            continue
        models = [token.lower() for token in tokens[1:] if token.lower() in SHORTEST]
        if not models:
            continue
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        written = parameters.get("l")
        length = spice_number(written) if written is not None else None
        devices.append(Device(source, number, tokens[0], models[0], length, written))
    return devices


def too_short(devices):
    problems = []
    for device in devices:
        where = f"{device.source}:{device.line} {device.name} ({device.model})"
        if device.written is None:
            problems.append(f"{where} gives no l")
        elif device.length is None:
            problems.append(f"{where} has l={device.written}, which is not a plain number")
        elif device.length < SHORTEST[device.model] * (1 - 1e-9):
            problems.append(f"{where} has l={device.written}, below {SHORTEST[device.model] * 1e6:g} um")
    return problems


# Parser

@pytest.mark.parametrize("text, value", [
    ("0.6u", 0.6e-6), ("6e-7", 6e-7), ("600n", 600e-9), ("0.6um", 0.6e-6), ("5E-7", 5e-7),
    ("'0.5u'", 0.5e-6), ("1meg", 1e6), ("2m", 2e-3), (".5u", 0.5e-6), ("0.45", 0.45),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{lp}", "lp*2", "u", ""])
def test_spice_number_refuses_expressions(text):
    assert spice_number(text) is None


def test_case_file():
    devices = hv_devices((CASES / "lengths.spice").read_text(), "lengths.spice")
    assert [(device.name, device.model) for device in devices] == [
        ("XM1", "sg13_hv_nmos"), ("XM2", "sg13_hv_pmos"), ("XM3", "sg13_hv_nmos"),
        ("XM4", "sg13_hv_pmos"), ("XM6", "sg13_hv_nmos"), ("XM7", "sg13_hv_pmos")]
    assert [device.length for device in devices] == pytest.approx([0.6e-6, 0.5e-6, 0.6e-6, 0.5e-6, 0.45e-6, 0.4e-6])
    assert devices[3].line == 6

    problems = too_short(devices)
    assert len(problems) == 2
    assert "XM6" in problems[0] and "XM7" in problems[1]


def test_missing_or_unreadable_length():
    devices = hv_devices("XM1 d g s b sg13_hv_nmos w=1u ng=1\nXM2 d g s b sg13_hv_pmos w=1u l={lp}\n")
    problems = too_short(devices)
    assert "gives no l" in problems[0]
    assert "not a plain number" in problems[1]


# Netlists of the project

def test_device_lengths():
    built = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    assert built, "no netlist in build/xschem (run make build first)"
    devices = []
    for path in built + sorted((ROOT / "spice").glob("*.spice")):
        devices += hv_devices(path.read_text(), str(path.relative_to(ROOT)))
    assert devices, "no sg13_hv device found in the netlists"
    problems = too_short(devices)
    assert not problems, "\n".join(problems)

"""Each contact block against the device lines it sums (the rules of cells/parasitics.inc).

A contacted diffusion off the rails adds its fins to contact_ground on its node, a diffusion with
half its junction is a shared, uncontacted one and adds nothing, each gate off the rails adds its
fins to gate_ground, and each contacted drain off the rails adds its fins to contact_gate towards
its own gate. The blocks hold these sums as numbers, so a sizing change that forgets them shows here.
"""

import collections
import re
from pathlib import Path

import pytest

from ustro import characterise, supply_split

ROOT = Path(__file__).resolve().parents[1]
# every deck that holds devices (pad.sp holds only the pad's capacitance)
DECKS = sorted(set((ROOT / "cells").glob("*.sp")) - {ROOT / "cells" / "pad.sp"})
RAILS = {"vdd", "vss", "vdds", "vddd", "0"}
DEVICE = re.compile(r"^[NM]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+[np]mos_lvt\s", re.IGNORECASE)
CONTACT = re.compile(r"^(Ccd?)_\S*\s+(\S+)\s+(\S+)\s+\{(.*)\}\s*$")


def coefficient(expression, name, names):
    """The factor of one parameter in a linear expression of parameters and wire."""
    values = {other: float(other == name) for other in names}
    return eval(expression, {"__builtins__": {}}, {**values, "wire": 1.0})


def fins_of(line, key):
    match = re.search(rf"\b{key}=\{{([^}}]*)\}}", line)
    if not match:
        raise ValueError(f"no {key} on: {line}")
    return eval(match.group(1), {"__builtins__": {}}, {"fin_area": 1.0, "fin_perimeter": 1.0})


def subcircuits(text):
    """Element lines of each subcircuit and of the top level, read by the supply split's reader."""
    blocks = {"(top)": []}
    for scope, words in supply_split.statements(text):
        blocks.setdefault(scope or "(top)", []).append(" ".join(words))
    return blocks


def expected_and_written(lines):
    # a node that an ideal source holds (a bench's stimulus) is a rail for its loads
    rails = RAILS | {line.split()[1] for line in lines if re.match(r"^V\S*\s+\S+\s+0\s", line)}
    want = {key: collections.Counter() for key in ("contact_ground", "gate_ground", "contact_gate")}
    have = {key: collections.Counter() for key in want}
    for line in lines:
        device = DEVICE.match(line)
        if device:
            drain, gate, source = device.groups()
            fins = float(re.search(r"\bnfin=(\d+)", line).group(1))
            for node, key in ((drain, "adej"), (source, "asej")):
                area = fins_of(line, key)
                contacted = area == fins
                if not contacted and area != fins / 2:
                    raise ValueError(f"junction neither whole nor half: {line}")
                if node not in rails and contacted:
                    want["contact_ground"][node] += fins
            if gate not in rails:
                want["gate_ground"][gate] += fins
            if drain not in rails and drain != gate and fins_of(line, "adej") == fins:
                want["contact_gate"][(drain, gate)] += fins
        contact = CONTACT.match(line)
        if contact:
            kind, first, second, expression = contact.groups()
            if kind == "Cc":
                node = first if second in rails else second
                for key in ("contact_ground", "gate_ground"):
                    have[key][node] += coefficient(expression, key, ("contact_ground", "gate_ground"))
            else:
                have["contact_gate"][(first, second)] += coefficient(expression, "contact_gate", ("contact_gate",))
    return want, have


def differences(lines):
    want, have = expected_and_written(lines)
    found = []
    for key in want:
        for node in set(want[key]) | set(have[key]):
            if want[key][node] != have[key][node]:
                found.append((key, node, have[key][node], want[key][node]))
    return sorted(found, key=str)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_contact_blocks_hold_the_fin_sums(deck):
    blocks = subcircuits(deck.read_text())
    assert any(DEVICE.match(line) for lines in blocks.values() for line in lines), f"{deck.name} holds no device"
    for name, lines in blocks.items():
        assert not differences(lines), f"{deck.name} {name}: (sum, node, written, from devices) {differences(lines)}"


def test_lane_inverter_contact_block():
    """The model's lane inverter, written in ustro/characterise.py."""
    source = Path(characterise.__file__).read_text()
    lines = re.findall(r'^\s*"((?:Np|Nn|Cc_|Ccd_)[^"]*)",\s*$', source, re.MULTILINE)
    assert len(lines) == 5
    assert not differences(lines)


CELL = """
.subckt pair inp inn outp outn tail vss
N1 outn inp tail vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
N2 outp inn tail vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
N3 tail bias mid vss nmos_lvt l=20n nfin=8 asej={4*fin_area} adej={8*fin_area} psej={4*fin_perimeter} pdej={8*fin_perimeter}
N4 mid bias vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={4*fin_area} psej={8*fin_perimeter} pdej={4*fin_perimeter}
Cc_tail tail vss {28*contact_ground*wire}
Cc_outn outn vss {10*contact_ground*wire}
Cc_outp outp vss {10*contact_ground*wire}
Cc_inp inp vss {10*gate_ground*wire}
Cc_inn inn vss {10*gate_ground*wire}
Cc_bias bias vss {16*gate_ground*wire}
Ccd_1 outn inp {10*contact_gate*wire}
Ccd_2 outp inn {10*contact_gate*wire}
Ccd_3 tail bias {8*contact_gate*wire}
.ends pair
"""


def test_a_right_block_passes_and_the_shared_node_takes_no_contact():
    assert not differences(subcircuits(CELL)["pair"])


@pytest.mark.parametrize("wrong, right", [
    ("{28*contact_ground*wire}", "{20*contact_ground*wire}"),
    ("{16*gate_ground*wire}", "{8*gate_ground*wire}"),
    ("Ccd_3 tail bias {8*contact_gate*wire}", "Ccd_3 tail bias {4*contact_gate*wire}"),
    ("Ccd_1 outn inp", "Ccd_1 outp inp"),
])
def test_a_wrong_sum_shows(wrong, right):
    lines = subcircuits(CELL.replace(wrong, right))["pair"]
    assert differences(lines)


def test_a_device_without_junctions_fails():
    line = "N5 outp inn tail vss nmos_lvt l=20n nfin=10"
    with pytest.raises(ValueError):
        expected_and_written([line])

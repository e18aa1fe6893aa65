"""Every transistor is an nfet or pfet of cells/parasitics.inc, and the primitives carry the
junctions and contact estimates that the include's rules give."""

import re
from pathlib import Path

import pytest

from ustro import characterise, supply_split

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "cells" / "parasitics.inc"
# every deck of the product that holds devices (pad.sp holds only the pad's capacitance)
DECKS = sorted(set((ROOT / "cells").glob("*.sp")) - {ROOT / "cells" / "pad.sp"})
LANE = sorted((ROOT / "lane").glob("*.sp"))
BARE = re.compile(r"^[NM]\S*\s+(\S+\s+){4}[np]mos_lvt\b", re.IGNORECASE)
PRIMITIVE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]fet)\b(.*)$", re.IGNORECASE)
PARAMETERS = {"nfin", "dvt", "dshared", "sshared"}


def element_lines(text):
    return [" ".join(words) for _, words in supply_split.statements(text)]


def primitive_problems(lines):
    """What is wrong with the device lines of one deck: bare devices, hand-written contact blocks
    and primitive instances with unknown or out-of-range parameters."""
    found = []
    for line in lines:
        if BARE.match(line):
            found.append(f"bare device: {line}")
        if re.match(r"^Ccd?_", line):
            found.append(f"hand-written contact estimate: {line}")
        device = PRIMITIVE.match(line)
        if not device:
            continue
        pairs = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", device.group(6)))
        if set(pairs) - PARAMETERS:
            found.append(f"unknown parameter {sorted(set(pairs) - PARAMETERS)}: {line}")
        if "nfin" not in pairs:
            found.append(f"no nfin: {line}")
        elif not pairs["nfin"].startswith("{") and not (pairs["nfin"].isdigit() and int(pairs["nfin"]) > 0):
            found.append(f"nfin not a whole number of fins: {line}")
        for key in ("dshared", "sshared"):
            if pairs.get(key, "0") not in ("0", "1"):
                found.append(f"{key} neither 0 nor 1: {line}")
    return found


@pytest.mark.parametrize("deck", DECKS + LANE, ids=lambda path: path.name)
def test_every_transistor_is_a_primitive(deck):
    lines = element_lines(deck.read_text())
    assert not primitive_problems(lines), primitive_problems(lines)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_cell_holds_devices(deck):
    assert any(PRIMITIVE.match(line) for line in element_lines(deck.read_text())), f"{deck.name} holds no device"


def test_lane_inverter_is_made_of_primitives():
    """The model's lane inverter, written in ustro/characterise.py."""
    source = Path(characterise.__file__).read_text()
    lines = re.findall(r'^\s*"((?:X|N|Cc_|Ccd_)[^"]*)",\s*$', source, re.MULTILINE)
    assert len(lines) == 2
    assert not primitive_problems(lines)
    assert all(PRIMITIVE.match(line) for line in lines)


@pytest.mark.parametrize("line, problem", [
    ("N5 outp inn tail vss nmos_lvt l=20n nfin=10", "bare device"),
    ("Cc_tail tail vss {28*contact_ground*wire}", "hand-written"),
    ("Ccd_1 outn inp {10*contact_gate*wire}", "hand-written"),
    ("X1 outn inp tail vss nfet nfin=10 dshared=2", "dshared neither"),
    ("X1 outn inp tail vss nfet nfin=10 adej=1", "unknown parameter"),
    ("X1 outn inp tail vss pfet dvt={dv_inp}", "no nfin"),
    ("X1 outn inp tail vss nfet nfin=2.5", "whole number"),
])
def test_a_wrong_device_line_shows(line, problem):
    found = primitive_problems([line])
    assert len(found) == 1 and problem in found[0]


def test_a_right_device_line_passes():
    assert not primitive_problems(["X1 outn inp tail vss nfet nfin=10 dvt={dv_inp} sshared=1",
                                   "Xslice inp inn b0 vbs padp padn vdd vss boost_slice fins=83"])


# the primitives' own element values

def include_parameters():
    values = {}
    for line in INCLUDE.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = float(value.replace("f", "e-15").replace("n", "e-9"))
    return values


def primitive_values(kind, nfin, dshared=0, sshared=0, wire=1.0):
    """Each element value of one primitive instance, from the include's own expressions."""
    text = INCLUDE.read_text().replace("\n+", " ")
    body = re.search(rf"(?ms)^\.subckt {kind} .*?^\.ends", text)
    assert body, f"no {kind} in {INCLUDE.name}"
    scope = {**include_parameters(), "nfin": nfin, "dshared": dshared, "sshared": sshared, "wire": wire, "dvt": 0}
    values = {}
    for line in body.group(0).splitlines()[1:-1]:
        words = line.split()
        if words[0].startswith("C"):
            values[words[0]] = (words[1], words[2], eval(words[3].strip("{}"), {}, scope))
        elif words[0].startswith("N"):
            assert words[5] == {"nfet": "nmos_lvt", "pfet": "pmos_lvt"}[kind]
            for key, expression in re.findall(r"(\w+)=\{([^}]*)\}", line):
                values[key] = eval(expression, {}, scope)
    return values


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_a_contacted_device_carries_whole_junctions_and_every_estimate(kind):
    values = primitive_values(kind, nfin=10, wire=2.0)
    fin_area, fin_perimeter = 9.18e-16, 54e-9
    assert values["adej"] == pytest.approx(10 * fin_area) and values["asej"] == pytest.approx(10 * fin_area)
    assert values["pdej"] == pytest.approx(10 * fin_perimeter) and values["psej"] == pytest.approx(10 * fin_perimeter)
    assert values["Cdrain"] == ("d", "0", pytest.approx(2 * 10 * 0.0188e-15))
    assert values["Csource"] == ("s", "0", pytest.approx(2 * 10 * 0.0188e-15))
    assert values["Cgate"] == ("g", "0", pytest.approx(2 * 10 * 0.0217e-15))
    assert values["Cdrain_gate"] == ("d", "g", pytest.approx(2 * 10 * 0.0133e-15))


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_a_shared_diffusion_has_half_its_junction_and_no_contact(kind):
    drain = primitive_values(kind, nfin=8, dshared=1)
    assert drain["adej"] == pytest.approx(4 * 9.18e-16) and drain["asej"] == pytest.approx(8 * 9.18e-16)
    assert drain["Cdrain"][2] == 0 and drain["Cdrain_gate"][2] == 0
    assert drain["Csource"][2] == pytest.approx(8 * 0.0188e-15)
    source = primitive_values(kind, nfin=8, sshared=1)
    assert source["asej"] == pytest.approx(4 * 9.18e-16) and source["psej"] == pytest.approx(4 * 54e-9)
    assert source["Csource"][2] == 0 and source["Cdrain"][2] == pytest.approx(8 * 0.0188e-15)

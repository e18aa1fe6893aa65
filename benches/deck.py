#!/usr/bin/env python3
"""Run a plain bench deck at one corner of the locked limits, outside the sign-off tool."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import spice  # noqa: E402

LIMITS = ROOT / "signoff" / "ustro.limits.toml"
CELLS = ROOT / "cells"


def corner_header(name, wire=None):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"deck: no corner {name} in {LIMITS.name} (have {', '.join(corners)})")
    corner = corners[name]
    params = dict(corner["params"])
    if wire is not None:
        params["wire"] = wire
    pdk = spice.pdk_root()
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    args = parser.parse_args()

    folder = ROOT / "build" / args.deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    spice.init_file(folder)
    (folder / "header.sp").write_text(corner_header(args.corner, args.wire))
    cells = "".join(path.read_text() for path in sorted(CELLS.glob("*.sp")))
    (folder / "cells.sp").write_text(cells)

    # the deck's own title line stays first
    text = args.deck.read_text()
    title, _, body = text.partition("\n")
    deck = f"{title}\n.include header.sp\n.include cells.sp\n{body}"
    deck = deck.replace("$ROOT", str(ROOT))
    log, cpu = spice.run(deck, folder, args.deck.stem)

    for line in log.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+", line):
            print(line.strip())
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()

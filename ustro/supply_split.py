"""Supply pins of a netlist's blocks moved onto their own nets behind 0 V sense sources, and the power each draws."""

import re
from dataclasses import dataclass

from ustro import measure


class SupplySplitError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """Instances booked together on one supply pin. sink books the current that the pin returns
    to the rail (a vss pin, so a CML block's tail current wherever its loads hang) rather than
    the current that it draws."""
    name: str
    rail: str
    instances: tuple[str, ...]
    sink: bool = False

    @property
    def net(self):
        return f"{self.rail}_{self.name}"

    @property
    def source(self):
        return f"Vsense_{self.name}"


@dataclass
class _Statement:
    lines: list[int]
    scope: str | None


def split(text, blocks, rails=None, elsewhere=()):
    """Return text with each block's instances fed from the block's own net, which a 0 V source
    named Vsense_NAME ties to the rail right after the block's last instance. The source's current
    is positive from the rail into a block, and from a sink block into its rail.

    Every X line that names one of rails (the blocks' rails unless given) must be in a block or in
    elsewhere, the instances whose supply is split further down. A capacitor on a rail stays there,
    since it carries no DC current and over whole periods its mean is nil. Any other element on a
    rail is refused, because no sense source would carry its current.
    """
    rails = {rail.lower() for rail in (rails if rails is not None else [block.rail for block in blocks])}
    lines = text.splitlines()
    statements = _statements(lines)

    # instances by name, each in exactly one place
    instances = {}
    for statement in statements:
        tokens = _tokens(lines, statement)
        if not tokens:
            continue
        name = tokens[0][3].lower()
        if name.startswith("x"):
            if name in instances:
                raise SupplySplitError(f"instance {tokens[0][3]} appears twice, so the split can't tell them apart")
            instances[name] = statement

    # each listed instance once, in a block whose instances share a scope
    owner = {}
    for block in blocks:
        if not block.instances:
            raise SupplySplitError(f"block {block.name} lists no instance")
        scopes = set()
        for instance in block.instances:
            key = instance.lower()
            if key not in instances:
                raise SupplySplitError(f"block {block.name}: instance {instance} is not in the netlist")
            if key in owner:
                raise SupplySplitError(f"instance {instance} is in both {owner[key]} and {block.name}")
            owner[key] = block.name
            scopes.add(instances[key].scope)
        if len(scopes) > 1:
            raise SupplySplitError(f"block {block.name} spans subcircuits {sorted(map(str, scopes))}")
    for instance in elsewhere:
        if instance.lower() not in instances:
            raise SupplySplitError(f"instance {instance}, split elsewhere, is not in the netlist")

    # new names must be free
    words = {token.lower() for line in lines for token in re.findall(r"[^\s(){}=,]+", _code(line))}
    for block in blocks:
        for word in (block.net, block.source):
            if word.lower() in words:
                raise SupplySplitError(f"block {block.name}: {word} is already used in the netlist")

    # every element on a rail is covered
    covered = set(owner) | {instance.lower() for instance in elsewhere}
    for statement in statements:
        tokens = _tokens(lines, statement)
        if not tokens:
            continue
        name = tokens[0][3]
        if name.lower().startswith("x"):
            named = {token[3].lower() for token in _nodes(tokens)}
            if named & rails and name.lower() not in covered:
                raise SupplySplitError(
                    f"{name} is on {', '.join(sorted(named & rails))} but in no block, so the blocks would not cover the rail")
        elif {token[3].lower() for token in tokens[1:]} & rails and not name.lower().startswith("c"):
            raise SupplySplitError(f"{name} sits on a rail outside any block's sense source")

    # move the supply pins
    edited = list(lines)
    after = {}
    for block in blocks:
        for instance in block.instances:
            statement = instances[instance.lower()]
            tokens = _tokens(lines, statement)
            found = [token for token in _nodes(tokens) if token[3].lower() == block.rail.lower()]
            if not found:
                raise SupplySplitError(f"block {block.name}: instance {instance} has no {block.rail} pin")
            if len(found) > 1:
                raise SupplySplitError(f"block {block.name}: instance {instance} names {block.rail} {len(found)} times")
            index, start, end, _ = found[0]
            edited[index] = edited[index][:start] + block.net + edited[index][end:]
        last = max(instances[instance.lower()].lines[-1] for instance in block.instances)
        plus, minus = (block.net, block.rail) if block.sink else (block.rail, block.net)
        after.setdefault(last, []).append(f"{block.source} {plus} {minus} 0")

    result = []
    for index, line in enumerate(edited):
        result.append(line)
        result.extend(after.get(index, []))
    return "\n".join(result) + "\n"


def sense_vector(path, block):
    """ngspice's name for the current through a block's sense source inside instance path (xa.xb)."""
    prefix = f"v.{path}." if path else ""
    return f"i({prefix}{block.source})".lower()


def block_powers(time, currents, vdd, t_start, t_stop):
    """Mean power in W that each block books over the window, its sense current times vdd."""
    return {name: vdd * measure.mean_over(time, current, t_start, t_stop) for name, current in currents.items()}


def check_total(powers, total, tolerance=0.01):
    """The blocks' sum, which must match the total supply power to within tolerance."""
    whole = sum(powers.values())
    if not abs(whole - total) <= tolerance * abs(total):
        raise SupplySplitError(
            f"the blocks draw {whole * 1e6:.2f} uW but the supplies deliver {total * 1e6:.2f} uW, "
            f"{(whole - total) / total:+.2%} apart")
    return whole


def statements(text):
    """Each element statement of a netlist as its words, continuation lines joined, with the
    subcircuit that holds it (None at the top level)."""
    lines = text.splitlines()
    return [(statement.scope, [token[3] for token in _tokens(lines, statement)]) for statement in _statements(lines)]


def _code(line):
    """A line without its trailing ; or $ comment."""
    return re.split(r";|\s\$", line, maxsplit=1)[0]


def _statements(lines):
    """Element statements with their continuation lines and scope. A continuation of a dot card
    (a .subckt header's ports and parameters) belongs to that card and is no element; comments
    and blank lines between a line and its continuation do not break it."""
    statements = []
    scopes = []
    current = None
    card = False
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is not None:
                current.lines.append(index)
            elif not card:
                raise SupplySplitError(f"line {index + 1} continues no statement: {stripped}")
            continue
        current = None
        word = stripped.split()[0].lower()
        card = word.startswith(".")
        if word == ".subckt":
            parts = stripped.split()
            scopes.append(parts[1].lower() if len(parts) > 1 else "")
        elif word == ".ends":
            if scopes:
                scopes.pop()
        elif not card:
            current = _Statement([index], scopes[-1] if scopes else None)
            statements.append(current)
    return statements


def _tokens(lines, statement):
    """(line index, start, end, text) of every word of a statement."""
    tokens = []
    for index in statement.lines:
        code = _code(lines[index])
        offset = 0
        stripped = code.lstrip()
        if stripped.startswith("+"):
            offset = len(code) - len(stripped) + 1
        for match in re.finditer(r"\S+", code[offset:]):
            tokens.append((index, offset + match.start(), offset + match.end(), match.group()))
    return tokens


def _nodes(tokens):
    """The node words of an X statement: those between its name and its subcircuit name."""
    words = [token for token in tokens[1:] if "=" not in token[3] and token[3].lower() != "params:"]
    if len(words) < 2:
        raise SupplySplitError(f"{tokens[0][3]} names no nodes and subcircuit")
    return words[:-1]

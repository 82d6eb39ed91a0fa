"""Magic's capacitance extraction of core1, less the MIM fringe that the kit's model already holds."""
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


class PexError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise PexError(f"not a value: {text}")
    digits, unit = match.groups()
    if unit and unit[0] not in SCALE:
        raise PexError(f"unknown unit in {text}")
    return float(digits) * (SCALE[unit[0]] if unit else 1.0)


def cards(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PexError(f"cannot read {path}: {error}")
    result = []
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise PexError(f"{path}: continuation with nothing before it")
            result[-1] += line[1:].split()
        else:
            result.append(line.split())
    return result


def body(deck, path):
    heads = [i for i, card in enumerate(deck) if card[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise PexError(f"{path}: {len(heads)} subcircuits, expected one")
    start = heads[0]
    ends = [i for i in range(start, len(deck)) if deck[i][0].lower() == ".ends"]
    if not ends:
        raise PexError(f"{path}: no .ends")
    return deck[start + 1:ends[0]]


def parameters(card):
    return dict(token.lower().split("=", 1) for token in card if "=" in token)


def mim_instances(elements):
    found = []
    for card in elements:
        if card[0][0].upper() == "X" and len(card) > 3 and card[3] == "cap_cmim":
            size = parameters(card)
            if "w" not in size or "l" not in size:
                raise PexError(f"cap_cmim {card[0]} has no w and l")
            found.append((card[1], card[2], number(size["w"]), number(size["l"])))
    return found


def coupling(elements, first, second):
    return sum(number(card[3]) for card in elements
               if card[0][0].upper() == "C" and {card[1], card[2]} == {first, second})


def lone_fringe(path):
    elements = body(cards(path), path)
    caps = mim_instances(elements)
    if len(caps) != 1 or caps[0][0] == caps[0][1]:
        raise PexError(f"{path}: expected one cap_cmim between two nets")
    plus, minus, width, length = caps[0]
    fringe = coupling(elements, plus, minus)
    if fringe <= 0:
        raise PexError(f"{path}: no capacitance between the plates of the lone cap_cmim")
    return width, length, fringe


def node(name):
    return name.replace("#", "")


def corrected(elements, width, length, fringe):
    removal = {}
    for plus, minus, w, l in mim_instances(elements):
        if plus == minus:
            continue
        if abs(w - width) > 1e-9 or abs(l - length) > 1e-9:
            raise PexError(f"cap_cmim {w * 1e6:g} x {l * 1e6:g} um has no lone extraction")
        key = frozenset((plus, minus))
        removal[key] = removal.get(key, 0.0) + fringe

    # the plates' couplings are merged into one card each, less the fringe
    result = []
    merged = set()
    for card in elements:
        kind = card[0][0].upper()
        if kind == "C" and frozenset(card[1:3]) in removal:
            key = frozenset(card[1:3])
            if key in merged:
                continue
            merged.add(key)
            total = coupling(elements, card[1], card[2])
            if total < removal[key]:
                raise PexError(f"{card[1]} to {card[2]} holds {total * 1e15:.3f} fF, "
                               f"less than the {removal[key] * 1e15:.3f} fF to remove")
            card = card[:3] + [f"{(total - removal[key]) * 1e15:.5f}f"]
        elif kind == "C":
            number(card[3])
            card = card[:4]
        elif kind == "X" and len(card) > 5 and card[5] in MOS_MODELS:
            card = card + ["pre_layout=0"]
        result.append([token if "=" in token else node(token) for token in card])
    missing = [key for key in removal if key not in merged]
    if missing:
        names = ", ".join(" to ".join(sorted(key)) for key in missing)
        raise PexError(f"no extracted capacitance between the plates {names}")
    return result


def ports(path, name):
    heads = [card for card in cards(path) if card[0].lower() == ".subckt" and card[1] == name]
    if len(heads) != 1:
        raise PexError(f"{path}: no single .subckt {name}")
    return [token for token in heads[0][2:] if "=" not in token]


def main(argv):
    if len(argv) != 5:
        raise PexError("usage: pex.py RAW LONE SCHEMATIC OUT")
    raw, lone, schematic, out = argv[1:]
    width, length, fringe = lone_fringe(lone)
    elements = corrected(body(cards(raw), raw), width, length, fringe)
    names = ports(schematic, "core1")
    nets = {token for card in elements for token in card[1:] if "=" not in token}
    absent = [name for name in names if name not in nets]
    if absent:
        raise PexError(f"ports with no net in the extraction: {' '.join(absent)}")
    with open(out, "w") as handle:
        handle.write(f"* core1 extracted by Magic, capacitance only, less {fringe * 1e15:.3f} fF between "
                     f"the plates of each {width * 1e6:g} um cap_cmim, which its model holds\n")
        handle.write(f".subckt core1 {' '.join(names)}\n")
        for card in elements:
            handle.write(" ".join(card) + "\n")
        handle.write(".ends core1\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PexError as error:
        sys.exit(f"pex: {error}")

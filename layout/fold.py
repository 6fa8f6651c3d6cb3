"""Usage: python3 layout/fold.py build/extracted/CELL.spice build/views/CELL.spice"""
import re
import sys
from decimal import Decimal

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTION = {"s": ("as", "ps"), "d": ("ad", "pd")}
SCALE = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", re.I)
STEP = Decimal("1e-6")  # shares are written to 1e-6 um2 and 1e-6 um


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, the four nets, the model and the parameters of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise SystemExit(f"fold: unparsed parameter '{word}' in: {line}")
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def number(name, key, text):
    """A SPICE value with an optional scale letter, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise SystemExit(f"fold: {name}: unparsed value {key}={text}")
    return Decimal(match[1]).scaleb(SCALE[match[2].lower()])


def junction(name, params, side):
    area_key, perimeter_key = JUNCTION[side]
    if area_key not in params or perimeter_key not in params:
        raise SystemExit(f"fold: {name} has no {area_key} or {perimeter_key}")
    area = number(name, area_key, params[area_key])
    perimeter = number(name, perimeter_key, params[perimeter_key])
    if (area == 0) != (perimeter == 0):
        raise SystemExit(f"fold: {name}: {area_key} and {perimeter_key} must be zero together")
    return area, perimeter


def share_diffusion(fingers):
    """Share each net's lumped diffusion over the terminals that Magic left at 0; a line for each net.

    Magic writes a net's area on the first terminal without one of its own and 0 on the
    rest, and the kit's MOS card puts its default in place of a 0, so the lump is shared equally.
    """
    terminals = {}
    for index, (name, (d, g, s, b), model, params) in enumerate(fingers):
        for side, net in (("d", d), ("s", s)):
            area, perimeter = junction(name, params, side)
            terminals.setdefault((model, net), []).append((index, side, area, perimeter))

    notes = []
    for (model, net), members in terminals.items():
        zeros = [member for member in members if member[2] == 0]
        if not zeros:
            continue

        # the lump is the net's largest terminal, and Magic writes it before the first zero
        candidates = sorted((member for member in members if member[2] > 0),
                            key=lambda member: member[2], reverse=True)
        if not candidates or candidates[0][0] > zeros[0][0]:
            raise SystemExit(f"fold: {net} ({model}) has terminals at 0 and no lump before them to share")
        if len(candidates) > 1 and candidates[1][2] == candidates[0][2]:
            raise SystemExit(f"fold: {net} ({model}) has terminals at 0 and no single lump to share")
        lump = candidates[0]
        area = lump[2].scaleb(12)  # um2
        perimeter = lump[3].scaleb(6)  # um

        # the rounding remainder stays on the lump's own terminal, so the total is exact
        count = len(zeros) + 1
        area_share = (area / count).quantize(STEP)
        perimeter_share = (perimeter / count).quantize(STEP)
        shares = [(lump, area - area_share * (count - 1), perimeter - perimeter_share * (count - 1))]
        shares += [(member, area_share, perimeter_share) for member in zeros]
        for (index, side, _, _), area_value, perimeter_value in shares:
            area_key, perimeter_key = JUNCTION[side]
            fingers[index][3][area_key] = f"{area_value.normalize():f}p"
            fingers[index][3][perimeter_key] = f"{perimeter_value.normalize():f}u"
        notes.append(f"{net} ({model}): {area.normalize():f} um2 and {perimeter.normalize():f} um "
                     f"of {fingers[lump[0]][0]} shared over {count} terminals")
    return notes


def fold(text):
    header, fingers, rest = [], [], []
    for line in logical_lines(text):
        parsed = parse_mos(line)
        if parsed is None:
            (rest if fingers or rest else header).append(line)
            continue
        fingers.append(parsed)
    if not fingers:
        raise SystemExit("fold: no MOS device found in the extraction")
    if not any(line.lower().startswith(".subckt") for line in header):
        raise SystemExit("fold: no .subckt line before the first device")

    shared = share_diffusion(fingers)

    devices = {}
    for name, (d, g, s, b), model, params in fingers:
        if d > s:  # one orientation for a folded group: drain is the lower net name
            d, s = s, d
            params = {SWAPPED.get(k, k): v for k, v in params.items()}
        multiplier = float(params.pop("m", "1"))
        key = (model, d, g, s, b, tuple(sorted(params.items())))
        devices.setdefault(key, [name, 0.0])[1] += multiplier
    out = []
    for (model, d, g, s, b, params), (name, count) in devices.items():
        words = [name, d, g, s, b, model] + [f"{k}={v}" for k, v in params]
        if count != 1:
            words.append(f"m={count:g}")
        out.append(" ".join(words))
    return header, out, rest, sum(count for _, count in devices.values()), len(devices), shared


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = sys.argv[1:]
    with open(source) as f:
        text = f.read()
    if not re.search(r"^\.ends", text, re.M | re.I):
        raise SystemExit(f"fold: {source} has no .ends")
    header, devices, rest, fingers, instances, shared = fold(text)
    note = [f"* Generated by layout/fold.py from {source}: do not edit.",
            f"* {fingers:g} extracted MOS fingers folded into {instances} instances with m; all else as extracted."]
    note += [f"* Diffusion of {line}." for line in shared]
    with open(target, "w") as f:
        f.write("\n".join(note + header + devices + rest) + "\n")
    print(f"fold: {source}: {fingers:g} MOS fingers in {instances} instances -> {target}")
    for line in shared:
        print(f"fold: {source}: {line}")


if __name__ == "__main__":
    main()

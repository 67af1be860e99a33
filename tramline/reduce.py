"""Parallel transistor fingers of an extracted netlist merged into one instance each."""

import re
import sys
from pathlib import Path

from tramline.netlist import NetlistError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


def device(line):
    """Terminals, model and parameters of a transistor line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][0] in "xX" or tokens[5].lower() not in MOS:
        return None
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{tokens[0]}: unexpected word {token!r}")
        key, text = token.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l", *DIFFUSION):
        if key not in parameters:
            raise NetlistError(f"{tokens[0]}: no {key}")
    if parameters.get("ng", "1") != "1":
        raise NetlistError(f"{tokens[0]}: a multi-finger instance is not a drawn finger")
    return tokens[0], tokens[1:5], tokens[5], parameters


def merge(text):
    """The netlist with parallel fingers as one instance of m fingers, and shorted dummies left out.

    Fingers merge where model, gate, bulk, w, l and the other parameters agree and the two
    diffusions join the same pair of nets in either order. Each merged instance carries the mean
    diffusion of its fingers, taken in its own drain and source order, so that m times it gives
    the drawn total.
    """
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extracted netlist")

    groups = {}
    order = []
    dropped = 0
    for index, line in enumerate(lines):
        parsed = device(line)
        if parsed is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        if drain == gate == source == bulk:
            dropped += 1
            continue
        multiplier = value(parameters.pop("m", "1"))
        if multiplier != int(multiplier) or multiplier < 1:
            raise NetlistError(f"{name}: m={multiplier}")
        diffusion = {key: value(parameters.pop(key)) for key in DIFFUSION}
        if drain > source:
            drain, source = source, drain
            diffusion = {"ad": diffusion["as"], "as": diffusion["ad"], "pd": diffusion["ps"], "ps": diffusion["pd"]}
        key = (model.lower(), drain, gate, source, bulk, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{k: 0.0 for k in DIFFUSION}}
            order.append(key)
        group = groups[key]
        group["count"] += int(multiplier)
        for k in DIFFUSION:
            group[k] += multiplier * diffusion[k]

    out = []
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, drain, gate, source, bulk, parameters = entry
        group = groups[entry]
        count = group["count"]
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"{k}={group[k] / count:.6g}" for k in DIFFUSION]
        words += [f"{k}={v}" for k, v in parameters]
        words.append(f"m={count}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n", dropped


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tramline.reduce EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"reduce: no such netlist {source}", file=sys.stderr)
        return 1
    text = source.read_text()
    before = sum(device(line) is not None for line in text.splitlines())
    if before == 0:
        print(f"reduce: {source} holds no transistor", file=sys.stderr)
        return 1
    merged, dropped = merge(text)
    after = sum(device(line) is not None for line in merged.splitlines())
    header = f"* {target.name}: {source.name} with parallel fingers merged by tramline.reduce\n"
    target.write_text(header + merged)
    print(f"reduce: {before} transistor fingers, {dropped} shorted dummies left out, {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

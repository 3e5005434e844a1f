#!/usr/bin/env python3
# ---- merge_parallel: parallel MOS fingers of an extracted netlist into one device each ----
"""Merge the parallel fingers of an extracted SPICE netlist into one device with m = k.

Magic writes each finger of a drawn transistor as a device of its own (the drawn vco: 252 MOS against the
schematic's 75). Fingers whose gate, bulk, model, w, l and other parameters are the same, and whose drain
and source join the same two nets (either way round), carry the same terminal voltages, so k of them are
one device with m = k: the same currents and charges, with the junction areas and perimeters summed on the
net where each lies (ad, pd of the merged device sum the fingers' areas on its drain net, as, ps those on
its source net, each divided by k because m multiplies them again). Nothing else changes: capacitors,
resistors, other devices and every net stay as written.

Usage: python3 scripts/merge_parallel.py IN.spice OUT.spice [--models sg13_lv_nmos,sg13_lv_pmos]
Prints `merge_parallel: N devices -> M` for each subcircuit with MOS. A device line that can't be read
(too few fields, a parameter without '=', a size that is not a number) fails, as does a missing file.
"""
import argparse
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix ('0.57p', '3u', '1e-15')."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def parse_mos(line, models):
    """(name, d, g, s, b, model, params) of a MOS line, or None when the line is not one of models."""
    tok = line.split()
    model_at = next((i for i, t in enumerate(tok) if t.lower() in models), None)
    if model_at is None:
        return None
    if model_at != 5:
        raise MergeError(f"a {tok[model_at]} line without four nets before the model: {line.strip()!r}")
    params = {}
    for t in tok[6:]:
        if "=" not in t:
            raise MergeError(f"a parameter without '=': {t!r} in {line.strip()!r}")
        k, v = t.split("=", 1)
        params[k.lower()] = v
    if "w" not in params or "l" not in params:
        raise MergeError(f"no w or l: {line.strip()!r}")
    return tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params


def merge_body(lines, models=MODELS):
    """Lines of one subcircuit body -> (merged lines, devices before, devices after)."""
    groups, order, out = {}, [], []
    for line in lines:
        dev = parse_mos(line, models)
        if dev is None:
            out.append(("line", line))
            continue
        name, d, g, s, b, model, params = dev
        if number(params.get("m", "1")) != 1 or "ng" in params and number(params["ng"]) != 1:
            out.append(("line", line))  # already multiplied: left as written
            continue
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in AREA_KEYS))
        key = (model.lower(), g, b, frozenset((d, s)), rest)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "params": params,
                           "k": 0, "area": dict.fromkeys(AREA_KEYS, 0.0)}
            out.append(("group", key))
        grp = groups[key]
        grp["k"] += 1
        same = d == grp["d"]
        for k in AREA_KEYS:
            v = number(params.get(k, "0"))
            # a finger drawn the other way round puts its ad on the group's source net
            tgt = k if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]
            grp["area"][tgt] += v
    merged, n_in, n_out = [], 0, 0
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        grp = groups[item]
        n_in += grp["k"]
        n_out += 1
        k = grp["k"]
        keep = [f"{p}={v}" for p, v in grp["params"].items() if p not in AREA_KEYS and p != "m"]
        areas = [f"{p}={grp['area'][p] / k:.6g}" for p in AREA_KEYS]
        merged.append(" ".join([grp["name"], grp["d"], grp["g"], grp["s"], grp["b"], grp["model"]]
                               + areas + keep + [f"m={k}"]))
    return merged, n_in, n_out


def merge_text(text, models=MODELS):
    """A whole netlist: each subcircuit's body merged on its own. Returns (text, [(subckt, before, after)])."""
    out, body, name, stats = [], None, None, []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if body is not None:
                raise MergeError(f".subckt inside .subckt {name}")
            name = line.split()[1]
            out.append(line)
            body = []
        elif low.startswith(".ends"):
            if body is None:
                raise MergeError(".ends without .subckt")
            merged, n_in, n_out = merge_body(body, models)
            if n_in:
                stats.append((name, n_in, n_out))
            out.extend(merged)
            out.append(line)
            body = None
        elif body is not None:
            if line.startswith("+"):
                raise MergeError(f"continuation lines are not read: {line.strip()!r}")
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise MergeError(f"subcircuit {name} has no .ends")
    return "\n".join(out) + "\n", stats


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("inp")
    ap.add_argument("out")
    ap.add_argument("--models", default=",".join(MODELS))
    a = ap.parse_args(argv)
    try:
        with open(a.inp) as f:
            text = f.read()
        merged, stats = merge_text(text, tuple(m.strip().lower() for m in a.models.split(",")))
    except (OSError, MergeError) as e:
        print(f"merge_parallel: {e}", file=sys.stderr)
        return 1
    if not stats:
        print(f"merge_parallel: no MOS of {a.models} in {a.inp}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(merged)
    for name, n_in, n_out in stats:
        print(f"merge_parallel: {name}: {n_in} devices -> {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

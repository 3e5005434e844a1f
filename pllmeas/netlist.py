"""Device count of a SPICE netlist hierarchy (a benchmark figure of the loop bench).

count_devices(text, top) flattens the .subckt hierarchy under `top` and counts each kit device once per
placement: MOS (sg13_lv_nmos, sg13_lv_pmos), capacitors (cap_cmim, cparasitic) and resistors (rppd,
rhigh). Element lines that are not subcircuit calls (R, C, V, I, B ...) are counted under 'other'.
"""
import re

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
CAPS = {"cap_cmim", "cparasitic"}
RES = {"rppd", "rhigh"}


class NetlistError(ValueError):
    """A netlist that can't be counted: an unknown subcircuit, a missing top, a loop."""


def _logical_lines(text):
    """Join '+' continuation lines, drop comments and blank lines, lower-case everything."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any element")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.lower())
    return out


def parse_subckts(text):
    """Map each subcircuit name to its element lines."""
    subs, cur, name = {}, None, None
    for line in _logical_lines(text):
        tok = line.split()
        if tok[0] == ".subckt":
            if cur is not None:
                raise NetlistError(f".subckt {tok[1]} opened inside .subckt {name}")
            name, cur = tok[1], []
        elif tok[0] == ".ends":
            if cur is None:
                raise NetlistError(".ends without .subckt")
            subs[name] = cur
            cur, name = None, None
        elif cur is not None:
            cur.append(line)
    if cur is not None:
        raise NetlistError(f".subckt {name} is not closed")
    return subs


def _callee(line):
    """Subcircuit or model name of an X line: the last token before the first name=value."""
    tok = [t for t in re.split(r"\s+", line) if t]
    args = []
    for t in tok[1:]:
        if "=" in t:
            break
        args.append(t)
    if not args:
        raise NetlistError(f"instance without a subcircuit name: {line}")
    return args[-1]


def count_devices(text, top):
    """Counts {'mos', 'cap', 'res', 'other'} of the flattened hierarchy under `top`."""
    subs = parse_subckts(text)
    top = top.lower()
    if top not in subs:
        raise NetlistError(f"top subcircuit {top} not found")
    memo = {}

    def walk(name, stack):
        if name in memo:
            return memo[name]
        if name in stack:
            raise NetlistError(f"recursive subcircuit {name}")
        n = {"mos": 0, "cap": 0, "res": 0, "other": 0}
        for line in subs[name]:
            if line.startswith("."):
                continue
            if line[0] == "x":
                callee = _callee(line)
                if callee in MOS:
                    n["mos"] += 1
                elif callee in CAPS:
                    n["cap"] += 1
                elif callee in RES:
                    n["res"] += 1
                elif callee in subs:
                    sub = walk(callee, stack + (name,))
                    for k in n:
                        n[k] += sub[k]
                else:
                    raise NetlistError(f"unknown subcircuit {callee} in {name}")
            else:
                n["other"] += 1
        memo[name] = n
        return n

    return walk(top, ())

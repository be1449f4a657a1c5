"""Cut a feedback loop open in a flat (extracted) netlist, for the stability bench.

usage: cut.py NETLIST CELL NEWCELL OUT GATE:SD:N [GATE:SD:N ...]

Copies subcircuit CELL of NETLIST to OUT as NEWCELL, with the gates of the MOS devices that have their gate on
net GATE and a source or drain on net SD moved to a new net GATE_cut. Each cut adds GATE (unless it is a port
already) and GATE_cut to the ports, in that order. It fails unless it moves exactly N devices for each cut and no
MOS gate is left on GATE, so that the loop passes through the cut alone.
"""
import re
import sys

MOS = re.compile(r"(nmos|pmos)", re.I)


class CutError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def find_subckt(lines, cell):
    start = None
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            if start is not None:
                raise CutError(f"subcircuit {cell} defined twice")
            start = i
        elif start is not None and tok[0].lower() == ".ends":
            return start, i
    if start is None:
        raise CutError(f"no subcircuit {cell}")
    raise CutError(f"subcircuit {cell} has no .ends")


def is_mos(tok):
    # X<name> d g s b model params...
    return tok[0][0] in "xXmM" and len(tok) > 5 and MOS.search(tok[5]) is not None


def parse_cut(spec):
    parts = spec.split(":")
    if len(parts) != 3 or not all(parts):
        raise CutError(f"cut {spec!r} is not GATE:SD:N")
    try:
        n = int(parts[2])
    except ValueError:
        raise CutError(f"cut {spec!r}: N is not a whole number") from None
    if n < 1:
        raise CutError(f"cut {spec!r}: N must be at least 1")
    return parts[0], parts[1], n


def cut(text, cell, newcell, specs):
    lines = logical_lines(text)
    start, end = find_subckt(lines, cell)
    head = lines[start].split()
    ports = head[2:]
    params = [p for p in ports if "=" in p]
    ports = [p for p in ports if "=" not in p]
    body = [line.split() for line in lines[start + 1:end]]
    nets = set(ports)
    for tok in body:
        if tok and tok[0][0] in "xXmMcCrR":
            nets.update(t for t in tok[1:] if "=" not in t)
    moved = {}
    for spec in specs:
        gate, sd, n = parse_cut(spec)
        if gate not in nets:
            raise CutError(f"{cell}: no net {gate}")
        if sd not in nets:
            raise CutError(f"{cell}: no net {sd}")
        new = gate + "_cut"
        if new in nets:
            raise CutError(f"{cell}: net {new} exists already")
        hits = [tok for tok in body if tok and is_mos(tok) and tok[2] == gate and sd in (tok[1], tok[3])]
        if len(hits) != n:
            names = " ".join(t[0] for t in hits) or "none"
            raise CutError(f"{cell}: {len(hits)} devices with the gate on {gate} and a source or drain on "
                           f"{sd} ({names}), {n} expected")
        for tok in hits:
            tok[2] = new
        left = [tok[0] for tok in body if tok and is_mos(tok) and tok[2] == gate]
        if left:
            raise CutError(f"{cell}: gates left on {gate} after the cut: {' '.join(left)}")
        nets.add(new)
        if gate not in ports:
            ports.append(gate)
        ports.append(new)
        moved[gate] = [tok[0] for tok in hits]
    out = [f"* {cell} with its loops cut for the stability bench (benches/cut.py)",
           " ".join([".subckt", newcell] + ports + params)]
    out += [" ".join(tok) for tok in body if tok]
    out.append(f".ends {newcell}")
    return "\n".join(out) + "\n", moved


def main(argv):
    if len(argv) < 6:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    netlist, cell, newcell, outfile = argv[1:5]
    try:
        with open(netlist) as f:
            text = f.read()
        result, moved = cut(text, cell, newcell, argv[5:])
    except (OSError, CutError) as e:
        print(f"error: cut.py: {e}", file=sys.stderr)
        return 1
    with open(outfile, "w") as f:
        f.write(result)
    for gate, devs in moved.items():
        print(f"{cell}: {len(devs)} gates moved from {gate} to {gate}_cut")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

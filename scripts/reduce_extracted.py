"""Reduce a flat extracted netlist for the channel benches.

Usage: python3 scripts/reduce_extracted.py EXTRACTED.spice REDUCED.spice [--join NET ...]

Magic writes a drawn block finger by finger, and each resistor body as a
floating net with capacitors to its neighbours. The channel benches then spend
their time on the extra device evaluations and on factoring a matrix that the
floating nets fill in. This script writes the same circuit with fewer
elements:

- MOS fingers with the same model, size, gate, bulk and pair of diffusions
  become one kit device with m = the count. The kit multiplies the model's
  currents and charges by m, so each finger keeps its own geometry. Drain and
  source areas are the fingers' mean, taken in the first finger's orientation.
- A net that Magic ties to ground through 1e15 ohm carries no current, so it is
  removed by star-mesh reduction of its capacitors, which is exact for a node
  with capacitors only.
- Capacitors in parallel are summed. The star-mesh step writes hundreds of
  capacitors under 1 aF, which Magic itself leaves out, and so does this
  script (22 aF in all in the preamplifier).

Resistor segments stay as drawn, because joining them moves their body
capacitance (the kit's resistor models put it at each segment's ends) from
along the resistor to its two ends, which lowered the channel's gain by 5%
when every chain was joined. The bias chains named by --join, which end on a
filter capacitor or a bias source, carry no signal and become one resistor
each; its length is the segments' sum plus the contact length of each joint
that disappears, so that the nominal resistance is kept.

The output is a subcircuit with the extracted one's name and ports.
"""

import argparse
import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RES_MODELS = ("rhigh", "rppd", "rsil")
# Length that a resistor's two end contacts add, at tt and 27 C, from DC runs
# of the kit's models at l = 10 and 30 um (w = 0.5 and 1 um agree within 10%).
# A joint of two segments removes two contacts.
CONTACT_LENGTH = {"rhigh": 0.10e-6, "rppd": 0.27e-6}
FLOATING_OHMS = 1e14
SMALLEST = 1e-18  # F, as Magic writes

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


class ReduceError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not m:
        raise ReduceError(f"not a number: {text}")
    number, suffix = float(m.group(1)), m.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix:
        if suffix[0] not in SUFFIX:
            raise ReduceError(f"unknown scale in {text}")
        number *= SUFFIX[suffix[0]]
    return number


def fmt(x):
    return f"{x:.6g}"


def read(path):
    """Subcircuit head and element lines (continuations joined)."""
    lines = []
    for raw in open(path).read().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ReduceError(f"{path}: continuation before any line")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    head, elements, ended = None, [], False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if head:
                raise ReduceError(f"{path}: more than one subcircuit")
            head = tokens
        elif word == ".ends":
            ended = True
        elif head and not ended:
            elements.append(tokens)
        else:
            raise ReduceError(f"{path}: line outside the subcircuit: {line}")
    if not head or not ended:
        raise ReduceError(f"{path}: no complete .subckt")
    return head, elements


def split_params(tokens):
    nodes, params = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            nodes.append(t)
    return nodes, params


class Netlist:
    def __init__(self, head, elements, ground):
        self.head = head
        self.ports = head[2:]
        if ground not in self.ports:
            raise ReduceError(f"ground net {ground} is not a port")
        self.ground = ground
        self.mos = []        # (d, g, s, b, model, params)
        self.res = []        # [a, b, bulk, model, params]
        self.other = []      # token lists kept as they are
        self.caps = collections.defaultdict(float)
        self.floating = set()
        for t in elements:
            kind = t[0][0].upper()
            if kind == "X":
                nodes, params = split_params(t[1:])
                model = nodes[-1]
                if model in MOS_MODELS:
                    if len(nodes) != 5:
                        raise ReduceError(f"MOS with {len(nodes) - 1} nodes: {' '.join(t)}")
                    self.mos.append((*nodes[:4], model, params))
                elif model in RES_MODELS:
                    if len(nodes) != 4:
                        raise ReduceError(f"resistor with {len(nodes) - 1} nodes: {' '.join(t)}")
                    self.res.append([*nodes[:3], model, params])
                else:
                    self.other.append(t)
            elif kind == "C":
                if len(t) != 4:
                    raise ReduceError(f"capacitor line not understood: {' '.join(t)}")
                self.add_cap(t[1], t[2], value(t[3]))
            elif kind == "R" and len(t) == 4 and t[2] == "0" and value(t[3]) >= FLOATING_OHMS:
                self.floating.add(t[1])
            else:
                raise ReduceError(f"element not understood: {' '.join(t)}")

    def add_cap(self, a, b, c):
        a = self.ground if a == "0" else a
        b = self.ground if b == "0" else b
        if a != b and c != 0.0:
            self.caps[tuple(sorted((a, b)))] += c

    def device_nets(self):
        nets = collections.Counter()
        for d, g, s, b, _, _ in self.mos:
            nets.update((d, g, s, b))
        for a, b, bulk, _, _ in self.res:
            nets.update((a, b, bulk))
        for t in self.other:
            nodes, _ = split_params(t[1:])
            nets.update(nodes[:-1])
        return nets

    def remove_floating(self):
        """Star-mesh reduction of each floating net's capacitors."""
        used = self.device_nets()
        for net in sorted(self.floating):
            if used[net] or net in self.ports:
                raise ReduceError(f"floating net {net} touches a device or port")
            links = collections.defaultdict(float)
            for (a, b), c in list(self.caps.items()):
                if net in (a, b):
                    links[b if a == net else a] += c
                    del self.caps[(a, b)]
            total = sum(links.values())
            others = sorted(links)
            for i, x in enumerate(others):
                for y in others[i + 1:]:
                    self.add_cap(x, y, links[x] * links[y] / total)
        self.floating.clear()

    def join_chain(self, end):
        """Join the series segments that run from net end into one resistor.

        A joint is a net with two segment ends of one model, width and bulk
        and nothing else. Capacitance on a joint moves to the two ends of the
        joined resistor, split by the joint's place along it.
        """
        used = self.device_nets()
        chain, net = [], end
        while True:
            nxt = [i for i, r in enumerate(self.res) if net in r[:2] and i not in chain]
            if len(nxt) != 1 or (chain and (net in self.ports or used[net] != 2)):
                break
            segment = self.res[nxt[0]]
            if chain and (segment[2:4] != self.res[chain[0]][2:4]
                          or segment[4].get("w") != self.res[chain[0]][4].get("w")):
                break
            chain.append(nxt[0])
            net = segment[1] if segment[0] == net else segment[0]
        if not chain:
            count = sum(end in r[:2] for r in self.res)
            raise ReduceError(f"no resistor ends on {end}" if count == 0
                              else f"{count} resistors end on {end}, so it starts no single chain")
        if len(chain) == 1:
            return
        first = self.res[chain[0]]
        model = first[3]
        if model not in CONTACT_LENGTH:
            raise ReduceError(f"no contact length for {model}")
        lengths = [value(self.res[i][4]["l"]) for i in chain]
        total = sum(lengths)
        place, at = end, 0.0
        for i, length in zip(chain[:-1], lengths[:-1]):
            segment = self.res[i]
            place = segment[1] if segment[0] == place else segment[0]
            at += length
            share = at / total
            for (a, b), c in list(self.caps.items()):
                if place in (a, b):
                    other = b if a == place else a
                    del self.caps[(a, b)]
                    self.add_cap(end, other, c * (1 - share))
                    self.add_cap(net, other, c * share)
        params = dict(first[4])
        params["l"] = fmt(total + (len(chain) - 1) * CONTACT_LENGTH[model])
        self.res = [r for k, r in enumerate(self.res) if k not in chain] + [[end, net, first[2], model, params]]

    def merge_fingers(self):
        groups = collections.OrderedDict()
        for d, g, s, b, model, params in self.mos:
            if "m" in params or "ng" in params:
                raise ReduceError(f"MOS already multiplied: {d} {g} {s} {b} {model}")
            key = (model, params["w"], params["l"], g, b, frozenset((d, s)))
            groups.setdefault(key, []).append((d, s, params))
        merged = []
        for (model, w, l, g, b, _), fingers in groups.items():
            d0, s0, p0 = fingers[0]
            sums = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
            for d, s, p in fingers:
                same = d == d0
                sums["ad"] += value(p["ad"] if same else p["as"])
                sums["as"] += value(p["as"] if same else p["ad"])
                sums["pd"] += value(p["pd"] if same else p["ps"])
                sums["ps"] += value(p["ps"] if same else p["pd"])
            n = len(fingers)
            params = {k: v for k, v in p0.items() if k not in sums}
            params.update({k: fmt(v / n) for k, v in sums.items()})
            params["m"] = str(n)
            merged.append((d0, g, s0, b, model, params))
        self.mos = merged

    def text(self, source):
        out = [f"* {self.head[1]}, reduced from {source} by scripts/reduce_extracted.py",
               " ".join(self.head)]
        ps = lambda p: " ".join(f"{k}={v}" for k, v in p.items())
        for n, (d, g, s, b, model, params) in enumerate(self.mos):
            out.append(f"XM{n} {d} {g} {s} {b} {model} {ps(params)}")
        for n, (a, b, bulk, model, params) in enumerate(self.res):
            out.append(f"XR{n} {a} {b} {bulk} {model} {ps(params)}")
        for t in self.other:
            out.append(" ".join(t))
        for n, ((a, b), c) in enumerate(sorted(self.caps.items())):
            out.append(f"C{n} {a} {b} {c:.6g}")
        out.append(f".ends {self.head[1]}")
        return "\n".join(out) + "\n"

    def drop_small(self):
        for pair, c in list(self.caps.items()):
            if c < SMALLEST:
                del self.caps[pair]

    def total_cap(self):
        return sum(self.caps.values())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("source")
    ap.add_argument("target")
    ap.add_argument("--ground", default="VSSA", help="ground port (default VSSA)")
    ap.add_argument("--join", nargs="*", default=[], metavar="NET",
                    help="bias nets whose resistor chain becomes one resistor")
    args = ap.parse_args(argv)
    try:
        head, elements = read(args.source)
        net = Netlist(head, elements, args.ground)
        before = (len(net.mos), len(net.res), len(net.caps), net.total_cap())
        net.remove_floating()
        for end in args.join:
            net.join_chain(end)
        net.merge_fingers()
        net.drop_small()
        after = (len(net.mos), len(net.res), len(net.caps), net.total_cap())
    except (ReduceError, KeyError, OSError) as err:
        print(f"reduce_extracted: {args.source}: {err}", file=sys.stderr)
        return 1
    with open(args.target, "w") as f:
        f.write(net.text(args.source))
    print(f"{args.target}: MOS {before[0]} -> {after[0]}, resistors {before[1]} -> {after[1]}, "
          f"capacitors {before[2]} -> {after[2]}, {before[3] * 1e15:.1f} -> {after[3] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

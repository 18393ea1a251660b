# ------------------------------------------------------------------------------
# netlist.py  Reading and editing SPICE netlists for benches
# ------------------------------------------------------------------------------
import re

from . import MeasurementError

MOS_MODELS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
CHANNEL    = {"c": "ds"}         # a selector's channel terminal: drain or source


# ---- Parsing -----------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+"):
            if not out:
                raise MeasurementError("netlist starts with a continuation line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [l.lower() for l in out]


def parse(text):
    """{subckt: (ports, [instance lines])} and the top-level lines."""
    subckts, top, cur = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if cur is not None:
                raise MeasurementError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w]
            cur = words[1]
            subckts[cur] = (ports, [])
        elif words[0] == ".ends":
            if cur is None:
                raise MeasurementError(".ends without .subckt")
            cur = None
        elif cur is not None:
            subckts[cur][1].append(line)
        else:
            top.append(line)
    if cur is not None:
        raise MeasurementError(f".subckt {cur} has no .ends")
    return subckts, top


def instance(line):
    """(name, nets, subckt or model) of an X instance line."""
    words = [w for w in re.sub(r"\s*=\s*", "=", line).split()]
    plain = []
    for w in words[1:]:
        if "=" in w:
            break
        plain.append(w)
    if len(plain) < 2:
        raise MeasurementError(f"garbled instance: {line}")
    return words[0], plain[:-1], plain[-1]


# ---- Transistor list ---------------------------------------------------------
def transistors(text, top_line):
    """Every kit MOSFET under the instance `top_line`, flattened.

    Returns [(path, 'n' or 'p', {'d','g','s','b': net})], nets named as ngspice
    names them (xdut.xota.net; ports resolve to the parent's nets; 0 is ground).
    """
    subckts, _ = parse(text)
    found = []

    def walk(line, prefix, netmap):
        name, nets, sub = instance(line)
        path = f"{prefix}{name}"
        m = MOS_MODELS.match(sub)
        if m:
            if len(nets) != 4:
                raise MeasurementError(f"{path}: a MOSFET with {len(nets)} terminals")
            g = [netmap(n) for n in nets]
            found.append((path, m.group(1), dict(zip("dgsb", g))))
            return
        if sub not in subckts:
            if sub.startswith("sky130_fd_pr__"):
                return              # a kit resistor or capacitor
            raise MeasurementError(f"{path}: unknown subcircuit {sub}")
        ports, body = subckts[sub]
        if len(ports) != len(nets):
            raise MeasurementError(f"{path}: {len(nets)} nets for {len(ports)} ports of {sub}")
        outer = dict(zip(ports, [netmap(n) for n in nets]))

        def inner(n, outer=outer, path=path):
            if n in outer:
                return outer[n]
            return "0" if n in ("0", "gnd") else f"{path}.{n}"
        for l in body:
            if l.startswith("x"):
                walk(l, f"{path}.", inner)

    walk(top_line.lower(), "", lambda n: n)
    if not found:
        raise MeasurementError("no transistors found")
    return found


# ---- Loop-gain probe ---------------------------------------------------------
def cut_net(text, subckt, net, move, tag, side="a", opener=None):
    """Copy of `text` with `net` of `subckt` cut for a loop-gain probe.

    `move` names the terminals that leave the net: an instance name (all its
    terminals on the net), NAME:K (its K-th node only, 1-based), or a role
    selector @R[/T=NET,...]: terminal R (d, g, s, b, or c for drain or source) of
    every MOSFET whose R is on the net and whose terminals T sit on the nets
    given. Selectors serve extracted netlists, whose device names are not the
    schematic's and whose drain and source may be exchanged. With side "a"
    they form the driving side, on net `<net>_<tag>a`, and the rest stay on `net`
    as the load side; with side "b" they form the load side, on `<net>_<tag>b`,
    and the rest stay as the driving side. A series voltage source v<tag> from
    the driving to the load side and a current source i<tag> into the load side,
    both AC 0, are added inside the subcircuit. The product's netlist is never
    changed. Returns the new text and the names of the two sides (a, b).

    opener "lc" also puts an inductor l<tag> in series on the driving side and a
    capacitor c<tag> from the load side to ground, and opener "l" the inductor
    alone (two of them coupled make a common-mode choke). Both are written at 0, so
    the circuit is unchanged until a bench raises them to open the loop for AC while
    its operating point stays.
    """
    subckt, net = subckt.lower(), net.lower()
    if side not in ("a", "b"):
        raise MeasurementError("side must be a or b")
    if opener not in (None, "l", "lc"):
        raise MeasurementError(f"unknown loop opener {opener!r}")
    wanted, roles = {}, []
    for m in move:
        if m.startswith("@"):
            roles.append(role_selector(m))
            continue
        name, _, k = m.lower().partition(":")
        if k and not k.isdigit():
            raise MeasurementError(f"garbled terminal {m}")
        wanted.setdefault(name, set()).add(int(k) if k else None)
    new = f"{net}_{tag}{side}"
    a, b = (new, net) if side == "a" else (net, new)
    out, inside, seen, moved, hits = [], False, False, set(), set()
    for line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0] == ".subckt" and words[1] == subckt:
            inside, seen = True, True
            out.append(line)
            continue
        if inside and words[0] == ".ends":
            if opener:
                out.append(f"l{tag} {a} {net}_{tag}l 0")
                out.append(f"v{tag} {net}_{tag}l {b} dc 0 ac 0")
            else:
                out.append(f"v{tag} {a} {b} dc 0 ac 0")
            out.append(f"i{tag} 0 {b} dc 0 ac 0")
            if opener == "lc":
                out.append(f"c{tag} {b} 0 0")
            inside = False
        if inside and roles and words[0].startswith("x"):
            name, nets, model = instance(line)
            if MOS_MODELS.match(model) and len(nets) == 4:
                terms = dict(zip("dgsb", nets))
                for i, (role, where) in enumerate(roles):
                    places = [k for k in CHANNEL.get(role, role) if terms[k] == net]
                    if places and all(any(terms[k] == n for k in CHANNEL.get(t, t))
                                      for t, n in where):
                        for k in places:
                            words[1 + "dgsb".index(k)] = new
                        hits.add(i)
                line = " ".join(words)
        if inside and words[0] in wanted:
            name, nets, _ = instance(line) if words[0].startswith("x") else \
                (words[0], words[1:3], None)
            which = wanted[name]
            for k in which:
                if k is not None and (k > len(nets) or nets[k - 1] != net):
                    raise MeasurementError(f"{name} node {k} is not on net {net}")
            if net not in nets:
                raise MeasurementError(f"{name} is not on net {net}")
            head = len(nets) + 1
            nodes = [new if (w == net and (None in which or i + 1 in which)) else w
                     for i, w in enumerate(words[1:head])]
            words = [words[0]] + nodes + words[head:]
            moved.add(name)
            line = " ".join(words)
        out.append(line)
    if not seen:
        raise MeasurementError(f"no subcircuit {subckt}")
    if moved != set(wanted):
        raise MeasurementError(f"not found in {subckt}: {sorted(set(wanted) - moved)}")
    lost = [m for i, m in enumerate(x for x in move if x.startswith("@")) if i not in hits]
    if lost:
        raise MeasurementError(f"no terminal on {net} in {subckt} matches {lost}")
    return "\n".join(out) + "\n", (a, b)


def role_selector(text):
    """(role, [(terminal, net)]) of a selector @R or @R/T=NET,T=NET."""
    m = re.fullmatch(r"@([dgsbc])(?:/((?:[dgsbc]=[^,=/\s]+)(?:,[dgsbc]=[^,=/\s]+)*))?",
                     text.strip().lower())
    if not m:
        raise MeasurementError(f"garbled terminal selector {text}")
    where = [tuple(c.split("=")) for c in m.group(2).split(",")] if m.group(2) else []
    return m.group(1), where


def add_lines(text, subckt, lines):
    """Copy of `text` with `lines` added at the end of `subckt`."""
    out, current, done = [], None, False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            if current is not None:
                raise MeasurementError(f"nested .subckt in {current}")
            current = words[1] if len(words) > 1 else ""
        elif words[:1] == [".ends"]:
            if current == subckt.lower():
                out += list(lines)
                done = True
            current = None
        out.append(line)
    if not done:
        raise MeasurementError(f"no complete subcircuit {subckt}")
    return "\n".join(out) + "\n"

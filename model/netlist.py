"""Each stage's capacitors read from its netlist: Cs, Cf and the summing-node loads, found by how they connect."""
import re
from collections import Counter, defaultdict, namedtuple

from model.spice import FitInputError

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

# a MIM capacitor: its two nodes, the plate W and L in um, and its multiplier; a plain capacitor in farads
Mim = namedtuple("Mim", "a b w_um l_um mult")
Plain = namedtuple("Plain", "a b farads")
# a stage's capacitors, one side (the other is its copy): Cs and Cf as lists of MIM units; the plain
# capacitors (wire loads, extracted parasitics) from the summing node to the bottom plate, to Cf's other
# plate and elsewhere, on the bottom plate to elsewhere, and on the output port
StageCaps = namedtuple("StageCaps", "cs cf plain_cs plain_cf plain_cp plain_bottom plain_out")


def number(word):
    """A SPICE number (1.5, 8f, 10u, 2meg)."""
    match = NUMBER.match(word.strip())
    if not match:
        raise FitInputError(f"not a number: {word!r}")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2).lower()] if match.group(2) else value


def logical_lines(text):
    """The netlist's lines with continuations (+) joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FitInputError("a continuation line before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """{name: (ports, body lines)} of every .subckt; the first definition of a name wins (as in ngspice)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if current is None:
                raise FitInputError(".ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise FitInputError(f".subckt {current[0]} without .ends")
    return found


def _params(words):
    """{name: value word} of the key=value words of an instance line."""
    out = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            out[key.lower()] = value.strip("'{}")
    return out


def _um(word):
    """A length in um: a plain number is um already; one in metres (< 1e-3) is scaled."""
    value = number(word)
    return round(value * 1e6 if value < 1e-3 else value, 6)


def flat_caps(library, name, nodes=None, path="", depth=0):
    """(MIM units, plain capacitors) of subckt `name` flattened, nodes named from the top's ports (a
    port keeps its name; an inner node is path.node)."""
    if depth > 20:
        raise FitInputError(f"subckt nesting deeper than 20 levels at {path}")
    if name not in library:
        raise FitInputError(f"no .subckt {name} in the netlist")
    ports, body = library[name]
    nodes = nodes or {port: port for port in ports}

    def node(local):
        local = local.lower()
        if local in ("0", "gnd"):
            return "0"
        return nodes.get(local, f"{path}{local}")

    mims, plains = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        positional = [w for w in words[1:] if "=" not in w]
        if kind == "x":
            target = positional[-1].lower()
            conns = positional[:-1]
            if target == MIM:
                if len(conns) != 2:
                    raise FitInputError(f"{line[:80]!r}: a MIM capacitor needs two nodes")
                p = _params(words)
                if "w" not in p or "l" not in p:
                    raise FitInputError(f"{line[:80]!r}: a MIM capacitor without W or L")
                mult = number(p.get("mf", "1")) * number(p.get("m", "1")) * number(p.get("mult", "1"))
                mims.append(Mim(node(conns[0]), node(conns[1]), _um(p["w"]), _um(p["l"]), mult))
            elif target in library:
                sub_ports = library[target][0]
                if len(sub_ports) != len(conns):
                    raise FitInputError(f"{line[:80]!r}: {len(conns)} nodes for {target}'s {len(sub_ports)} ports")
                inner = {port: node(conn) for port, conn in zip(sub_ports, conns)}
                sub_mims, sub_plains = flat_caps(library, target, inner, f"{path}{words[0].lower()}.", depth + 1)
                mims += sub_mims
                plains += sub_plains
        elif kind == "c":
            if len(positional) < 3:
                raise FitInputError(f"{line[:80]!r}: a capacitor needs two nodes and a value")
            plains.append(Plain(node(positional[0]), node(positional[1]), number(positional[2])))
    return mims, plains


def stage_caps(library, name, ground="vss"):
    """One side's capacitors of stage `name`. The summing nodes are the two nodes that the most MIM
    units touch; on each, the other plate shared by the most units is Cs's bottom plate, and the one
    unit left is Cf. Plain capacitors from the summing node go to Cs (to the bottom plate), to Cf (to
    Cf's other plate) or to Cp (elsewhere: ground, the other side's nodes)."""
    mims, plains = flat_caps(library, name)
    mims = [m for m in mims if m.a != m.b]          # dummies, both plates on one node
    ports = library[name][0]
    count = Counter()
    for m in mims:
        count[m.a] += m.mult
        count[m.b] += m.mult
    inner = [(n, c) for n, c in count.most_common() if n not in ports and n != "0"]
    if len(inner) < 4:
        raise FitInputError(f"{name}: too few capacitor nodes to find the summing nodes and bottom plates")
    sides = []
    for summing in (inner[0][0], inner[1][0]):
        mine = [m for m in mims if summing in (m.a, m.b)]
        other = Counter()
        for m in mine:
            other[m.b if m.a == summing else m.a] += m.mult
        bottom = other.most_common(1)[0][0]
        cs = [m for m in mine if bottom in (m.a, m.b)]
        cf = [m for m in mine if bottom not in (m.a, m.b)]
        feedback = {m.b if m.a == summing else m.a for m in cf}
        if len(feedback) != 1:
            raise FitInputError(f"{name}: summing node {summing} has Cf units on {len(feedback)} plates, not one")
        sides.append((summing, bottom, feedback.pop(), cs, cf))
    # both sides are copies: the one whose summing node sorts first
    sides.sort(key=lambda side: side[0])
    summing, bottom, feedback, cs, cf = sides[0]
    plain_cs, plain_cf, plain_cp = [], [], []
    for c in plains:
        if summing not in (c.a, c.b) or c.a == c.b:
            continue
        far = c.b if c.a == summing else c.a
        if far == bottom:
            plain_cs.append(c.farads)
        elif far == feedback:
            plain_cf.append(c.farads)
        elif far == sides[1][0]:
            plain_cp.append(2 * c.farads)        # across the summing nodes: twice as much in differential
        else:
            plain_cp.append(c.farads)
    plain_bottom = [c.farads for c in plains if bottom in (c.a, c.b) and summing not in (c.a, c.b) and c.a != c.b]
    out_port = "outp" if "outp" in ports else None
    plain_out = [c.farads for c in plains if out_port in (c.a, c.b) and c.a != c.b]
    return StageCaps(cs, cf, plain_cs, plain_cf, plain_cp, plain_bottom, plain_out)


def node_caps(library, name, node):
    """The plain capacitors (F) on a node of subckt `name` (the wire loads between stages in colamp)."""
    ports, body = library[name]
    total = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "c":
            positional = [w for w in words[1:] if "=" not in w]
            if node in (positional[0].lower(), positional[1].lower()):
                total.append(number(positional[2]))
    return total


def sizes(stages):
    """The distinct (W, L) of the MIM units of all stages, sorted."""
    return sorted({(m.w_um, m.l_um) for caps in stages for m in caps.cs + caps.cf})

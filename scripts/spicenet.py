"""Reading the preamp's schematic for the record targets.

Finds the input pair (the two MOS devices whose gates are the preamp's first two
ports), the tail (what drains the pair's sources) and the rest, so that the
records follow whatever cir/preamp.spice holds.
"""

import math
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    """The netlist lacks what a record needs, or holds it in a form not read here."""


def number(text):
    """A SPICE number with its scale suffix (120u, 1.5e-6, 2meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not a number")
    return value


def logical_lines(text):
    """(first physical line index, last index, line) with continuations joined, comments dropped."""
    found = []
    for index, raw in enumerate(text.splitlines()):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"line {index + 1}: a continuation with nothing before it")
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + line[1:].strip())
        else:
            found.append((index, index, line))
    return found


def subckt(text, name):
    """(ports, instances) of one subcircuit; each instance is a dict."""
    ports = None
    instances = []
    for first, last, line in logical_lines(text):
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            ports = [field for field in fields[2:] if "=" not in field]
        elif ports is not None and key == ".ends":
            return ports, instances
        elif ports is not None and key.startswith("x"):
            plain = [field for field in fields if "=" not in field]
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            instances.append({"name": fields[0], "nodes": plain[1:-1], "model": plain[-1].lower(),
                              "params": {k.lower(): v for k, v in params.items()}, "lines": (first, last)})
    raise NetlistError(f"no complete .subckt {name}")


def pair_and_tail(text, name="preamp"):
    """The input pair's two instances and the tail's instances of the preamp."""
    ports, instances = subckt(text, name)
    if len(ports) < 2:
        raise NetlistError(f"{name} has fewer than two ports")
    mos = [inst for inst in instances if inst["model"] in MOS_MODELS and len(inst["nodes"]) == 4]
    pair = [inst for inst in mos if inst["nodes"][1] in ports[:2]]
    if len(pair) != 2 or pair[0]["nodes"][1] == pair[1]["nodes"][1]:
        raise NetlistError(f"{name}: expected one MOS device with its gate on each of {ports[0]} and {ports[1]}, "
                           f"found {', '.join(inst['name'] for inst in pair) or 'none'}")
    keys = [(inst["model"], inst["params"].get("w"), inst["params"].get("l"), inst["params"].get("ng", "1"))
            for inst in pair]
    if keys[0] != keys[1] or keys[0][1] is None:
        raise NetlistError(f"{name}: the input devices {pair[0]['name']} and {pair[1]['name']} differ or have no w")
    sources = {inst["nodes"][2] for inst in pair}
    tail = [inst for inst in mos if inst not in pair and inst["nodes"][0] in sources]
    if not tail:
        raise NetlistError(f"{name}: nothing drains the input pair's source {', '.join(sorted(sources))}")
    return pair, tail


def pair_geometry(text):
    """(width in um, finger width in um) of the preamp's input pair."""
    pair, _ = pair_and_tail(text)
    width = round(number(pair[0]["params"]["w"]) * 1e6, 6)
    fingers = number(pair[0]["params"].get("ng", "1"))
    if width <= 0 or fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"the input pair's w or ng is not usable: w={width:g} um ng={fingers:g}")
    return width, round(width / fingers, 6)


def fingers_for(width_um, finger_um):
    """ng for a width at the design's finger width, rounded half up, at least one."""
    return max(1, int(math.floor(width_um / finger_um + 0.5)))


def with_pair_width(text, width_um):
    """The preamp's text with its input pair at width_um, at the design's finger width.

    Only w and ng of the two input devices change; a device written over
    continuation lines becomes one line.
    """
    pair, _ = pair_and_tail(text)
    _, finger = pair_geometry(text)
    fingers = fingers_for(width_um, finger)
    lines = text.splitlines()
    for inst in sorted(pair, key=lambda inst: inst["lines"][0], reverse=True):
        first, last = inst["lines"]
        comment = re.search(r"\s(\$.*)$", lines[last])
        joined = " ".join(re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip().lstrip("+").strip()
                          for line in lines[first:last + 1])
        joined = re.sub(r"(?i)(?<=\s)w=\S+", f"w={width_um:g}u", joined)
        if re.search(r"(?i)(?<=\s)ng=\S+", joined):
            joined = re.sub(r"(?i)(?<=\s)ng=\S+", f"ng={fingers}", joined)
        else:
            joined += f" ng={fingers}"
        lines[first:last + 1] = [joined + (" " + comment.group(1) if comment else "")]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def net_path(net, chain):
    """ngspice's name of a net seen inside a hierarchy of instances.

    chain runs from the top: (instance name, its nodes, the ports of its subcircuit)
    for each level. A port is followed up to the level where the net is its own.
    """
    for depth in range(len(chain) - 1, -1, -1):
        name, nodes, ports = chain[depth]
        if net not in ports:
            return ".".join([level[0] for level in chain[:depth + 1]] + [net]).lower()
        if len(nodes) != len(ports):
            raise NetlistError(f"{name} has {len(nodes)} nodes for {len(ports)} ports")
        net = nodes[ports.index(net)]
    return net.lower()


def instance_of(text, parent, model):
    """(name, nodes) of the one instance of model inside subcircuit parent (None: the top level)."""
    if parent is None:
        found = []
        depth = 0
        for _, _, line in logical_lines(text):
            fields = line.split()
            key = fields[0].lower()
            depth += key == ".subckt"
            depth -= key == ".ends"
            plain = [field for field in fields if "=" not in field]
            if depth == 0 and key.startswith("x") and plain[-1].lower() == model:
                found.append((fields[0], plain[1:-1]))
    else:
        found = [(inst["name"], inst["nodes"]) for inst in subckt(text, parent)[1] if inst["model"] == model]
    if len(found) != 1:
        raise NetlistError(f"expected one instance of {model} in {parent or 'the top level'}, found {len(found)}")
    return found[0]


def preamp_chain(bench_text, channel_text, core_text, preamp_text):
    """The chain of net_path from a small-signal bench's top level down into the preamp."""
    chain = []
    for text, parent, model, body in ((bench_text, None, "kadsense", channel_text),
                                      (channel_text, "kadsense", "core", core_text),
                                      (core_text, "core", "preamp", preamp_text)):
        name, nodes = instance_of(text, parent, model)
        chain.append((name, nodes, subckt(body, model)[0]))
    return chain

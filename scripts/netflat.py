"""Flattens our SPICE hierarchy far enough to list the terminals of every thin-oxide MOS and HBT,
so that a bench can watch the device ratings over a transient."""

import re

LV_MOS = re.compile(r"sg13_lv_[np]mos$", re.I)
HBT = re.compile(r"npn13g2\w*$", re.I)


class NetlistError(ValueError):
    pass


def parse(text):
    """Subcircuits by lower-case name: (ports, [(instance, nodes, subcircuit)])."""
    lines, joined = text.split("\n"), []
    for line in lines:
        line = re.sub(r"\s(\$|;).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} has no .ends before {words[1]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif head.startswith("x") and current is not None:
            plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if not plain:
                raise NetlistError(f"instance {words[0]} has no subcircuit")
            found[current][1].append((words[0].lower(), plain[:-1], plain[-1].lower()))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def devices(subcircuits, top, instance, nodes, closed=None):
    """Every lv MOS and HBT below one instance of `top`, as (kind, path, {terminal: node}).
    Subcircuits whose name matches `closed` are not opened."""
    if top.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = subcircuits[top.lower()]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance} gives {len(nodes)} nodes to {top}, which has {len(ports)} ports")
    mapping = dict(zip((port.lower() for port in ports), nodes))

    def node(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    found = []
    for name, inner, cell in body:
        path = f"{instance}.{name}"
        if LV_MOS.match(cell):
            if len(inner) != 4:
                raise NetlistError(f"{path}: an lv MOS takes d g s b")
            found.append(("lv", path, dict(zip("dgsb", map(node, inner)))))
        elif HBT.match(cell):
            if len(inner) < 3:
                raise NetlistError(f"{path}: an HBT takes c b e")
            found.append(("hbt", path, dict(zip("cbe", map(node, inner[:3])))))
        elif cell in subcircuits and not (closed and closed.match(cell)):
            found += devices(subcircuits, cell, path, [node(one) for one in inner], closed)
    return found


def rating_measures(found):
    """ngspice control lines that print, per device, its worst terminal-to-terminal voltage (lv)
    or collector-emitter voltage (hbt) as lvmax_N or vcemax_N, with the node list to save."""
    lines, saved = [], set()

    def volts(node):
        if node == "0":
            return "0"
        saved.add(node)
        return f"v({node})"

    lv = hbt = 0
    for kind, _path, terminals in found:
        if kind == "lv":
            pairs = [("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b")]
            terms = [f"vecmax(abs({volts(terminals[a])}-{volts(terminals[b])}))" for a, b in pairs if terminals[a] != terminals[b]]
            if terms:
                lines.append(f"let lvmax_{lv} = {terms[0]}")
                for term in terms[1:]:
                    lines.append(f"let ratingtmp = {term}")
                    lines.append(f"let lvmax_{lv} = (lvmax_{lv}+ratingtmp+abs(lvmax_{lv}-ratingtmp))/2")
                lines.append(f"print lvmax_{lv}")
                lv += 1
        else:
            if terminals["c"] != terminals["e"]:
                lines.append(f"let vcemax_{hbt} = vecmax({volts(terminals['c'])}-{volts(terminals['e'])})")
                lines.append(f"print vcemax_{hbt}")
                hbt += 1
    return lines, sorted(saved), lv, hbt


def read_ratings(log, lv, hbt):
    """The largest lv voltage and HBT Vce that the control lines printed; every device must be there."""
    values = {}
    for name, number in re.findall(r"(?m)^\s*((?:lvmax|vcemax)_\d+)\s*=\s*(\S+)", log):
        try:
            values[name] = float(number)
        except ValueError:
            raise NetlistError(f"{name} = {number} is no number") from None
    missing = [f"lvmax_{k}" for k in range(lv) if f"lvmax_{k}" not in values] + [f"vcemax_{k}" for k in range(hbt) if f"vcemax_{k}" not in values]
    if missing:
        raise NetlistError(f"the run printed no {missing[0]} ({len(missing)} missing)")
    return (max((values[f"lvmax_{k}"] for k in range(lv)), default=None),
            max((values[f"vcemax_{k}"] for k in range(hbt)), default=None))

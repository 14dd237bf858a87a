"""Unit counts of the pole-zero elements, read from the simulated netlist."""

from pathlib import Path

from andivo.measure import MeasurementError

RESISTOR_UNIT = "sky130_fd_pr__res_xhigh_po"
CAPACITOR_UNIT = "sky130_fd_pr__cap_mim_m3_1"


def subcircuits(text):
    """Instance lines of each subcircuit, continuation lines joined, as {name: (ports, lines)}.

    Lines outside every subcircuit go under the name ""."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    blocks = {}
    name = None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            blocks[name] = ([port.lower() for port in words[2:]], [])
        elif keyword == ".ends":
            name = None
        elif not keyword.startswith("."):
            blocks.setdefault(name or "", ([], []))[1].append(words)
    return blocks


def parameters(words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if equals:
            values[key.lower()] = value
    return values


def units(block, model):
    """Two-terminal kit units of one model in a block, as (node, node, w, l) tuples.

    Magic names a resistor by its fixed-width model (res_xhigh_po_0p35) with l alone, and leaves shorted dummy
    strips in; the first gives w, the second is skipped."""
    found = []
    for words in block:
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            continue
        name = nodes[-1].lower()
        width = None
        if name.startswith(model + "_"):
            suffix = name[len(model) + 1:]
            try:
                width = float(suffix.replace("p", "."))
            except ValueError:
                continue
        elif name != model:
            continue
        values = parameters(words)
        if "m" in values or "mult" in values:
            raise MeasurementError(f"{words[0]} carries a multiplier, so it is not one unit")
        if width is not None and "w" not in values:
            values["w"] = width
        if "w" not in values or "l" not in values:
            raise MeasurementError(f"{words[0]} has no w and l")
        if nodes[0].lower() == nodes[1].lower():
            continue
        found.append((nodes[0].lower(), nodes[1].lower(), float(values["w"]), float(values["l"])))
    return found


def series_count(found, start, end):
    """Number of units in one unbranched string from start to end, or an error."""
    links = {}
    for first, second, _, _ in found:
        links.setdefault(first, []).append(second)
        links.setdefault(second, []).append(first)
    count, previous, node = 0, None, start
    while node != end:
        onward = [other for other in links.get(node, []) if other != previous]
        if len(onward) != 1 or (node != start and len(links[node]) != 2):
            raise MeasurementError(f"the units from {start} to {end} are not one string")
        previous, node = node, onward[0]
        count += 1
    if count != len(found):
        raise MeasurementError(f"{len(found) - count} units lie off the string from {start} to {end}")
    return count


def parallel_count(found, first, second):
    for one, other, _, _ in found:
        if {one, other} != {first, second}:
            raise MeasurementError(f"a unit from {one} to {other} is not across {first} and {second}")
    return len(found)


def same_size(groups):
    """The one (w, l) that every unit of every group shares."""
    sizes = {(w, l) for group in groups for _, _, w, l in group}
    if len(sizes) != 1:
        raise MeasurementError(f"the units differ in size: {sorted(sizes)}")
    return sizes.pop()


def pole_zero_units(text):
    """Unit counts of Rf and Cf (csa_feedback) and of R_pz and C_d (pznet), checked as strings and banks."""
    blocks = subcircuits(text)
    for name in ("csa_feedback", "pznet"):
        if name not in blocks:
            raise MeasurementError(f"the netlist has no subcircuit {name}")
    ports, feedback = blocks["csa_feedback"]
    amp_in, amp_out = ports[0], ports[1]
    rf = units(feedback, RESISTOR_UNIT)
    cf = units(feedback, CAPACITOR_UNIT)
    ports, network = blocks["pznet"]
    net_in = ports[0]
    rpz = units(network, RESISTOR_UNIT)
    cd = units(network, CAPACITOR_UNIT)
    if not (rf and cf and rpz and cd):
        raise MeasurementError("a pole-zero element has no units")
    cd_nodes = {node for unit in cd for node in unit[:2]} - {net_in}
    if len(cd_nodes) != 1:
        raise MeasurementError("C_d does not join one pair of nodes")
    node_x = cd_nodes.pop()
    return {
        "rf": series_count(rf, amp_out, amp_in),
        "cf": parallel_count(cf, amp_in, amp_out),
        "rpz": series_count(rpz, net_in, node_x),
        "cd": parallel_count(cd, net_in, node_x),
        "resistor_size": same_size([rf, rpz]),
        "capacitor_size": same_size([cf, cd]),
    }


def read_netlists(*paths):
    text = []
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise MeasurementError(f"{path} was not written")
        text.append(path.read_text())
    return "\n".join(text)


def bench_units(text):
    """Sizes of the deck's own one-unit resistor and capacitor, outside every subcircuit."""
    top = subcircuits(text).get("", ([], []))[1]
    resistors = units(top, RESISTOR_UNIT)
    capacitors = units(top, CAPACITOR_UNIT)
    if len(resistors) != 1 or len(capacitors) != 1:
        raise MeasurementError("the deck must hold exactly one test resistor unit and one test capacitor unit")
    return resistors[0][2:], capacitors[0][2:]


def input_devices(text):
    """Names of the csa_amp instances whose gate is the amplifier's input, in lower case.

    The extracted netlist renames and splits the input device, so it is found by its gate."""
    blocks = subcircuits(text)
    if "csa_amp" not in blocks:
        raise MeasurementError("the netlist has no subcircuit csa_amp")
    ports, lines = blocks["csa_amp"]
    names = {words[0].lower() for words in lines
             if words[0][0].lower() in "xm" and len(words) > 3 and words[2].lower() == ports[0]}
    if not names:
        raise MeasurementError("no device of csa_amp has its gate on the input")
    return names

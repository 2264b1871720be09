"""Oxide stress and forward junction bias of every lv device in the netlist that the stress bench ran."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import datafile
from measure.datafile import DataError

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")
OXIDE = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vgb", "g", "b"), ("vds", "d", "s"))
JUNCTIONS = (("source", "s"), ("drain", "d"))

# Leaf cells of the kit's ngspice models, which hold no lv device of their own
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
}

# ngspice takes ; anywhere and $ after a blank as the start of a comment
INLINE_COMMENT = re.compile(r";.*|\s\$(\s.*)?$")
INCLUDE = re.compile(r"""\.inc\w*\s+['"]?([^'"\s]+)""", re.I)


# Netlist

def logical_lines(path, parents=()):
    """(place, text) of each statement in lower case, with includes read in and .control blocks left out."""
    path = Path(path)
    if path.resolve() in parents:
        raise DataError(f"{path} includes itself")
    raw = datafile.read_lines(path)

    # A deck's first line is its title, whatever it holds, and an included file has none
    skip = 0 if parents else 1
    statements = []
    for number, line in enumerate(raw[skip:], skip + 1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise DataError(f"{path}, line {number}: a continuation with no line before it")
            place, text = statements[-1]
            statements[-1] = (place, f"{text} {line[1:].strip()}")
        else:
            statements.append((f"{path}, line {number}", line))

    control = False
    for place, text in statements:
        keyword = text.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        # ngspice reads on past .end, so lines after it still count
        elif control or keyword in (".lib", ".end"):
            continue
        elif keyword.startswith(".inc"):
            match = INCLUDE.match(text)
            if not match:
                raise DataError(f"{place}: {text!r} names no file")
            # The kit's models are not read, since its devices are leaves here
            name = os.path.expandvars(match[1])
            if "/libs.tech/" not in name:
                yield from logical_lines(path.parent / name, (*parents, path.resolve()))
        else:
            yield place, re.sub(r"\s*=\s*", "=", text.lower())
    if control:
        raise DataError(f"{path}: a .control block has no .endc")


def before_parameters(words):
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def read_netlist(path):
    """Subcircuits by name as (ports, instance lines), the top-level instance lines and the global nodes."""
    subcircuits, top, nodes_global, open_subcircuits = {}, [], set(), []
    for place, text in logical_lines(path):
        words = text.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise DataError(f"{place}: a .subckt with no name")
            open_subcircuits.append((words[1], before_parameters(words[2:]), []))
        elif words[0] == ".ends":
            if not open_subcircuits:
                raise DataError(f"{place}: .ends with no .subckt open")
            name, ports, body = open_subcircuits.pop()
            # ngspice keeps the first definition of a name
            subcircuits.setdefault(name, (ports, body))
        elif words[0] == ".global":
            nodes_global.update(words[1:])
        elif words[0].startswith("x"):
            (open_subcircuits[-1][2] if open_subcircuits else top).append((place, words))
    if open_subcircuits:
        raise DataError(f"{path}: .subckt {open_subcircuits[-1][0]} has no .ends")
    return subcircuits, top, nodes_global


def lv_devices(path):
    """(name, model, {terminal: net}) of every lv device, under the names that ngspice gives them once flattened.

    An extracted cell is one flat subcircuit whose devices Magic numbered, so it is read like any other.
    """
    subcircuits, top, nodes_global = read_netlist(path)
    found = []

    def net(node, prefix, ports):
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        return node if node in nodes_global else prefix + node

    def expand(instances, prefix, ports, above):
        for place, words in instances:
            connection = before_parameters(words[1:])
            if not connection:
                raise DataError(f"{place}: {words[0]} names no subcircuit")
            *nodes, cell = connection
            name = prefix + words[0]
            nets = [net(node, prefix, ports) for node in nodes]
            if cell in DEVICES:
                if len(nets) != len(TERMINALS):
                    raise DataError(f"{place}: {cell} {words[0]} has {len(nets)} nodes, not 4")
                found.append((name, cell, dict(zip(TERMINALS, nets))))
            elif cell in subcircuits:
                inner_ports, body = subcircuits[cell]
                if cell in above:
                    raise DataError(f"{place}: {cell} instantiates itself")
                if len(nets) != len(inner_ports):
                    raise DataError(f"{place}: {words[0]} has {len(nets)} nodes where {cell} has {len(inner_ports)} ports")
                expand(body, name + ".", dict(zip(inner_ports, nets)), (*above, cell))
            # A cell that was not read could hold lv devices that would then go unjudged
            elif cell not in KIT_CELLS:
                raise DataError(f"{place}: {words[0]} instantiates {cell}, which is neither a subcircuit read here nor a kit cell")

    expand(top, "", {}, ())
    if not found:
        raise DataError(f"{path}: no {' or '.join(DEVICES)} in the netlist")
    return found


# Voltages

def describe(name, nets, *terminals):
    return f"{name} ({', '.join(f'{terminal} {nets[terminal]}' for terminal in terminals)})"


def measure(folder):
    devices = lv_devices(folder / "run.sp")
    settings = datafile.read_settings(folder / "stress.txt", ("t_start",))
    vectors = datafile.read_wrdata(folder / "stress.dat")

    time = vectors.scale.real
    after = time >= settings["t_start"]
    if not after.any():
        raise DataError(f"{folder / 'stress.dat'} ends at {time[-1]:g} s, before t_start")
    time = time[after]
    voltages = {re.sub(r"^v\((.*)\)$", r"\1", name): values.real[after]
                for name, values in vectors.items() if name != vectors.scale_name.lower()}
    voltages["0"] = np.zeros(len(time))

    # Worst of each oxide pair and of the junctions as (volts, where, time)
    worst = {pair: (-np.inf, "", 0.0) for pair, _, _ in OXIDE}
    forward = (-np.inf, "", 0.0)
    for name, model, nets in devices:
        missing = [f"{terminal} {net}" for terminal, net in nets.items() if net not in voltages]
        if missing:
            raise DataError(f"{folder / 'stress.dat'} holds no voltage of {name}'s {', '.join(missing)}")

        for pair, plus, minus in OXIDE:
            across = np.abs(voltages[nets[plus]] - voltages[nets[minus]])
            index = int(np.argmax(across))
            if across[index] > worst[pair][0]:
                worst[pair] = (float(across[index]), describe(name, nets, plus, minus), float(time[index]))

        # A junction is forward-biased where an NMOS terminal sits under its bulk, or a PMOS one over it
        for junction, terminal in JUNCTIONS:
            bulk, side = voltages[nets["b"]], voltages[nets[terminal]]
            bias = bulk - side if model == "sg13_lv_nmos" else side - bulk
            index = int(np.argmax(bias))
            if bias[index] > forward[0]:
                where = f"{describe(name, nets, terminal, 'b')}, {junction} to bulk"
                forward = (float(bias[index]), where, float(time[index]))

    pair = max(worst, key=lambda key: worst[key][0])
    volts, where, when = worst[pair]
    print(f"worst oxide or drain-source of {len(devices)} lv devices: {where}, |{pair}| {volts:.4f} V "
          f"at {when * 1e9:.3f} ns", file=sys.stderr, flush=True)
    volts, where, when = forward
    print(f"largest forward junction bias: {where}, {volts:.4f} V at {when * 1e9:.3f} ns",
          file=sys.stderr, flush=True)

    yield "vmax_v", worst[pair][0]
    for pair, _, _ in OXIDE:
        yield f"{pair}_max_v", worst[pair][0]
    yield "forward_bias_v", forward[0]


if __name__ == "__main__":
    datafile.report(measure, sys.argv)

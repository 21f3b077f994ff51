"""Subcircuits, instances and flat net names of the SPICE deck that a run simulated."""
from pathlib import Path


class NetlistError(ValueError):
    pass


def cards(text):
    """Lines of a deck, lower case, with continuations joined and comments dropped."""
    joined = []
    for line in text.lower().splitlines()[1:]:
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def instance(card):
    """Name, nodes and reference of an X card, parameters dropped."""
    tokens = [t for t in card.split() if "=" not in t]
    if len(tokens) < 3:
        raise NetlistError(f"instance without nodes: {card}")
    return tokens[0], tokens[1:-1], tokens[-1]


def parse(text):
    """Subcircuits as {name: (ports, instances)} and the top-level instances."""
    subckts = {}
    top = []
    body = None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if body is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            body = []
            subckts[words[1]] = (ports, body)
        elif words[0] == ".ends":
            if body is None:
                raise NetlistError(".ends without .subckt")
            body = None
        elif words[0].startswith("x"):
            (top if body is None else body).append(instance(card))
    if body is not None:
        raise NetlistError("a .subckt has no .ends")
    return subckts, top


def read(folder, names=("run.sp", "cells.spice")):
    """The deck of a signoff run folder with the cells that it includes."""
    texts = []
    for name in names:
        path = Path(folder) / name
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        texts.append(path.read_text())
    # the title line of each file is dropped by cards()
    return parse("\n".join(texts[:1] + ["* cells", *texts[1:]]))


def placements(subckts, top, cell):
    """Every placement of cell as a list of (instance, nodes, reference) from the top down."""
    found = []

    def walk(chain, instances):
        for inst in instances:
            name, nodes, ref = inst
            if ref not in subckts:
                continue
            ports, body = subckts[ref]
            if len(ports) != len(nodes):
                raise NetlistError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {ref}")
            if ref == cell:
                found.append(chain + [inst])
            else:
                walk(chain + [inst], body)

    walk([], top)
    return found


def flat_net(subckts, chain, node):
    """Flat name of a node seen inside the last instance of chain, as ngspice prints it."""
    node = node.lower()
    for depth in range(len(chain) - 1, -1, -1):
        if node == "0":
            return node
        name, nodes, ref = chain[depth]
        ports = subckts[ref][0]
        if node not in ports:
            return ".".join(inst[0] for inst in chain[:depth + 1]) + "." + node
        node = nodes[ports.index(node)]
    return node

"""The CML blocks as the top biases them: bgr on transistors from the corner's 3.3 V input, VREG at a corner edge."""

import record
import sim

# VREG at the edge of its 2 % band that the div2q limits take for each corner.
VREG_EDGE = {"typ": 2.5, "ss": 2.45, "ff": 2.55}

# Outputs that a deck leaves unused go into 18 kohm, about the 0.9 V at which their users' diodes hold them.
PTAT_LOAD = "18k"


def vreg(corner):
    """VREG for the corner's CML decks."""
    if corner.name not in VREG_EDGE:
        raise sim.SimulationError("no VREG edge for corner %r" % corner.name)
    return VREG_EDGE[corner.name]


def bandgap(div2q="ib1", spine_i="ib2", spine_q="ib3", helper_1="ib6", helper_2="ib7", pump="ib4", oscillator="ib0",
            helper_pump="ib5"):
    """bgr from VDDH with EN on VDD, the named outputs on the given nodes and every output left on its own name IBk
    into its load."""
    nodes = [oscillator, div2q, spine_i, spine_q, pump, helper_pump, helper_1, helper_2]
    return "\n".join(["XBGR vddh 0 vdd vbg %s bgr" % " ".join(nodes)]
                     + ["RIB%d ib%d 0 %s" % (k, k, PTAT_LOAD) for k, node in enumerate(nodes) if node == "ib%d" % k])


def npn_junctions(netlist, block, instance, outer):
    """(device, base node, collector node) of every npn13G2 of `block` placed as `instance` on the nodes `outer`.

    Nodes are named as ngspice names them in vectors: a port by the outer node, an inner node as instance.node."""
    lines = record.subckt_text(netlist, block).splitlines()
    ports = lines[0].split()[2:]
    if len(ports) != len(outer):
        raise sim.SimulationError("%s has %d ports, the instance %s gives %d" % (block, len(ports), instance,
                                                                                 len(outer)))
    mapping = {port.lower(): node.lower() for port, node in zip(ports, outer)}

    def name(node):
        return mapping.get(node.lower(), "%s.%s" % (instance.lower(), node.lower()))

    found = []
    for line in lines[1:]:
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "npn13g2":
            found.append(("%s.%s" % (instance.lower(), words[0].lower()), name(words[2]), name(words[1])))
    if not found:
        raise sim.SimulationError("no npn13G2 in %s" % block)
    return found


def junction_measures(junctions):
    """Control lines that echo each device's largest base-collector voltage over the saved run as vbc<k>."""
    lines = []
    for k, (_, base, collector) in enumerate(junctions):
        lines.append("let vbc%d = vecmax(v(%s) - v(%s))" % (k, base, collector))
        lines.append('echo "vbc%d = $&vbc%d"' % (k, k))
    return "\n".join(lines)


def worst_junction(junctions, results):
    """(device, volts) of the largest base-collector voltage among the measured vbc<k>; the first of equals."""
    if not junctions:
        raise sim.SimulationError("worst_junction: no devices")
    values = [(sim.need(results, "vbc%d" % k, "for " + device), device) for k, (device, _, _) in enumerate(junctions)]
    volts, device = values[0]
    for value, name in values[1:]:
        if value > volts:
            volts, device = value, name
    return device, volts

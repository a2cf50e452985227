import numpy as np

from . import benches, extracted, model


def plate_states(bits, code, letter):
    """States of one side's bottom plates over a conversion, True at VREFP, [step, plate]."""
    return np.array([[state == "up" for state in step] for step in benches.conversion_states(bits, code, letter)])


def units_energy(sides, bits, codes, vref):
    """Energy in J that each conversion draws from VREFP into the units alone, every side given."""
    energies = []
    for code in codes:
        total = 0.0
        for letter, side in sides.items():
            capacitances = [bit.unit_total for bit in side.bits] + [side.termination.unit_total]
            total += float(model.switching_energy(capacitances, plate_states(bits, code, letter.lower())))
        energies.append(total * vref ** 2)
    return np.array(energies)


def network(netlist, unit):
    """Nets and the capacitance matrix of the units and plain capacitors of an extracted netlist."""
    nets = sorted({net for u in netlist.units for net in (u.top, u.bottom)}
                  | {net for _, a, b, _ in netlist.capacitors for net in (a, b)})
    index = {net: n for n, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))

    def add(a, b, farad):
        if a != b:
            matrix[index[a], index[b]] -= farad
            matrix[index[b], index[a]] -= farad
            matrix[index[a], index[a]] += farad
            matrix[index[b], index[b]] += farad

    for u in netlist.units:
        add(u.top, u.bottom, unit.capacitance(u.w, u.l))
    for _, a, b, farad in netlist.capacitors:
        add(a, b, farad)
    return nets, index, matrix


def network_energy(path, cell, bits, codes, vref, corner="cap_typ", sampled=True):
    """Energy in J that each conversion draws from VREFP, from every capacitance of the netlist.

    The bottom plates sample their side's input with the top plates at VCM; then the top
    plates float and every plate takes the SAR's trial states. Without sampled each conversion
    starts where the last one left its plates, as if the sampling phase were missing. The gates
    and the other ports sit at their conversion levels, and the switches' own capacitances are
    not counted.
    """
    netlist = extracted.read_netlist(path, cell)
    nets, index, matrix = network(netlist, extracted.unit_model(corner=corner))
    present = set(nets)
    tops = [extracted.named(netlist, present, f"TOP{letter}") for letter in "PN"]
    floating = [index[top] for top in tops]
    plates = {}
    for letter in "pn":
        bottoms, termination = extracted.bit_nets(letter.upper(), bits)
        plates[letter] = [extracted.named(netlist, present, net) for net in bottoms + [termination]]
    levels = {"VREFP": vref, "VDD": vref, "SAMPLE_B": vref, "VCM": vref / 2}
    for letter in "PN":
        levels.update({f"UP{letter}<{bit}>": vref for bit in range(bits)})
        levels[f"UP{letter}T"] = vref
    fixed = np.array([levels.get(net, 0.0) for net in nets])

    energies = []
    left = {letter: [0.0] * (bits + 1) for letter in "pn"}
    for code in codes:
        fraction = (code + 0.5) / 2 ** bits
        inputs = {"p": vref / 2 + vref * (fraction - 0.5), "n": vref / 2 - vref * (fraction - 0.5)}

        # sampled: bottom plates at the inputs, top plates at VCM
        voltages = fixed.copy()
        for letter, names in plates.items():
            for number, name in enumerate(names):
                voltages[index[name]] = inputs[letter] if sampled else left[letter][number]
        for top in floating:
            voltages[top] = vref / 2
        held = matrix[floating] @ voltages

        drawn = 0.0
        steps = {letter: plate_states(bits, code, letter) for letter in "pn"}
        for step in range(bits):
            before = voltages.copy()
            raised = [index["VREFP"]] if "VREFP" in index else []
            for letter, names in plates.items():
                for name, up in zip(names, steps[letter][step]):
                    voltages[index[name]] = vref if up else 0.0
                    if up:
                        raised.append(index[name])
            voltages[floating] = solve(matrix, floating, voltages, held)
            charge = matrix[raised] @ voltages - matrix[raised] @ before
            drawn += vref * float(charge.sum())
        energies.append(drawn)
        left = {letter: [vref if up else 0.0 for up in steps[letter][-1]] for letter in "pn"}
    return np.array(energies)


def solve(matrix, floating, voltages, held):
    """Voltages of the floating nets that keep their charge, the others fixed."""
    others = [n for n in range(len(voltages)) if n not in floating]
    block = matrix[np.ix_(floating, floating)]
    rest = matrix[np.ix_(floating, others)] @ voltages[others]
    return np.linalg.solve(block, held - rest)

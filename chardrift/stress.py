"""Stress duty of each PMOS from its own gate node.

A mission phase's duty d is the share of each period that every primary input is low; inputs are
taken as independent, each low with probability d. From a ngspice `.op` per input vector, a PMOS
gate below VDD/2 counts as low (stressed). Its stress duty is the probability of the vectors in
which its gate is low. Source and body levels are not considered (a conservative simplification);
NMOS devices get no shift (no PBTI model).
"""


def vector_weight(vector, d):
    """Probability of one input vector when each input is low with probability d."""
    w = 1.0
    for bit in vector.values():
        w *= d if bit == 0 else (1.0 - d)
    return w


def gate_low(op_vectors, device, vdd):
    """For each vector (dict of input bits, dict of gate voltages), whether the device's gate is low."""
    out = []
    for vec, gates in op_vectors:
        if device not in gates:
            raise KeyError(f"no gate voltage for {device}")
        out.append((vec, gates[device] < vdd / 2.0))
    return out


def duty(low_flags, d):
    """Stress duty of one PMOS at mission duty d from its per-vector gate-low flags."""
    if not 0.0 <= d <= 1.0:
        raise ValueError(f"duty {d} outside [0, 1]")
    return sum(vector_weight(vec, d) for vec, low in low_flags if low)

import math
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np
import sympy

from havic.errors import HavicError


# Nodes of the core's small-signal network. INP, the bias and VBC sit at AC
# ground, and INN is the driven input with the loop broken there.
NODES = ("tail", "mirror", "x", "rc", "out", "oc")
TAIL, MIRROR, X, RC, OUT, OC = range(len(NODES))

# Drain, gate and source of each device. The bulk is always at AC ground.
TOPOLOGY = {
    "M1": ("mirror", "inn", "tail"),
    "M2": ("x", "ground", "tail"),
    "M3": ("mirror", "mirror", "ground"),
    "M4": ("x", "mirror", "ground"),
    "M5": ("tail", "ground", "ground"),
    "M6": ("out", "x", "ground"),
    "M7": ("oc", "ground", "ground"),
    "M7C": ("out", "ground", "oc"),
}
TERMINALS = ("d", "g", "s")


@dataclass
class Device:
    """One device's small-signal values at its operating point, SI units.

    The capacitances are the kit model's charge derivatives between drain,
    gate and source, overlap and junction parts included, with the usual
    signs: c_ii = dQi/dVi and c_ij = -dQi/dVj. They are not reciprocal
    (cdg is not cgd), and the difference matters here: M6's cdg puts a
    feed-forward path from X to OUT of the size of a tenth of Cc.
    """
    gm: float
    gmb: float
    gds: float
    cdd: float
    cdg: float
    cds: float
    cgd: float
    cgg: float
    cgs: float
    csd: float
    csg: float
    css: float

    def charge(self):
        """dQ/dV over drain, gate and source."""
        return [[self.cdd, -self.cdg, -self.cds],
                [-self.cgd, self.cgg, -self.cgs],
                [-self.csd, -self.csg, self.css]]

    def conductance(self):
        """dI/dV over drain, gate and source, for currents into the device."""
        drain = [self.gds, self.gm, -(self.gm + self.gmb + self.gds)]
        return [drain, [0.0, 0.0, 0.0], [-value for value in drain]]


@dataclass
class Network:
    """The core's small-signal network: its devices, Rz, Cc and the load on OUT.

    `load` is the capacitance on OUT besides the drains, that is CL and the
    gate capacitance of INN, which OUT drives in the follower.
    """
    devices: dict
    rz: float
    cc: float
    load: float
    # Added capacitance to ground by node, for the sensitivity tags
    added: dict = field(default_factory=dict)

    def replaced(self, **changes):
        values = {"devices": self.devices, "rz": self.rz, "cc": self.cc, "load": self.load,
                  "added": self.added}
        values.update(changes)
        return Network(**values)

    def matrices(self):
        """G and C of the nodal equations (G + sC) v = b0 + s b1 for v(INN) = 1."""
        size = len(NODES)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        b0 = np.zeros(size)
        b1 = np.zeros(size)
        for name, nets in TOPOLOGY.items():
            device = self.devices[name]
            conductance, charge = device.conductance(), device.charge()
            for row, net in enumerate(nets):
                if net in ("inn", "ground"):
                    continue
                a = NODES.index(net)
                for column, other in enumerate(nets):
                    if other == "ground":
                        continue
                    if other == "inn":
                        b0[a] -= conductance[row][column]
                        b1[a] -= charge[row][column]
                    else:
                        b = NODES.index(other)
                        g[a, b] += conductance[row][column]
                        c[a, b] += charge[row][column]
        for matrix, (a, b), value in ((g, (X, RC), 1 / self.rz), (c, (RC, OUT), self.cc)):
            matrix[a, a] += value
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value
        c[OUT, OUT] += self.load
        for node, value in self.added.items():
            c[NODES.index(node), NODES.index(node)] += value
        return g, c, b0, b1

    def lumped(self):
        """The values the textbook's two-stage model names."""
        g, c, _, _ = self.matrices()
        m2, m4, m6, m7, m7c = (self.devices[name] for name in ("M2", "M4", "M6", "M7", "M7C"))
        # The cascoded sink's output conductance
        sink = m7.gds * m7c.gds / (m7.gds + m7c.gds + m7c.gm + m7c.gmb)
        return {
            "gm1": self.devices["M1"].gm,
            "gm3": self.devices["M3"].gm,
            "gm6": m6.gm,
            "r1": 1 / (m2.gds + m4.gds),
            "r2": 1 / (m6.gds + sink),
            # A row sum is the node's capacitance to ground, the couplings cancel
            "c1": c[X].sum(),
            "cm": c[MIRROR, MIRROR],
            "c2": c[OUT].sum(),
            "cf": -c[X, OUT],
            "coc": c[OC].sum(),
            "cc": self.cc,
            "rz": self.rz,
        }


# Entries of G and C that the topology can fill
def structure():
    g = set()
    c = set()
    for nets in TOPOLOGY.values():
        inside = [NODES.index(net) for net in nets if net not in ("inn", "ground")]
        for a in inside:
            for b in inside:
                c.add((a, b))
        d, gate, source = nets
        rows = [NODES.index(n) for n in (d, source) if n not in ("inn", "ground")]
        columns = [NODES.index(n) for n in nets if n not in ("inn", "ground")]
        g.update((a, b) for a in rows for b in columns)
    for a, b in ((X, RC), (RC, OUT)):
        for pair in ((a, a), (b, b), (a, b), (b, a)):
            (g if (a, b) == (X, RC) else c).add(pair)
    c.add((OUT, OUT))
    return sorted(g), sorted(c)


# SYMBOLIC MODEL

@lru_cache(maxsize=1)
def transfer():
    """v(OUT)/v(INN) = N(s)/D(s) by Cramer's rule on the nodal equations.

    sympy expands both determinants once over symbols for every entry the
    topology can fill. Returns the symbols in argument order and the
    numerator and denominator coefficients compiled for plain floats,
    highest power first.
    """
    s = sympy.Symbol("s")
    g_entries, c_entries = structure()
    symbols = {}
    matrix = sympy.zeros(len(NODES), len(NODES))
    for kind, entries in (("g", g_entries), ("c", c_entries)):
        for a, b in entries:
            symbol = sympy.Symbol(f"{kind}_{a}_{b}")
            symbols[(kind, a, b)] = symbol
            matrix[a, b] += symbol if kind == "g" else s * symbol
    drive = sympy.zeros(len(NODES), 1)
    for a in (TAIL, MIRROR):
        for kind in ("b0", "b1"):
            symbol = sympy.Symbol(f"{kind}_{a}")
            symbols[(kind, a)] = symbol
            drive[a] += symbol if kind == "b0" else s * symbol
    replaced = matrix.copy()
    replaced[:, OUT] = drive
    denominator = sympy.Poly(sympy.expand(matrix.det(method="berkowitz")), s)
    numerator = sympy.Poly(sympy.expand(replaced.det(method="berkowitz")), s)
    order = list(symbols)
    arguments = [symbols[key] for key in order]
    compiled = [[sympy.lambdify(arguments, term, "math") for term in poly.all_coeffs()]
                for poly in (numerator, denominator)]
    return order, compiled[0], compiled[1]


def coefficients(network):
    """Numerator and denominator coefficients of v(OUT)/v(INN), highest power first.

    They are kept on the network, which the crossover, the roots and the step
    all ask for. A network is not changed once built; `replaced` makes a new one.
    """
    kept = vars(network).get("_coefficients")
    if kept is None:
        kept = network._coefficients = evaluate(network)
    return kept


def evaluate(network):
    order, numerator, denominator = transfer()
    g, c, b0, b1 = network.matrices()
    values = {"g": g, "c": c}
    arguments = []
    for key in order:
        if key[0] in values:
            arguments.append(values[key[0]][key[1], key[2]])
        else:
            arguments.append((b0 if key[0] == "b0" else b1)[key[1]])
    return (np.array([term(*arguments) for term in numerator], dtype=float),
            np.array([term(*arguments) for term in denominator], dtype=float))


# ROOTS

def roots(network):
    """Exact poles and zeros of v(OUT)/v(INN) in rad/s, each sorted by magnitude.

    A complex pair appears once, by its root in the upper half plane.
    """
    numerator, denominator = coefficients(network)
    zeros = np.roots(np.trim_zeros(numerator, "f"))
    poles = np.roots(np.trim_zeros(denominator, "f"))
    upper = lambda found: sorted((complex(r) for r in found if r.imag >= 0), key=abs)
    return upper(poles), upper(zeros)


def followable(before, after, what):
    """Refuse root sets whose roots cannot be followed one by one."""
    if not before or len(before) != len(after):
        raise HavicError(f"the {what} has {len(before)} roots before the change and "
                         f"{len(after)} after, so no root can be followed")


def most_moved(before, after, what):
    """Index of the root that moves most, by log magnitude, between two root sets."""
    followable(before, after, what)
    moves = [abs(math.log(abs(b) / abs(a))) for a, b in zip(before, after)]
    order = sorted(range(len(moves)), key=lambda n: moves[n], reverse=True)
    if moves[order[0]] == 0:
        raise HavicError(f"the {what} finds no root that moves")
    if len(order) > 1 and moves[order[0]] < AMBIGUITY * moves[order[1]]:
        raise HavicError(f"the {what} is ambiguous: two roots move by "
                         f"{moves[order[0]]:.3g} and {moves[order[1]]:.3g} in log magnitude")
    return order[0]


# The tagged root must move at least this many times more than the next
AMBIGUITY = 2


def paired(before, after, what="tag"):
    """Reorder `after` so that each root follows its nearest one in `before`."""
    followable(before, after, what)
    left = list(after)
    result = []
    for root in before:
        nearest = min(left, key=lambda r: abs(r - root))
        left.remove(nearest)
        result.append(nearest)
    return result


def tagged(network):
    """p2, the mirror pole and the nulling zero, each found by its sensitivity.

    p2 is the pole that moves most when the load on OUT grows by 10 %, the
    mirror pole the one that moves most when the mirror node's capacitance
    grows by 10 %, and the nulling zero the zero that moves most when Rz
    grows by 10 %. The simulated reference tags its roots the same way.
    Roots are in rad/s with their sign. A tag that is ambiguous is None,
    with its reason under "ambiguous".
    """
    poles, zeros = roots(network)
    mirror = network.matrices()[1][MIRROR, MIRROR]
    load_poles, _ = roots(network.replaced(load=1.1 * network.load))
    mirror_poles, _ = roots(network.replaced(added={"mirror": 0.1 * mirror}))
    _, nulled_zeros = roots(network.replaced(rz=1.1 * network.rz))
    found = {"poles": poles, "zeros": zeros, "ambiguous": {}}
    for key, before, after, what in (("p2", poles, load_poles, "p2 tag"),
                                     ("mirror_pole", poles, mirror_poles, "mirror pole tag"),
                                     ("zero", zeros, nulled_zeros, "nulling zero tag")):
        try:
            if key == "mirror_pole" and not mirror > 0:
                raise HavicError(f"the {what} has no mirror node capacitance to move, "
                                 f"{mirror:.3g} F")
            found[key] = before[most_moved(before, paired(before, after, what), what)]
        except HavicError as error:
            found[key] = None
            found["ambiguous"][key] = str(error)
    return found


def nulling_zero(network):
    """The exact zero nearest the closed form 1 / (Cc (1/gm6 - Rz)), in log magnitude.

    The sizing loop uses this in place of the sensitivity tag, which can be
    ambiguous at sizes the search passes through.
    """
    _, zeros = roots(network)
    estimate = estimates(network)["zero"]
    return min(zeros, key=lambda z: abs(math.log(abs(z) / abs(estimate))))


# TIME-CONSTANT ESTIMATES

def estimates(network):
    """The closed forms of the method of time constants, in rad/s with their sign.

    The X to OUT coupling of M6 counts as part of Cc here, as in the course
    notes (Miller Compensation).
    """
    v = network.lumped()
    r1, r2, c1, c2, rz, gm6 = v["r1"], v["r2"], v["c1"], v["c2"], v["rz"], v["gm6"]
    cc = v["cc"] + v["cf"]
    a1 = r1 * (c1 + cc) + r2 * (c2 + cc) + gm6 * r1 * r2 * cc + rz * cc
    a2 = r1 * r2 * (c1 * c2 + c1 * cc + c2 * cc) + rz * cc * (r1 * c1 + r2 * c2)
    a3 = r1 * c1 * r2 * c2 * rz * cc
    return {
        "p1": -1 / a1,
        "p2": -a1 / a2,
        "p3": -a2 / a3,
        "zero": 1 / (cc * (1 / gm6 - rz)) if rz * gm6 != 1 else math.inf,
        "mirror_pole": -v["gm3"] / v["cm"],
        "mirror_zero": -2 * v["gm3"] / v["cm"],
    }


# LOOP GAIN

def loop_gain(network, omega, transfer_coefficients=None):
    """Loop gain of the unity follower at angular frequencies omega.

    v(OUT)/v(INN) is inverting, so the loop gain is its negative.
    """
    numerator, denominator = transfer_coefficients or coefficients(network)
    s = 1j * np.asarray(omega, dtype=float)
    return -np.polyval(numerator, s) / np.polyval(denominator, s)


def crossover(network):
    """Unity-gain angular frequency and phase margin in degrees.

    With several 0 dB crossings the last one counts, as in the loop bench.
    """
    found = coefficients(network)
    omega = np.logspace(0, 12, 2401) * 2 * math.pi
    gain = loop_gain(network, omega, found)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or gain[0].real <= 0:
        raise HavicError("the loop gain at 1 Hz is not a negative feedback gain above 1")
    last = np.nonzero(magnitude >= 1)[0][-1]
    if last + 1 >= len(omega):
        raise HavicError("the loop gain does not fall below 1 by 1 THz")
    # Refine between the two grid points by bisection in log frequency
    low, high = math.log(omega[last]), math.log(omega[last + 1])
    for _ in range(50):
        middle = (low + high) / 2
        if abs(loop_gain(network, [math.exp(middle)], found)[0]) >= 1:
            low = middle
        else:
            high = middle
    unity = math.exp((low + high) / 2)
    phase = np.unwrap(np.angle(loop_gain(network, np.append(omega[:last + 1], unity), found)))
    return unity, 180 + math.degrees(phase[-1])


def dc_gain_db(network):
    numerator, denominator = coefficients(network)
    return 20 * math.log10(abs(numerator[-1] / denominator[-1]))


def closed_loop_poles(network):
    """Poles of the follower, the roots of D(s) - N(s) for v(OUT)/v(INN) = N/D."""
    numerator, denominator = coefficients(network)
    padded = np.concatenate([np.zeros(len(denominator) - len(numerator)), numerator])
    return sorted(np.roots(denominator - padded), key=abs)


def step(network, points=20001):
    """Overshoot as a fraction and 1 % settling time of the follower's small step.

    The closed loop -N / (D - N) is summed from its residues, which holds
    for simple poles. The second-order formulas below miss a closed-loop
    pole that sits beside the nulling zero, and this sum keeps it.
    """
    numerator, denominator = coefficients(network)
    padded = np.concatenate([np.zeros(len(denominator) - len(numerator)), numerator])
    closed = np.trim_zeros(denominator - padded, "f")
    poles = np.roots(closed)
    if np.any(poles.real >= 0):
        raise HavicError("the follower has a closed-loop pole in the right half plane")
    final = -np.polyval(padded, 0) / np.polyval(closed, 0)
    slope = np.polyder(closed)
    residues = [-np.polyval(padded, p) / (np.polyval(slope, p) * p) for p in poles]
    slowest = min(abs(p.real) for p in poles)
    time = np.linspace(0, 12 / slowest, points)
    response = final + sum(r * np.exp(p * time) for r, p in zip(residues, poles)).real
    overshoot = max(0.0, (response.max() - final) / final)
    outside = np.nonzero(np.abs(response - final) > 0.01 * abs(final))[0]
    return overshoot, time[outside[-1] + 1] if len(outside) else 0.0


# SECOND-ORDER FORMULAS

def damping(margin_degrees):
    """Damping ratio of a two-pole loop with this phase margin.

    A loop gain wn^2 / (s (s + 2 zeta wn)) crosses unity at
    wc = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), where its phase margin is
    atan(2 zeta wn / wc). The margin rises with zeta, so bisect.
    """
    if not 0 < margin_degrees < 90:
        raise HavicError(f"phase margin {margin_degrees:.3g} deg is outside 0 to 90 deg, "
                         "where the two-pole formulas hold")
    low, high = 1e-6, 10.0
    for _ in range(100):
        zeta = (low + high) / 2
        if math.degrees(math.atan(2 * zeta / crossover_ratio(zeta))) < margin_degrees:
            low = zeta
        else:
            high = zeta
    return (low + high) / 2


def crossover_ratio(zeta):
    """wc / wn of the two-pole loop."""
    return math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)


def overshoot(zeta):
    """Step overshoot of the second-order closed loop, as a fraction."""
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def settling(zeta, natural):
    """1 % settling time, 4.6 / (zeta wn)."""
    return 4.6 / (zeta * natural)

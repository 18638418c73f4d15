"""Hand equations of the CFIA."""

import cmath
import math
from dataclasses import dataclass, field, replace

import numpy as np

from .design import DesignError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Nodes of the half circuit, in matrix order
NODES = ("fold_p", "fold_n", "gate_p", "gate_n", "out", "fb")


class EquationError(DesignError):
    """A hand equation asked to work outside its own range."""


# Closed-loop gain

def dda_gain(r1, r2, gm_a=1.0, gm_b=1.0, loop_gain=math.inf):
    """The general DDA gain (Gm_A/Gm_B)(1 + R2/R1), less the finite-loop-gain error.

    R1 and R2 are the per-side legs, R1 from a feedback node to the
    floating midpoint FBM and R2 from an output to its feedback node.
    """
    if not (r1 > 0 and r2 > 0 and gm_a > 0 and gm_b > 0):
        raise EquationError(f"gain needs positive R1, R2, Gm_A and Gm_B, not {r1}, {r2}, {gm_a}, {gm_b}")
    ideal = (gm_a / gm_b) * (1 + r2 / r1)
    if loop_gain == math.inf:
        return ideal
    return ideal * loop_gain / (1 + loop_gain)


def balanced_gain(r1, r2, loop_gain):
    """The gain of the balanced core, where both loops null both ports and Gm_A/Gm_B drops out."""
    return dda_gain(r1, r2, loop_gain=loop_gain)


def gain_error_pct(gain, target=2.0):
    return 100 * abs(abs(gain) / target - 1)


# Feedback network

def parallel_rc(resistance, capacitance, frequency):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def feedback_impedance(r1, c1, r2, c2, cp, frequency):
    """Impedance at a feedback node with the output and FBM at AC ground, port gates included."""
    admittance = (1 / parallel_rc(r1, c1, frequency) + 1 / parallel_rc(r2, c2, frequency)
                  + 2j * math.pi * frequency * cp)
    return 1 / admittance


def network_noise(r1, c1, r2, c2, cp, frequency, temperature):
    """Input-referred noise of the feedback network in V/rtHz, both feedback nodes.

    Each node carries 4kT Re(Z) of its own side. The differential impedance
    between FBP and FBN is twice one side's, whether or not FBM floats.
    """
    impedance = feedback_impedance(r1, c1, r2, c2, cp, frequency)
    return math.sqrt(2 * 4 * BOLTZMANN * (temperature + KELVIN) * impedance.real)


def flat_divider_c1(r1, r2, c2, cp):
    """C1 that keeps the divider ratio flat (R1 C1 = R2 C2), less the port gate capacitance."""
    c1 = c2 * r2 / r1 - cp
    if not c1 > 0:
        raise EquationError(f"the port gates' {cp * 1e12:.3g} pF on a feedback node exceed "
                            f"C2 R2/R1 = {c2 * r2 / r1 * 1e12:.3g} pF")
    return c1


# Half circuit of the differential and common-mode loops

@dataclass(frozen=True)
class Mos:
    """Small-signal values of one device, or of several in parallel, in S and F."""

    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cdd: float
    cgg: float
    cdg: float = 0.0

    @classmethod
    def of(cls, values, count=1):
        return cls(*(count * values[name] for name in ("gm", "gds", "gmb", "cgs", "cgd", "cdd", "cgg", "cdg")))

    @property
    def junction(self):
        """Source junction capacitance, taken equal to the drain's, since the tables hold no source charge."""
        return max(self.cdd - self.cgd, 0.0)


@dataclass(frozen=True)
class HalfCircuit:
    """One half of the core: port devices, folded cascode, class-AB output and feedback network.

    The top cascode drives the output PMOS gate GP and the bottom cascode
    the output NMOS gate GN. The class-AB control joins them through the
    floating PMOS AP, source on GP and drain on GN, and the floating NMOS
    AN, drain on GP and source on GN, whose gates and bodies sit at AC
    ground. The cascode-Miller capacitors run from the output to both
    folding nodes.
    """

    port: Mos           # the two conducting port devices on the PMOS-side folding node
    port_off: Mos       # the two idle port devices on the NMOS-side folding node
    fold_p: Mos
    fold_n: Mos
    cascode_p: Mos
    cascode_n: Mos
    output_n: Mos
    output_p: Mos
    class_ab_p: Mos     # floating PMOS AP from GP to GN
    class_ab_n: Mos     # floating NMOS AN from GP to GN
    mirror: Mos         # common-mode loop's mirror output into the folding node
    miller: float       # each cascode-Miller capacitor
    load_r: float
    load_c: float
    r1: float
    c1: float
    r2: float
    c2: float
    cp: float           # port gates on a feedback node
    gm_drive: float     # gm of one port device
    wiring: float = 0.0  # allowance on each internal node
    drive_cdg: float = 0.0  # drain-gate transcapacitance of the driven port device
    idle_cdg: float = 0.0   # the same of the idle PMOS port device on its gate

    def matrices(self, common_mode=False):
        """Conductance and capacitance matrices of the five nodes.

        For a common-mode signal FBM carries no current, so R1 and C1 drop out.
        """
        cache = self.__dict__.setdefault("_matrices", {})
        if common_mode not in cache:
            cache[common_mode] = self._build(common_mode)
        return cache[common_mode]

    def _build(self, common_mode):
        size = len(NODES)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        index = {name: k for k, name in enumerate(NODES)}

        def branch(matrix, a, b, value):
            for node, sign in ((a, 1), (b, -1)):
                if node is None:
                    continue
                i = index[node]
                matrix[i, i] += value
                other = b if sign == 1 else a
                if other is not None:
                    matrix[i, index[other]] -= value

        def transconductance(drain, source, control, value):
            """Current value * v(control) from drain to source."""
            for node, sign in ((drain, 1), (source, -1)):
                if node is not None and control is not None:
                    g[index[node], index[control]] += sign * value

        def mos(device, drain, gate, source):
            transconductance(drain, source, gate, device.gm)
            transconductance(drain, source, source, -device.gm - device.gmb)
            branch(g, drain, source, device.gds)
            branch(c, gate, source, device.cgs)
            branch(c, gate, drain, device.cgd)

        # Add the wiring allowance and the folding nodes
        for node in ("fold_p", "fold_n", "gate_p", "gate_n"):
            branch(c, node, None, self.wiring)
        branch(g, "fold_p", None, self.port.gds + self.fold_p.gds + self.mirror.gds)
        branch(c, "fold_p", None, self.port.cdd + self.fold_p.cdd + self.mirror.cdd + self.cascode_p.junction)
        branch(g, "fold_n", None, self.port_off.gds + self.fold_n.gds)
        branch(c, "fold_n", None, self.port_off.cdd + self.fold_n.cdd + self.cascode_n.junction)

        # Add the cascodes, gates and bodies at AC ground
        mos(self.cascode_p, "gate_p", None, "fold_p")
        mos(self.cascode_n, "gate_n", None, "fold_n")
        branch(c, "gate_p", None, self.cascode_p.cdd - self.cascode_p.cgd)
        branch(c, "gate_n", None, self.cascode_n.cdd - self.cascode_n.cgd)

        # Add the floating devices, gates and bodies at AC ground
        mos(self.class_ab_p, "gate_n", None, "gate_p")
        mos(self.class_ab_n, "gate_p", None, "gate_n")
        for device, drain, source in ((self.class_ab_p, "gate_n", "gate_p"), (self.class_ab_n, "gate_p", "gate_n")):
            branch(c, drain, None, device.cdd - device.cgd)
            branch(c, source, None, device.junction)

        # Add the class-AB output devices, sources at the rails
        for device, gate in ((self.output_n, "gate_n"), (self.output_p, "gate_p")):
            mos(device, "out", gate, None)
            branch(c, "out", None, device.cdd - device.cgd)

        # Add the Miller capacitors, the load and the network
        branch(c, "out", "fold_p", self.miller)
        branch(c, "out", "fold_n", self.miller)
        branch(g, "out", None, 1 / self.load_r)
        branch(c, "out", None, self.load_c)
        branch(g, "out", "fb", 1 / self.r2)
        branch(c, "out", "fb", self.c2)
        branch(c, "fb", None, self.cp)
        if not common_mode:
            branch(g, "fb", None, 1 / self.r1)
            branch(c, "fb", None, self.c1)
        return g, c

    def transfer(self, frequencies, node, target="fb", common_mode=False):
        """Voltage at target per unit current drawn out of node, at each frequency."""
        g, c = self.matrices(common_mode)
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        system = g[None, :, :] + 2j * np.pi * frequencies[:, None, None] * c[None, :, :]
        source = np.zeros((frequencies.size, len(NODES), 1), dtype=complex)
        source[:, NODES.index(node), 0] = -1.0
        return np.linalg.solve(system, source)[:, NODES.index(target), 0]

    def current_transfer(self, frequencies, start, end, target="out", common_mode=False):
        """Voltage at target per unit current from node start to node end (end None is ground)."""
        result = self.transfer(frequencies, start, target, common_mode)
        if end is not None:
            result = result - self.transfer(frequencies, end, target, common_mode)
        return result

    def loop_gain(self, frequencies):
        """Differential loop gain: the port device drives the folding nodes, the feedback node returns.

        The driven gate also reaches both folding nodes through the drain-gate
        transcapacitances of its NMOS device and of the idle PMOS device on
        the same gate. That feedforward is a right-half-plane zero near the
        port's transit frequency, so it costs phase margin when the port is slow.
        """
        return self.driven(frequencies, "fb")

    def open_loop(self, frequencies):
        """Open-loop gain from the driven port gate to the output, with the network loading it."""
        return self.driven(frequencies, "out")

    def driven(self, frequencies, target):
        """Voltage at target per volt on the driven port gate."""
        g, c = self.matrices()
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2j * np.pi * frequencies
        system = g[None, :, :] + omega[:, None, None] * c[None, :, :]
        source = np.zeros((frequencies.size, len(NODES), 1), dtype=complex)
        source[:, NODES.index("fold_p"), 0] = -(self.gm_drive - omega * self.drive_cdg)
        source[:, NODES.index("fold_n"), 0] = omega * self.idle_cdg
        return np.linalg.solve(system, source)[:, NODES.index(target), 0]

    def poles(self, common_mode=False):
        """Natural frequencies in Hz of the half circuit, least first."""
        g, c = self.matrices(common_mode)
        roots = np.linalg.eigvals(np.linalg.solve(c, -g))
        return sorted((abs(root) / (2 * math.pi) for root in roots), key=float)


@dataclass(frozen=True)
class LoopFigures:
    dc_gain: float
    ugf: float
    phase_margin: float
    second_pole: float
    poles: tuple = field(default=())


SWEEP = np.logspace(0, 10, 201)

# Bisect the crossing between two sweep points to a part in 1e6
CROSSING_STEPS = 24

# Take the second pole where the open-loop phase falls through this, in degrees
SECOND_POLE_PHASE = -135.0

# Report as the second pole the least natural frequency above a tenth of the
# crossing, because the bypassed divider puts a pole and a zero near 20 kHz
# that cancel and would otherwise be named
NONDOMINANT = 10


def loop_figures(response, poles=()):
    """DC gain, unity-gain frequency and phase margin of a loop gain given as a function of frequency.

    The loop gain must be positive at DC, as the returned signal is
    subtracted. The margin is 180 degrees plus the unwrapped phase at
    the crossing.
    """
    values = response(SWEEP)
    if not np.all(np.isfinite(values)):
        raise EquationError("the loop gain is not finite")
    dc = values[0]
    if not (dc.real > 0 and abs(dc) > 1):
        raise EquationError(f"the loop gain at 1 Hz is {dc:.3g}, not above 1 and positive")
    below = np.nonzero(np.abs(values) < 1)[0]
    if below.size == 0:
        raise EquationError("the loop gain does not cross unity below 10 GHz")
    upper = int(below[0])
    low, high = SWEEP[upper - 1], SWEEP[upper]
    for _ in range(CROSSING_STEPS):
        middle = math.sqrt(low * high)
        if abs(response(middle)[0]) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    phases = np.unwrap(np.angle(np.append(values[:upper], response(crossing))))
    margin = 180 + math.degrees(phases[-1])
    higher = [pole for pole in poles if pole > crossing / NONDOMINANT]
    return LoopFigures(abs(dc), crossing, margin, higher[0] if higher else math.inf, tuple(poles))


def phase_crossing(response, degrees=SECOND_POLE_PHASE):
    """The least frequency at which the unwrapped phase of a response falls through degrees, inf if none."""
    values = response(SWEEP)
    if not np.all(np.isfinite(values)):
        raise EquationError("the response is not finite")
    phases = np.degrees(np.unwrap(np.angle(values)))
    below = np.nonzero(phases < degrees)[0]
    if below.size == 0:
        return math.inf
    upper = int(below[0])
    if upper == 0:
        raise EquationError(f"the phase starts below {degrees:g} degrees")
    low, high = SWEEP[upper - 1], SWEEP[upper]

    # Bisect on the phase measured from the last point above the crossing
    for _ in range(CROSSING_STEPS):
        middle = math.sqrt(low * high)
        phase = phases[upper - 1] + math.degrees(np.angle(response(middle)[0] / values[upper - 1]))
        if phase > degrees:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def differential_loop(half):
    """The differential loop, with its second pole where the open-loop phase falls through -135 degrees.

    The core bench takes the second pole at that phase. The least natural
    frequency above a tenth of the crossing, which the common-mode loop
    reports, lay at about twice the bench's figure on SKY130.
    """
    return replace(loop_figures(half.loop_gain, half.poles()), second_pole=phase_crossing(half.open_loop))


def common_mode_loop(half, sense_gm, mirror_gm, mirror_c):
    """The common-mode loop: sense pairs into a mirror pole, into the folding node, output CM to the feedback nodes."""
    pole = mirror_gm / (2 * math.pi * mirror_c)

    def response(frequencies):
        frequencies = np.atleast_1d(frequencies)
        return sense_gm / (1 + 1j * frequencies / pole) * half.transfer(frequencies, "fold_p", common_mode=True)

    return loop_figures(response, sorted(half.poles(common_mode=True) + [pole]))


# Noise at the input

def referred_noise(half, sources, frequency):
    """Input-referred density in V/rtHz of current sources in the half circuit, for both halves.

    Each source is (density in A^2/Hz, from node, to node). A current
    drawn out of the PMOS-side folding node is what the port's gm makes,
    so each source is referred to it through the half circuit, then to
    the input by the gm of one port device. The two halves are
    independent, which doubles the power.
    """
    reference = half.transfer(frequency, "fold_p", target="out")[0]
    power = 0.0
    for density, start, end in sources:
        if density < 0 or not math.isfinite(density):
            raise EquationError(f"a noise density of {density} A^2/Hz")
        ratio = half.current_transfer(frequency, start, end)[0] / reference
        power += density * abs(ratio) ** 2
    return math.sqrt(2 * power) / half.gm_drive


def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


# Distortion and slew

def harmonics(samples, orders):
    """Amplitudes of the given harmonics of one period of samples."""
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return [abs(spectrum[order]) for order in orders]


def output_distortion(current, amplitude, load, frequency, orders=(1, 3, 5), points=256):
    """Open-loop harmonic distortion of the output stage at one output amplitude.

    current(drive, out) gives the stage's output current for a gate drive
    and an output voltage swing, both as arrays. The gate drive is a sine
    whose amplitude gives the fundamental that the load needs, and the
    output follows the wanted sine. Each harmonic current is turned into a
    voltage by the load at its own frequency.
    """
    phase = 2 * np.pi * np.arange(points) / points
    admittance = load(frequency)
    needed = amplitude * abs(admittance)
    out = amplitude * np.sin(phase - cmath.phase(admittance))

    def fundamental(drive):
        return harmonics(current(drive * np.sin(phase), out), (1,))[0]

    low, high = 0.0, 0.05
    while fundamental(high) < needed:
        high *= 2
        if high > 5:
            raise EquationError(f"the output stage cannot deliver {needed * 1e6:.3g} uA at "
                                f"{frequency / 1e6:g} MHz")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if fundamental(middle) < needed:
            low = middle
        else:
            high = middle
    drive = 0.5 * (low + high)
    amplitudes = harmonics(current(drive * np.sin(phase), out), orders)
    first = amplitudes[0] / abs(admittance)
    return {order: amplitudes[k] / abs(load(order * frequency)) / first for k, order in enumerate(orders) if k}, drive


def closed_loop_thd(open_loop, loop_gain, frequency, gm_modulation=0.0):
    """THD in % with each open-loop harmonic divided by |1 + T| at its own frequency.

    A port gm that moves by gm_modulation (relative amplitude at twice the
    signal frequency) makes a third harmonic of gm_modulation/2 times the
    loop's own error 1/|T| at the fundamental, which adds to the output
    stage's.
    """
    total = 0.0
    for order, level in open_loop.items():
        closed = level / abs(1 + loop_gain(order * frequency))
        if order == 3:
            closed += gm_modulation / 2 / abs(loop_gain(frequency))
        total += closed ** 2
    return 100 * math.sqrt(total)


def slew_rate(slew_current, miller_total, output_current, output_c):
    """Slew rate in V/s: the lesser of the first stage into the Miller capacitors and the output into its load."""
    return min(slew_current / miller_total, output_current / output_c)


# Mismatch

def pelgrom_sigma(avt, width, length):
    """Sigma of the VT difference of a matched pair, with avt in V um and sizes in um."""
    return avt * math.sqrt(2 / (width * length))

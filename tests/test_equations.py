"""Hand equations against closed forms."""

import math
from dataclasses import replace

import numpy as np
import pytest

from sahel_gmid import equations as eq
from sahel_gmid.sizing import NOISE_FREQUENCY

BOLTZMANN = 1.380649e-23


def thermal(resistance, celsius):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)


# Closed-loop gain

def test_gain_uses_the_per_side_legs():
    print("gain: R1 and R2 of one unit each give 2, the two-unit string as R1 would give 1.5")
    assert eq.dda_gain(100e3, 100e3) == pytest.approx(2.0)
    assert eq.dda_gain(200e3, 100e3) == pytest.approx(1.5)


def test_general_gain_follows_the_port_ratio_and_the_loop_gain():
    assert eq.dda_gain(100e3, 100e3, gm_a=1.5, gm_b=1.0) == pytest.approx(3.0)
    assert eq.dda_gain(100e3, 100e3, gm_a=1.0, gm_b=1.5) == pytest.approx(4 / 3)
    assert eq.balanced_gain(100e3, 100e3, 1000.0) == pytest.approx(2 * 1000 / 1001)
    assert eq.gain_error_pct(eq.balanced_gain(100e3, 100e3, 99.0)) == pytest.approx(1.0)


@pytest.mark.parametrize("values", [(0, 1e5), (1e5, -1e5), (1e5, 1e5, 0.0, 1.0)])
def test_gain_rejects_values_that_are_not_positive(values):
    with pytest.raises(eq.EquationError):
        eq.dda_gain(*values)


# Feedback network noise

def test_bare_network_noise_is_4kt_of_half_a_leg_on_each_node():
    print("network: two 100 kOhm legs without capacitors at 85 C")
    value = eq.network_noise(100e3, 0.0, 100e3, 0.0, 0.0, 1e5, 85.0)
    assert value == pytest.approx(math.sqrt(2) * thermal(50e3, 85.0), rel=1e-9)
    assert value == pytest.approx(44.4e-9, rel=0.01)


def test_bypassed_network_noise_falls_above_its_corner():
    r, c, cp, f, t = 74e3, 75e-12, 1e-12, 1e5, 85.0
    thevenin = r / 2
    total = 2 * c + cp
    real = thevenin / (1 + (2 * math.pi * f * thevenin * total) ** 2)
    expected = math.sqrt(2) * thermal(real, t)
    print(f"network: bypassed legs at 100 kHz give {expected * 1e9:.2f} nV/rtHz")
    assert eq.network_noise(r, c, r, c, cp, f, t) == pytest.approx(expected, rel=1e-9)


def test_flat_divider_leaves_room_for_the_gates():
    assert eq.flat_divider_c1(1e5, 1e5, 75e-12, 1e-12) == pytest.approx(74e-12)
    assert eq.flat_divider_c1(1e5, 2e5, 75e-12, 0.0) == pytest.approx(150e-12)
    with pytest.raises(eq.EquationError):
        eq.flat_divider_c1(1e5, 1e5, 75e-12, 75.001e-12)


# Loop figures

def two_poles(gain, first, second):
    def response(frequencies):
        s = 1j * np.atleast_1d(frequencies)
        return gain / ((1 + s / first) * (1 + s / second))
    return response


def test_two_pole_loop_against_its_closed_form():
    gain, first, second = 1e4, 1e3, 20e6
    figures = eq.loop_figures(two_poles(gain, first, second))

    # Solve |T| = 1 for the crossing in closed form
    a = 1 / first ** 2 + 1 / second ** 2
    b = 1 / (first * second) ** 2
    x = (-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b)
    crossing = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    print(f"loop: crossing {crossing / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert figures.ugf == pytest.approx(crossing, rel=1e-5)
    assert figures.phase_margin == pytest.approx(margin, abs=1e-3)
    assert figures.dc_gain == pytest.approx(gain, rel=1e-6)


@pytest.mark.parametrize("response", [two_poles(-1e4, 1e3, 1e7), two_poles(0.5, 1e3, 1e7),
                                      lambda f: np.full(np.atleast_1d(f).shape, 1e3 + 0j)])
def test_loop_without_a_proper_crossing_fails(response):
    with pytest.raises(eq.EquationError):
        eq.loop_figures(response)


def test_phase_crossing_of_two_poles_against_its_closed_form():
    """-135 degrees where atan(f/p1) + atan(f/p2) = 135, f = (p1 + p2 + sqrt((p1 + p2)^2 + 4 p1 p2))/2."""
    first, second = 1e3, 20e6
    expected = ((first + second) + math.sqrt((first + second) ** 2 + 4 * first * second)) / 2
    found = eq.phase_crossing(two_poles(1e4, first, second))
    print(f"-135 deg at {found / 1e6:.6f} MHz against {expected / 1e6:.6f} MHz")
    assert found == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("degrees, finite", [(-89.9, True), (-90.1, False)])
def test_phase_crossing_just_inside_and_past_one_pole(degrees, finite):
    """One pole reaches any phase above -90 degrees at pole * tan(-phase), and none below."""
    pole = 1e6

    def response(frequencies):
        return 1 / (1 + 1j * np.atleast_1d(frequencies) / pole)

    found = eq.phase_crossing(response, degrees)
    print(f"{degrees} deg: {found:.6g} Hz")
    if finite:
        assert found == pytest.approx(pole * math.tan(math.radians(-degrees)), rel=1e-5)
    else:
        assert found == math.inf


@pytest.mark.parametrize("response", [lambda f: np.full(np.atleast_1d(f).shape, math.nan + 0j),
                                      lambda f: np.full(np.atleast_1d(f).shape, -1.0 - 0.5j)])
def test_phase_crossing_of_a_garbled_or_late_response_fails(response):
    with pytest.raises(eq.EquationError):
        eq.phase_crossing(response)


def test_phase_crossing_without_a_crossing_is_infinite():
    def response(frequencies):
        return 10 / (1 + 1j * np.atleast_1d(frequencies) / 1e3)

    assert eq.phase_crossing(response) == math.inf


# Half circuit

def device(gm, gds, gmb=0.0, cgs=0.0, cgd=0.0, cdd=0.0):
    return eq.Mos(gm=gm, gds=gds, gmb=gmb, cgs=cgs, cgd=cgd, cdd=cdd, cgg=cgs + cgd)


@pytest.fixture
def half():
    return eq.HalfCircuit(
        port=device(1e-3, 2e-7, cdd=1e-12), port_off=device(0.0, 1e-9, cdd=1e-12),
        fold_p=device(3e-4, 3e-6, cdd=1e-13), fold_n=device(2e-4, 2e-6, cdd=1e-13),
        cascode_p=device(2e-4, 3e-6, gmb=4e-5, cgs=5e-14), cascode_n=device(3e-4, 2e-6, gmb=5e-5, cgs=4e-14),
        output_n=device(6e-4, 1.5e-5, cgs=1e-14, cgd=3e-15), output_p=device(4e-4, 1.2e-5, cgs=2e-14, cgd=3e-15),
        class_ab_p=device(2e-4, 4e-6, gmb=3e-5, cgs=2e-14, cgd=4e-15, cdd=1e-14),
        class_ab_n=device(3e-4, 5e-6, gmb=4e-5, cgs=1e-14, cgd=3e-15, cdd=8e-15),
        mirror=device(1e-5, 1e-8), miller=1.5e-12, load_r=100e3, load_c=5e-12,
        r1=100e3, c1=86e-12, r2=100e3, c2=100e-12, cp=14e-12, gm_drive=1e-3, wiring=20e-15)


def gate_responses(half, into_up, into_down):
    """The output's response, up to one common factor, to a current drawn out of GP and out of GN at DC.

    The floating devices pass (a + g) v(GP) - (b + g) v(GN) from GP to GN,
    a and b being gm + gmb of AP and AN and g their summed gds, and each
    gate node sees the conductance looking into its cascode's drain.
    """
    a = half.class_ab_p.gm + half.class_ab_p.gmb
    b = half.class_ab_n.gm + half.class_ab_n.gmb
    g = half.class_ab_p.gds + half.class_ab_n.gds
    determinant = into_up * into_down + into_up * (b + g) + into_down * (a + g)
    from_p = (half.output_p.gm * (into_down + b + g) + half.output_n.gm * (a + g)) / determinant
    from_n = (half.output_p.gm * (b + g) + half.output_n.gm * (into_up + a + g)) / determinant
    return from_p, from_n


def cascode_drains(half, node_p, node_n):
    """The conductance looking into each cascode's drain, from its folding node's admittance."""
    through_p = half.cascode_p.gm + half.cascode_p.gmb + half.cascode_p.gds
    through_n = half.cascode_n.gm + half.cascode_n.gmb + half.cascode_n.gds
    return half.cascode_p.gds * node_p / (node_p + through_p), half.cascode_n.gds * node_n / (node_n + through_n)


def test_half_circuit_dc_gain_against_its_hand_formula(half):
    print("half circuit: DC loop gain from the cascoded output resistance, the class-AB control and the output")
    node_p = half.port.gds + half.fold_p.gds + half.mirror.gds
    up = node_p + half.cascode_p.gm + half.cascode_p.gmb + half.cascode_p.gds

    # Take the share of the folding-node current that the top cascode passes to GP
    share = (half.cascode_p.gm + half.cascode_p.gmb + half.cascode_p.gds) / up
    into_up, into_down = cascode_drains(half, node_p, half.port_off.gds + half.fold_n.gds)
    from_p, _ = gate_responses(half, into_up, into_down)
    load = half.output_n.gds + half.output_p.gds + 1 / half.load_r + 1 / (half.r1 + half.r2)
    expected = half.gm_drive * share * from_p / load * half.r1 / (half.r1 + half.r2)
    assert abs(half.loop_gain(1e-3)[0]) == pytest.approx(expected, rel=1e-6)
    assert half.loop_gain(1e-3)[0].real > 0


def test_half_circuit_miller_capacitor_sets_the_crossing(half):
    small = eq.differential_loop(half)
    large = eq.differential_loop(replace(half, miller=3e-12))
    print(f"half circuit: {small.ugf / 1e6:.2f} MHz at 1.5 pF, {large.ugf / 1e6:.2f} MHz at 3 pF")
    beta = 0.5
    assert small.ugf == pytest.approx(beta * half.gm_drive / (2 * math.pi * 2 * half.miller), rel=0.2)
    assert large.ugf < small.ugf
    assert large.phase_margin > small.phase_margin


# Noise referral

DENSITY = 1e-24
LOW = 1e-3

# Loadings of the folding nodes: as built, then a heavy NMOS-side node and a heavy PMOS-side node
LOADINGS = {
    "as built": {},
    "heavy fold_n": {"fold_n": device(2e-4, 6e-5, cdd=1e-13)},
    "heavy fold_p": {"fold_p": device(3e-4, 6e-5, cdd=1e-13)},
}


def referral(half, start, end, frequency):
    """Ratio of a source's input-referred density to that of the same current drawn out of fold_p."""
    return eq.referred_noise(half, [(DENSITY, start, end)], frequency) * half.gm_drive / math.sqrt(2 * DENSITY)


def folding_nodes(half, frequency):
    """Admittance of each folding node to ground, and the gm + gmb + gds of its cascode.

    The Miller capacitor counts as grounded, since the output barely moves
    for a current that the cascode passes on, and so does the cascode's
    gate-source capacitance, its gate being at AC ground.
    """
    omega = 2j * math.pi * frequency
    node_p = (half.port.gds + half.fold_p.gds + half.mirror.gds
              + omega * (half.port.cdd + half.fold_p.cdd + half.mirror.cdd + half.cascode_p.junction
                         + half.wiring + half.miller + half.cascode_p.cgs))
    node_n = (half.port_off.gds + half.fold_n.gds
              + omega * (half.port_off.cdd + half.fold_n.cdd + half.cascode_n.junction
                         + half.wiring + half.miller + half.cascode_n.cgs))
    through_p = half.cascode_p.gm + half.cascode_p.gmb + half.cascode_p.gds
    through_n = half.cascode_n.gm + half.cascode_n.gmb + half.cascode_n.gds
    return node_p, node_n, through_p, through_n


# Hold each hand figure exactly at low frequency and within 2 % at the sizing frequency
TOLERANCES = ((LOW, 1e-6), (NOISE_FREQUENCY, 0.02))


def check_fold_p_referral(half):
    """The earlier check: fold_p refers one to one, the output far less, and a NaN density fails."""
    referred = eq.referred_noise(half, [(DENSITY, "fold_p", None)], NOISE_FREQUENCY)
    assert referred == pytest.approx(math.sqrt(2 * DENSITY) / half.gm_drive, rel=1e-9)
    output = eq.referred_noise(half, [(DENSITY, "out", None)], NOISE_FREQUENCY)
    assert output < referred / 100
    for density in (float("nan"), -DENSITY):
        with pytest.raises(eq.EquationError):
            eq.referred_noise(half, [(density, "fold_p", None)], NOISE_FREQUENCY)


def gate_ratio(half, node_p, node_n):
    """The output's response to a current out of GN over that out of GP, the gate capacitances left out."""
    from_p, from_n = gate_responses(half, *cascode_drains(half, node_p, node_n))
    return from_n / from_p


def check_fold_n_referral(half):
    """fold_n refers by share_n/share_p, each share being through/(through + node) of its cascode.

    The floating devices pass a current out of GN on to GP, nearly all of it.
    """
    for frequency, tolerance in TOLERANCES:
        node_p, node_n, through_p, through_n = folding_nodes(half, frequency)
        share_p = through_p / (through_p + node_p)
        share_n = through_n / (through_n + node_n)
        hand = abs(share_n / share_p * gate_ratio(half, node_p, node_n))
        code = referral(half, "fold_n", None, frequency)
        print(f"fold_n at {frequency:g} Hz: share_n {abs(share_n):.6f}, share_p {abs(share_p):.6f}, "
              f"hand {hand:.6f}, code {code:.6f}")
        assert code == pytest.approx(hand, rel=tolerance)


def check_cascode_referral(half):
    """A cascode's drain noise refers by its node's admittance over through, the PMOS side's share aside."""
    for frequency, tolerance in TOLERANCES:
        node_p, node_n, through_p, through_n = folding_nodes(half, frequency)
        share_p = through_p / (through_p + node_p)
        hands = {"cascode_p": abs(node_p / through_p),
                 "cascode_n": abs(node_n / (through_n + node_n) / share_p * gate_ratio(half, node_p, node_n))}
        codes = {"cascode_p": referral(half, "fold_p", "gate_p", frequency),
                 "cascode_n": referral(half, "fold_n", "gate_n", frequency)}
        for name, hand in hands.items():
            print(f"{name} at {frequency:g} Hz: hand {hand:.6f}, code {codes[name]:.6f}")
            assert codes[name] == pytest.approx(hand, rel=tolerance)
    return codes


@pytest.mark.parametrize("loading", LOADINGS)
def test_folding_node_noise_refers_by_the_cascode_shares(half, loading):
    loaded = replace(half, **LOADINGS[loading])
    print(f"loading {loading}")
    check_fold_p_referral(loaded)
    check_fold_n_referral(loaded)


@pytest.mark.parametrize("loading", LOADINGS)
def test_cascode_noise_refers_by_the_node_conductance(half, loading):
    loaded = replace(half, **LOADINGS[loading])
    print(f"loading {loading}")
    codes = check_cascode_referral(loaded)
    if loading == "as built":
        assert max(codes.values()) < 0.1


# Planted referral faults, none of which the earlier check sees

def fold_p_for_the_folding_nodes(self, frequencies, start, end, target="out", common_mode=False):
    """Refer every source that starts on a folding node through fold_p, dropping its end node."""
    node = "fold_p" if start in ("fold_p", "fold_n") else start
    return self.transfer(frequencies, node, target, common_mode)


def end_dropped(self, frequencies, start, end, target="out", common_mode=False):
    return self.transfer(frequencies, start, target, common_mode)


BUILD = eq.HalfCircuit._build


def swapped_node_conductances(self, common_mode):
    """Build the matrices with the fold_p and fold_n node conductances exchanged."""
    g, c = BUILD(self, common_mode)
    node_p = self.port.gds + self.fold_p.gds + self.mirror.gds
    node_n = self.port_off.gds + self.fold_n.gds
    p, n = eq.NODES.index("fold_p"), eq.NODES.index("fold_n")
    g[p, p] += node_n - node_p
    g[n, n] += node_p - node_n
    return g, c


@pytest.mark.parametrize("fault, check", [
    (("current_transfer", fold_p_for_the_folding_nodes), check_fold_n_referral),
    (("current_transfer", fold_p_for_the_folding_nodes), check_cascode_referral),
    (("current_transfer", end_dropped), check_cascode_referral),
    (("_build", swapped_node_conductances), check_fold_n_referral),
    (("_build", swapped_node_conductances), check_cascode_referral),
], ids=["fold_p for fold_n", "fold_p for cascodes", "end dropped", "swapped nodes, fold_n", "swapped nodes, cascodes"])
def test_a_planted_referral_fault_fails_the_check(half, monkeypatch, fault, check):
    monkeypatch.setattr(eq.HalfCircuit, *fault)
    check_fold_p_referral(half)
    print(f"{fault[1].__name__}: the earlier check passes")
    with pytest.raises(AssertionError) as error:
        check(half)
    print(f"{fault[1].__name__}: {check.__name__} fails, {str(error.value).splitlines()[0]}")


# Distortion and slew

def test_cubic_stage_distortion_against_its_closed_form():
    g1, g3, resistance, amplitude = 1e-3, 2e-3, 10e3, 0.5

    def current(drive, out):
        return g1 * drive + g3 * drive ** 3

    levels, drive = eq.output_distortion(current, amplitude, lambda f: 1 / resistance + 0j, 1e6)
    expected = (g3 * drive ** 3 / 4) / (g1 * drive + 0.75 * g3 * drive ** 3)
    print(f"distortion: drive {drive:.4f} V, HD3 {levels[3]:.5f} against {expected:.5f}")
    assert g1 * drive + 0.75 * g3 * drive ** 3 == pytest.approx(amplitude / resistance, rel=1e-6)
    assert levels[3] == pytest.approx(expected, rel=1e-6)
    assert levels[5] < 1e-9


def test_closed_loop_thd_divides_at_each_harmonic():
    open_loop = {3: 0.03, 5: 0.004}
    flat = eq.closed_loop_thd(open_loop, lambda f: 9.0, 1e6)
    assert flat == pytest.approx(100 * math.hypot(0.003, 0.0004))
    falling = eq.closed_loop_thd(open_loop, lambda f: 30e6 / f, 1e6)
    assert falling == pytest.approx(100 * math.hypot(0.03 / 11, 0.004 / 7))
    modulated = eq.closed_loop_thd({3: 0.0}, lambda f: 10.0, 1e6, gm_modulation=0.1)
    assert modulated == pytest.approx(100 * 0.1 / 2 / 10)


def test_slew_takes_the_lesser_limit_in_either_order():
    assert eq.slew_rate(20e-6, 2e-12, 1e-3, 50e-12) == pytest.approx(10e6)
    assert eq.slew_rate(20e-6, 2e-12, 1e-4, 50e-12) == pytest.approx(2e6)


def test_harmonics_of_a_known_waveform():
    phase = 2 * np.pi * np.arange(64) / 64
    first, third = eq.harmonics(2 * np.sin(phase) + 0.5 * np.sin(3 * phase), (1, 3))
    assert (first, third) == pytest.approx((2.0, 0.5))


def test_pelgrom_sigma_of_a_pair():
    assert eq.pelgrom_sigma(8e-3, 100.0, 2.0) == pytest.approx(8e-3 * math.sqrt(2 / 200))


def test_port_feedforward_is_a_right_half_plane_zero(half):
    cdg = 2e-12
    slow = replace(half, drive_cdg=cdg)
    frequencies = np.array([1e5, 1e7, 1e8])
    ratio = slow.loop_gain(frequencies) / half.loop_gain(frequencies)
    expected = 1 - 2j * np.pi * frequencies * cdg / half.gm_drive
    print(f"feedforward: zero at {half.gm_drive / (2 * math.pi * cdg) / 1e6:.1f} MHz")
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert eq.differential_loop(slow).phase_margin < eq.differential_loop(half).phase_margin


# Class-AB control

def floating_admittance(half, node_p, node_n):
    """a + g and b + g of the floating devices, and the determinant of the two gate nodes at DC."""
    into_up, into_down = cascode_drains(half, node_p, node_n)
    a = half.class_ab_p.gm + half.class_ab_p.gmb + half.class_ab_p.gds + half.class_ab_n.gds
    b = half.class_ab_n.gm + half.class_ab_n.gmb + half.class_ab_p.gds + half.class_ab_n.gds
    return into_up, into_down, into_up * into_down + into_up * b + into_down * a


def gate_split(half, frequency=LOW):
    """v(GP) - v(GN) for a unit current from GP to GN."""
    return (half.current_transfer(frequency, "gate_p", "gate_n", target="gate_p")[0]
            - half.current_transfer(frequency, "gate_p", "gate_n", target="gate_n")[0])


def without_floating_devices(half):
    return replace(half, class_ab_p=device(0.0, 0.0), class_ab_n=device(0.0, 0.0))


def test_the_half_circuit_has_both_output_gates():
    print(f"half-circuit nodes: {eq.NODES}")
    assert "gate" not in eq.NODES and {"gate_p", "gate_n"} <= set(eq.NODES)


def test_floating_devices_link_the_gates_by_their_hand_formula(half):
    """A current from GP to GN splits the gates by (y_p + y_n)/D, where the floating devices set D.

    An ideal floating source would hold the gates together, and without the
    floating devices only the cascodes' drains would hold them.
    """
    node_p = half.port.gds + half.fold_p.gds + half.mirror.gds
    node_n = half.port_off.gds + half.fold_n.gds
    into_up, into_down, determinant = floating_admittance(half, node_p, node_n)
    hand = -(into_up + into_down) / determinant
    code = gate_split(half)
    bare = gate_split(without_floating_devices(half))
    print(f"gate split: hand {abs(hand):.6g} Ohm, code {abs(code):.6g} Ohm, without the floating devices "
          f"{abs(bare):.4g} Ohm")
    assert code.real == pytest.approx(hand, rel=1e-6)
    assert abs(bare) > 1e3 * abs(code)


def test_floating_device_noise_refers_by_the_gate_responses(half):
    """Noise from GP to GN reaches the output by the difference of the gates' responses, far below fold_p's."""
    node_p, node_n, through_p, _ = folding_nodes(half, LOW)
    share_p = through_p / (through_p + node_p)
    from_p, from_n = gate_responses(half, *cascode_drains(half, node_p, node_n))
    hand = abs((from_p - from_n) / (share_p * from_p))
    code = referral(half, "gate_p", "gate_n", LOW)
    stronger = replace(half, class_ab_p=replace(half.class_ab_p, gm=2 * half.class_ab_p.gm, gmb=2 * half.class_ab_p.gmb,
                                                gds=2 * half.class_ab_p.gds),
                       class_ab_n=replace(half.class_ab_n, gm=2 * half.class_ab_n.gm, gmb=2 * half.class_ab_n.gmb,
                                          gds=2 * half.class_ab_n.gds))
    doubled = referral(stronger, "gate_p", "gate_n", LOW)
    print(f"class-AB noise referral: hand {hand:.6g}, code {code:.6g}, floating devices twice as strong {doubled:.6g}")
    assert code == pytest.approx(hand, rel=1e-6)
    assert 0 < code < 1e-2
    assert doubled == pytest.approx(code / 2, rel=0.01)


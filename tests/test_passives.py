"""Kit passives and VT mismatch against ngspice."""

import math
import re
import shutil

import numpy as np
import pytest

from sahel_gmid import kit as kits
from sahel_gmid import ngspice
from sahel_gmid.check import model_value
from sahel_gmid.design import ROOT, DesignError, read_toml

BUILD = ROOT / "build" / "tests" / "passives"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

TEMPERATURES = (27.0, 85.0)
NOISE_FREQUENCY = 1e5
AC_FREQUENCY = 1e6
RESISTOR_VOLTAGE = 0.01
SMALL_SIDE = 10.0

# Hold the capacitor corners at sides of 20 um and more. SKY130 moves the
# plate edge with the corner besides the area density, so its 10 um
# capacitor lies about 2 % beyond the factor.
CORNER_SIDE = 20.0

PASSIVE_LIMIT = 0.01
TEMPERATURE_LIMIT = 0.002
NOISE_LIMIT = 0.20
AVT_LIMIT = 0.25

# Kits whose resistor unit ngspice runs as a behavioural element, without
# tc1, tc2 or thermal noise
BEHAVIOURAL = {"sky130"}
BEHAVIOURAL_NOISE = 0.10

PAIRS = 40
PAIR_SIZE = (5.0, 2.0)
PAIR_BIAS = 1.2
SEED = 1


# Decks

def capacitor_sizes(kit):
    largest = kit.capacitor.max_side
    return [(SMALL_SIDE, SMALL_SIDE), (largest, largest), (CORNER_SIDE, largest)]


def passive_deck(kit, corner):
    """One deck at a passive corner: the unit's resistance and .noise, and the capacitors by AC."""
    resistor = kit.resistor
    unit = kit.passive_instance("res", resistor.width, resistor.length)
    lines = [f"* sahel passives: {kit.name} at {corner}"]
    lines += [f".lib {library} {section}" for library, section in kit.passive_libraries(corner, corner)]
    lines += [f".temp {TEMPERATURES[0]:g}", "",
              "* Resistor unit with a small voltage across it, and one fed by the noise input",
              f"vr r 0 dc {RESISTOR_VOLTAGE:g}",
              f"xr r 0 0 {unit}",
              "inoise 0 n dc 0 ac 1",
              f"xn n 0 0 {unit}", "",
              "* Capacitors, each driven by its own source"]
    for index, (width, length) in enumerate(capacitor_sizes(kit)):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1",
                  f"xc{index} c{index} 0 {kit.passive_instance('cap', width, length)}"]
    control = ["", ".control", "",
               "* Measure the capacitors",
               f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    for index in range(len(capacitor_sizes(kit))):
        control += [f"let c = -imag(i(vc{index}))/(2*pi*{AC_FREQUENCY:g})",
                    f'echo "sahel: c{index} $&c"']
    control += ["destroy all", ""]

    # Measure the unit at each temperature and at the model's tnom
    temperatures = [(f"t{temperature:g}", temperature) for temperature in TEMPERATURES]
    for label, temperature in temperatures + [("tnom", resistor.tnom)]:
        control += [f"* Run the unit at {temperature:g} C",
                    f"option temp={temperature:g}", "op",
                    f"let r = -{RESISTOR_VOLTAGE:g}/i(vr)",
                    f'echo "sahel: r_{label} $&r"', "destroy all"]
        if label != "tnom":
            control += [f"noise v(n) inoise lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
                        "setplot noise1",
                        "let vn = onoise_spectrum",
                        f'echo "sahel: noise_{label} $&vn"', "destroy all"]
        control.append("")
    control += [f'echo "{ngspice.END_MARKER}"', ".endc", ".end", ""]
    return "\n".join(lines + control)


def mismatch_deck(kit):
    """PAIRS matched pairs of each MOS device at tt with the kit's mismatch models, all in one deck."""
    width, length = PAIR_SIZE
    lines = [f"* sahel passives: {kit.name} VT mismatch, {PAIRS} pairs a device",
             f".option seed={SEED}",
             f".lib {kit.library} {kit.section('tt', mismatch=True)}",
             f".temp {TEMPERATURES[0]:g}"]
    control = [".control", "op"]
    for device in kit.devices.values():
        key = device.polarity
        bias = device.sign * PAIR_BIAS
        lines += ["", f"* {device.name} pairs, gate and drain at {bias:g} V",
                  f"vg{key} g{key} 0 {bias:g}", f"vd{key} d{key} 0 {bias:g}"]
        for index in range(PAIRS):
            for side in ("a", "b"):
                lines.append(f"x{key}{side}{index} d{key} g{key} 0 0 {device.name} w={kit.size(width)} "
                             f"l={kit.size(length)} {kit.fingers_parameter}=1")
            control += [f"let dvt = {model_value(kit, f'x{key}a{index}', device.name, 'vth')} - "
                        f"({model_value(kit, f'x{key}b{index}', device.name, 'vth')})",
                        f'echo "sahel: dvt_{key}{index} $&dvt"']
    control += [f'echo "{ngspice.END_MARKER}"', ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


PASSIVE_FIGURES = ("r_tnom",) + tuple(f"{kind}_t{temperature:g}" for kind in ("r", "noise")
                                      for temperature in TEMPERATURES)


def report(result, done, total):
    print(f"{result.run.name}: {len(result.figures)} figures in {result.seconds:.1f} s ({done}/{total})",
          flush=True)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def runs(request):
    """Run the passive deck of each corner and the mismatch deck of a kit side by side."""
    kit = kits.load(request.param)
    corners = list(kit.resistor.corners)
    assert set(corners) == set(kit.capacitor.corners), "the tests run resistor and capacitor corners together"
    capacitors = tuple(f"c{index}" for index in range(len(capacitor_sizes(kit))))
    runs = {corner: ngspice.Run(f"{kit.name}_{corner}", "deck.spice", passive_deck(kit, corner),
                                figures=PASSIVE_FIGURES + capacitors) for corner in corners}
    pairs = tuple(f"dvt_{device.polarity}{index}" for device in kit.devices.values() for index in range(PAIRS))
    runs["mismatch"] = ngspice.Run(f"{kit.name}_mismatch", "deck.spice", mismatch_deck(kit), figures=pairs, seed=SEED)
    results = ngspice.run_all(kit, runs.values(), BUILD, progress=report)
    return kit, {key: results[run.name].figures for key, run in runs.items()}


def thermal_noise(ohms, temperature):
    return math.sqrt(4 * BOLTZMANN * (temperature + ZERO_CELSIUS) * ohms)


# Resistor unit

def test_the_unit_at_each_corner(runs):
    kit, figures = runs
    resistor = kit.resistor
    print(f"{kit.name}: {resistor.device} L = {resistor.length:g} um is {figures['typ']['r_t27']:.1f} Ohm "
          f"at typical and 27 C in ngspice")
    for corner in resistor.corners:
        measured = figures[corner]["r_tnom"]
        expected = resistor.value(corner, resistor.tnom)
        error = measured / expected - 1
        print(f"{kit.name} {corner}: ngspice {measured:.1f} Ohm at {resistor.tnom:g} C, kit {expected:.1f} Ohm "
              f"({100 * error:+.3f} %), factor {measured / figures['typ']['r_tnom']:.5f}")
        assert abs(error) <= PASSIVE_LIMIT, corner


def test_the_unit_against_temperature(runs):
    kit, figures = runs
    resistor, typical = kit.resistor, figures["typ"]
    measured = typical["r_t85"] / typical["r_t27"]
    expected = resistor.value(None, 85.0) / resistor.value(None, 27.0)
    print(f"{kit.name}: 85 C against 27 C, ngspice {measured:.5f}, kit tc1 and tc2 {expected:.5f}")
    if kit.name in BEHAVIOURAL:
        assert abs(measured - 1) <= TEMPERATURE_LIMIT
        assert abs(expected - 1) > 10 * TEMPERATURE_LIMIT
    else:
        assert measured == pytest.approx(expected, rel=TEMPERATURE_LIMIT)


def test_the_unit_noise_against_4ktr(runs):
    kit, figures = runs
    typical = figures["typ"]
    for temperature in TEMPERATURES:
        label = f"t{temperature:g}"
        expected = thermal_noise(typical[f"r_{label}"], temperature)
        ratio = typical[f"noise_{label}"] / expected
        print(f"{kit.name} {temperature:g} C: .noise {typical[f'noise_{label}'] * 1e9:.3f} nV/rtHz, "
              f"4kTR {expected * 1e9:.3f} nV/rtHz, ratio {ratio:.4f}")
        if kit.name in BEHAVIOURAL:
            assert ratio < BEHAVIOURAL_NOISE
        else:
            assert ratio == pytest.approx(1, abs=NOISE_LIMIT)


# Capacitor

def test_the_capacitor_at_each_corner(runs):
    kit, figures = runs
    capacitor = kit.capacitor
    for corner in capacitor.corners:
        for index, (width, length) in enumerate(capacitor_sizes(kit)):
            measured = figures[corner][f"c{index}"]
            expected = capacitor.value(width, length, corner)
            error = measured / expected - 1
            held = corner == "typ" or min(width, length) >= CORNER_SIDE
            print(f"{kit.name} {corner} {width:g} x {length:g} um: ngspice {measured * 1e15:.2f} fF, "
                  f"kit {expected * 1e15:.2f} fF ({100 * error:+.3f} %){'' if held else ', not held'}")
            if held:
                assert abs(error) <= PASSIVE_LIMIT, (corner, width, length)


def test_the_capacitor_densities_from_two_sizes(runs):
    kit, figures = runs
    capacitor = kit.capacitor
    small, large = capacitor_sizes(kit)[:2]

    # Solve area s^2 + 4 perimeter s = C for the two squares at each corner
    sides = np.array([small[0], large[0]])
    matrix = np.column_stack([sides ** 2, 4 * sides])
    fits = {corner: np.linalg.solve(matrix, [figures[corner]["c0"], figures[corner]["c1"]])
            for corner in capacitor.corners}
    area, perimeter = fits["typ"]
    print(f"{kit.name} typ: area {area:.5g} F/um2, perimeter {perimeter:.5g} F/um")
    assert area == pytest.approx(capacitor.area, rel=PASSIVE_LIMIT)
    assert perimeter == pytest.approx(capacitor.perimeter, rel=PASSIVE_LIMIT)
    for corner, (corner_area, corner_perimeter) in fits.items():
        factor = corner_area / area
        print(f"{kit.name} {corner}: area factor {factor:.5f}, perimeter {corner_perimeter:.5g} F/um")
        assert factor == pytest.approx(capacitor.corners[corner], rel=PASSIVE_LIMIT)


# VT mismatch

def test_avt_by_sampling_pairs(runs):
    kit, figures = runs
    width, length = PAIR_SIZE
    for device in kit.devices.values():
        differences = np.array([figures["mismatch"][f"dvt_{device.polarity}{index}"] for index in range(PAIRS)])
        sigma = differences.std(ddof=1)
        sampled = sigma * math.sqrt(width * length / 2)
        error = sampled / device.avt - 1
        print(f"{device.name}: sigma(dVT) {sigma * 1e3:.3f} mV over {PAIRS} pairs of {width:g}/{length:g}, "
              f"avt {sampled * 1e3:.2f} mV um against the kit's {device.avt * 1e3:.2f} ({100 * error:+.1f} %)")
        assert abs(error) <= AVT_LIMIT


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_avt_is_the_model_text(name):
    kit = kits.load(name)
    for device in kit.devices.values():
        parameter, value = kit.vt_coefficient(device.name)
        print(f"{device.name}: {parameter} = {value:g} V um, kit description {device.avt:g}")
        assert device.avt == pytest.approx(value, rel=1e-9)


# Kit description

def test_a_missing_mismatch_model_file_fails(tmp_path):
    kit = kits.load("sky130")
    with pytest.raises(DesignError, match="no such model file") as error:
        kits.vt_coefficient(tmp_path / "models_fet.spice", kit.mismatch_models[1], next(iter(kit.devices)))
    print(error.value)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_the_limits_corners_are_in_the_kit(name):
    kit = kits.load(name)
    limits = read_toml(ROOT / "signoff" / f"cfia_{name}.limits.toml")
    for corner in limits["corner"]:
        resistance = kit.resistor.value(corner.get("res"), corner["temp"])
        capacitance = kit.capacitor.value(10.0, 10.0, corner.get("cap"))
        print(f"{name} {corner['name']}: unit {resistance:.0f} Ohm, 10 um capacitor {capacitance * 1e15:.1f} fF")
        kit.passive_libraries(corner.get("res"), corner.get("cap"))


def test_values_match_a_hand_calculation():
    kit = kits.load("sky130")
    resistor, capacitor = kit.resistor, kit.capacitor
    rise = 85.0 - resistor.tnom
    hand = resistor.ohms * resistor.corners["low"] * (1 + resistor.tc1 * rise + resistor.tc2 * rise ** 2)
    assert resistor.value("low", 85.0) == pytest.approx(hand, rel=1e-12)
    assert resistor.value("typical", resistor.tnom) == resistor.ohms
    for corner in (None, "high"):
        side = capacitor.side_for(75e-12, corner)
        print(f"75 pF at {corner or 'typ'}: a square of {side:.3f} um")
        assert capacitor.value(side, side, corner) == pytest.approx(75e-12, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda kit: kit.resistor.value("nominal", 27.0),
    lambda kit: kit.capacitor.value(10.0, 10.0, "nominal"),
    lambda kit: kit.capacitor.side_for(1e-12, "nominal"),
    lambda kit: kit.passive_libraries("nominal"),
])
def test_an_unknown_corner_fails(call):
    kit = kits.load("sky130")
    with pytest.raises(DesignError, match="'nominal'.*known: typ, high, low") as error:
        call(kit)
    print(error.value)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^avt = .*\n", "", r"missing key 'avt' in \[device.sky130_fd_pr__nfet_g5v0d10v5\]"),
    (r"^ohms = .*$", 'ohms = "many"', r"'ohms' in \[passives.res.device\] must be a positive number, not 'many'"),
    (r"^area = .*$", "area = -2.0e-15", r"'area' in \[passives.cap.device\] must be a positive number"),
    (r"^(\[passives.res.factors\]\n)high = .*\n", r"\1", r"missing key 'high' in \[passives.res.factors\]"),
    (r"^(\[passives.cap.factors\]\n)", r"\1slow = 0.8\n", r"\[passives.cap.factors\] names 'slow'"),
    (r"^instance = .*$", 'instance = "l={lenght}"', r"instance must set sizes"),
    (r'^tt = "tt_mm"$', "tt = 1", r"\[mismatch.sections\] must name a library section"),
])
def test_a_bad_kit_description_fails(tmp_path, monkeypatch, pattern, replacement, message):
    kits_copy = tmp_path / "kits"
    shutil.copytree(ROOT / "kits", kits_copy)
    path = kits_copy / "sky130.toml"
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    path.write_text(text)
    monkeypatch.setattr("sahel_gmid.design.kit_path", lambda name: kits_copy / f"{name}.toml")
    with pytest.raises(DesignError, match=message) as error:
        kits.load("sky130")
    print(error.value)

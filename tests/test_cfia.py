"""Checks of the whole-core benches"""

import cmath
import math
import re
from dataclasses import replace

import pytest
from benches import cut_copy, run_benches, whole_core
from pending import miss_marks

from sahel_gmid import cfia, core, kit as kits, ngspice
from sahel_gmid.design import ROOT, read_toml
from sahel_gmid.netlist import read_netlist

BUILD = ROOT / "build" / "test_cfia"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Bounds of the project's own checks
NOISE_LIMIT = 0.20
DEFICIENT = 0.10
UGF_LIMIT = 0.20
DC_GAIN_LIMIT = 0.20
PHASE_LIMIT = 5.0
GAIN_LIMIT = 0.01
GAIN_ERROR_FACTOR = 2.0

# Hold the outputs' common mode within half of one step of the sinks' bias
# leg of the input's at tt. On SKY130 a unit of the leg moves it by about
# 19 mV, from 19.6 mV with 25 units to 0.8 mV with 24 (gain deck at tt), so
# the sizing's rounding alone leaves up to 10 mV.
BALANCE_LIMIT_MV = 10.0

LOOP = ("pm_deg", "ugf_mhz", "dc_gain", "cm_pm_deg", "cm_ugf_mhz")
CLOSED = ("closed_pm_deg", "closed_ugf_mhz")
GAIN = ("gain", "gain_error_pct", "port_error_pct", "cm_offset_mv")


# Injected noise of one feedback unit

def unit_deck(kit, temperature, injected):
    """One res_xhigh_po unit fed by a noise input, with or without the noise bench's injection."""
    bench = (cfia.BENCHES / "noise_sky130.spice").read_text()
    block = re.search(r"^\.param unit_ohms.*?^\.ends\n", bench, re.MULTILINE | re.DOTALL)
    if not block:
        raise AssertionError("benches/cfia/noise_sky130.spice has no unit_noise block")
    unit = kit.passive_instance("res", kit.resistor.width, kit.resistor.length)
    lines = [f"* sahel cfia: one feedback unit at {temperature:g} C, injection {'on' if injected else 'off'}"]
    lines += [f".lib {library} {section}" for library, section in kit.passive_libraries("typ", "typ")]
    lines += [f".temp {temperature:g}", block.group(0),
              "vunit unit 0 dc 0.1", f"xunit unit 0 0 {unit}",
              "inoise 0 n dc 0 ac 1", f"xn n 0 0 {unit}"]
    if injected:
        lines.append("xinject n 0 unit_noise")
    lines += [".control", "op", "let r = -0.1 / i(vunit)", "alterparam unit_ohms = $&r", "reset", "op",
              "let r = -0.1 / i(vunit)", 'echo "sahel: r $&r"',
              "noise v(n) inoise lin 1 100k 100k 1", "let vn = onoise_spectrum", 'echo "sahel: noise $&vn"',
              f'echo "{ngspice.END_MARKER}"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def units():
    kit = kits.load("sky130")
    runs = [ngspice.Run(f"unit_t{temperature}_{'on' if injected else 'off'}", "deck.spice",
                        unit_deck(kit, temperature, injected), figures=("r", "noise"))
            for temperature in (27, 85) for injected in (True, False)]
    results = run_benches(kit, runs, BUILD / "units")
    return {name: result.figures for name, result in results.items()}


def thermal(ohms, temperature):
    return math.sqrt(4 * BOLTZMANN * (temperature + ZERO_CELSIUS) * ohms)


@pytest.mark.parametrize("temperature", [27, 85])
def test_the_injected_unit_noise_against_4ktr(units, temperature):
    injected, bare = units[f"unit_t{temperature}_on"], units[f"unit_t{temperature}_off"]
    expected = thermal(injected["r"], temperature)
    print(f"{temperature} C: unit {injected['r']:.0f} Ohm, injected {injected['noise'] * 1e9:.2f} nV/rtHz, "
          f"bare {bare['noise'] * 1e9:.2f} nV/rtHz, 4kTR {expected * 1e9:.2f} nV/rtHz")
    assert injected["noise"] == pytest.approx(expected, rel=NOISE_LIMIT)
    assert bare["noise"] < DEFICIENT * expected


# Loops by Tian probe, a second method and the open-loop core

def closed_loop_deck(text):
    """The gain deck swept in frequency, its loop gain taken as the feedback signal over the port error.

    With the input driven, the feedback nodes carry T/(1 + T) of the input
    and the ports' inputs the rest, so their ratio is the loop gain T of
    the closed loop as it runs, with every load in place.
    """
    operating, analysis = text.split("* Gain and its error at 1 kHz", 1)
    analysis = ("ac dec 20 1k 1g\nlet feedback = v(xdut.fbp) - v(xdut.fbn)\n"
                "let loop = feedback / (v(inp) - v(inn) - feedback)\n"
                "let loop_mag = mag(loop)\nlet loop_phase = 180 / pi * cph(loop)\n"
                "meas ac ugf when loop_mag=1 fall=1\nmeas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1\n"
                "let closed_pm_deg = 180 + phase_at_ugf\nlet closed_ugf_mhz = ugf / 1e6\n"
                f'print closed_pm_deg closed_ugf_mhz\necho "{ngspice.END_MARKER}"\n.endc\n.end\n')
    return operating + analysis


@pytest.fixture(scope="module")
def loops():
    kit, run = cfia.bench_run("sky130", "ff_hot", "loop.spice", LOOP)
    runs = [run]
    _, run = cfia.bench_run("sky130", "ff_hot", "gain.spice", CLOSED, edit=closed_loop_deck)
    runs.append(replace(run, name=f"closed_{run.name}"))
    figures = cfia.run_benches(kit, runs, BUILD / "loops")
    tt = whole_core("sky130", "tt")
    figures.update(loop_tt=tt["loop"], gain_tt=tt["gain"])
    design = core.load_design("sky130")
    open_loop = run_benches(kit, [core.loop_run(design, core.corners("sky130")["tt"])], BUILD / "open_loop")
    figures["open_loop_tt"] = open_loop["loop_tt"].figures
    return figures


def test_the_loop_ugf_against_the_prediction(loops):
    predicted = read_toml(ROOT / "design" / "cfia_sky130.toml")["prediction"]["loop"]["ugf"] / 1e6
    measured = loops["loop_tt"]["ugf_mhz"]
    print(f"tt: Tian probe {measured:.2f} MHz, sizing {predicted:.2f} MHz, ratio {measured / predicted:.3f}")
    assert measured == pytest.approx(predicted, rel=UGF_LIMIT)


def test_the_phase_margin_against_a_second_method(loops):
    tian, second = loops["loop_ff_hot"], loops["closed_gain_ff_hot"]
    print(f"ff_hot: Tian probe {tian['pm_deg']:.2f} deg at {tian['ugf_mhz']:.2f} MHz, closed loop "
          f"{second['closed_pm_deg']:.2f} deg at {second['closed_ugf_mhz']:.2f} MHz")
    assert abs(tian["pm_deg"] - second["closed_pm_deg"]) <= PHASE_LIMIT
    assert tian["ugf_mhz"] == pytest.approx(second["closed_ugf_mhz"], rel=UGF_LIMIT)


def test_the_dc_loop_gain_against_the_open_loop_core(loops):
    tian, open_loop = loops["loop_tt"]["dc_gain"], loops["open_loop_tt"]["dc_loop_gain"]
    print(f"tt: Tian probe {tian:.4g}, cfia_ol at a feedback factor of one half {open_loop:.4g}, "
          f"ratio {tian / open_loop:.3f}")
    assert tian == pytest.approx(open_loop, rel=DC_GAIN_LIMIT)


def resistor_gain(kit):
    """1 + R2/R1 from the generated network: its units of each leg at the kit's unit value."""
    network = read_netlist(ROOT / "netlist" / kit.name / "cfia_fbnet.spice", "cfia_fbnet")
    legs = {}
    for instance in network.instances:
        if instance.model == kit.resistor.device:
            leg = instance.name.lower().lstrip("x").split("_")[0]
            legs[leg] = legs.get(leg, 0) + kit.resistor.value(None, kit.resistor.tnom)
    if sorted(legs) != ["r1n", "r1p", "r2n", "r2p"]:
        raise AssertionError(f"cfia_fbnet has resistor legs {sorted(legs)}")
    return 1 + (legs["r2p"] + legs["r2n"]) / (legs["r1p"] + legs["r1n"])


def test_the_gain_from_the_resistors_and_the_loop_gain(loops):
    kit = kits.load("sky130")
    ideal = resistor_gain(kit)
    loop = loops["loop_tt"]["dc_gain"]
    expected = ideal * loop / (1 + loop)
    measured = loops["gain_tt"]["gain"]
    print(f"tt: resistors {ideal:.5f}, with the loop gain {expected:.5f}, gain bench {measured:.5f}")
    assert measured == pytest.approx(expected, rel=GAIN_LIMIT)


@pytest.mark.parametrize("case", [pytest.param("tt", marks=miss_marks("cfia_gain_error_loop"))])
def test_the_gain_error_follows_the_loop_gain(loops, case):
    loop = loops[f"loop_{case}"]["dc_gain"]
    expected = 100 * 2 / (2 + loop)
    measured = loops[f"gain_{case}"]["gain_error_pct"]
    print(f"{case}: gain error {measured:.4f} %, from the loop gain {expected:.6f} %, "
          f"port error {loops[f'gain_{case}']['port_error_pct']:.4f} %")
    assert measured <= GAIN_ERROR_FACTOR * expected


def test_the_common_mode_loop_sits_at_its_balance(loops):
    offset = loops["gain_tt"]["cm_offset_mv"]
    print(f"tt: outputs' common mode {offset:+.2f} mV from the input's, limit {BALANCE_LIMIT_MV:g} mV")
    assert abs(offset) <= BALANCE_LIMIT_MV


# Parser of the whole-core benches

def test_a_truncated_log_fails(tmp_path):
    folder = tmp_path / "whole"
    folder.mkdir()
    (folder / ngspice.LOG).write_text("pm_deg = 71.2\nugf_mhz = 12.9\n" + ngspice.END_MARKER + "\n")
    assert cfia.printed(folder, ("pm_deg", "ugf_mhz")) == {"pm_deg": 71.2, "ugf_mhz": 12.9}
    for share in (0.5, 0.0):
        cut = cut_copy(folder, tmp_path / f"cut{share}", share)
        with pytest.raises(cfia.BenchError, match="stops before"):
            cfia.printed(cut, ("pm_deg", "ugf_mhz"))


@pytest.mark.parametrize("text, message", [
    ("pm_deg = 71.2\n", "no figure ugf_mhz"),
    ("pm_deg = 71.2\nugf_mhz = abc\n", "unparsed"),
    ("pm_deg = 71.2\nugf_mhz = nan\n", "unparsed"),
    ("pm_deg = 71.2\npm_deg = 70.0\nugf_mhz = 1\n", "unparsed"),
])
def test_a_garbled_log_fails(tmp_path, text, message):
    (tmp_path / ngspice.LOG).write_text(text + ngspice.END_MARKER + "\n")
    with pytest.raises(cfia.BenchError, match=message):
        cfia.printed(tmp_path, ("pm_deg", "ugf_mhz"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(cfia.BenchError, match="missing"):
        cfia.printed(tmp_path, ("pm_deg",))


def test_a_truncated_run_of_a_bench_fails(tmp_path, units):
    source = BUILD / "units" / "unit_t27_on"
    cut = cut_copy(source, tmp_path / "cut", 0.5)
    with pytest.raises(ngspice.RunError, match="stops before"):
        ngspice.read_log(cut, 0)


# Deck checks and the run layer

def misnamed_node(text):
    """The gain deck reaching a feedback midpoint under a name that the core lacks."""
    changed = text.replace("xdut.fbm", "xdut.fbx")
    assert changed != text
    return changed


def test_a_deck_that_reaches_a_missing_node_fails(tmp_path):
    kit, run = cfia.bench_run("sky130", "tt", "gain.spice", GAIN, edit=misnamed_node)
    with pytest.raises(ngspice.RunError, match="xdut.fbx moves by more than 0.2 V under 1 uA") as error:
        cfia.run_benches(kit, [run], tmp_path)
    print(error.value)


def test_the_handover_deck_fails_on_a_missing_threshold_net(tmp_path):
    def edit(text):
        changed = text.replace("xdut.thr", "xdut.thx").replace(".param vdd=", ".param thr_offset=0.1\n.param vdd=", 1)
        assert "xdut.thr" not in changed
        return changed

    kit, run = cfia.bench_run("sky130", "tt", "handover.spice", ("thr_v", "ocm_pp_mv"), edit=edit)
    with pytest.raises(ngspice.RunError) as error:
        cfia.run_benches(kit, [run], tmp_path)
    print(error.value)


# Common-mode sweep of the handover on a stub core

SWEEP = ("m200", "m150", "m100", "m50", "0", "p50", "p100", "p150", "p200", "p250", "p300")
STUB_THR = 1.0
STUB_GM = 3e-4
STUB_R1 = 1e6
STUB_C1 = 159.155e-12
STUB_GM2 = 1e-5
LOAD_R = 100e3
LOAD_C = 5e-12


def stub_core(curve, centre):
    """A linear stand-in for cfia whose common-mode loop has two poles and a gain of 1 + curve (ICM - centre)^2.

    Each side turns INP less FBP into a current through R1 and C1, and a
    second transconductor drives the output and its load. The deck's own
    load sets the second pole.
    """
    lines = [".subckt cfia vdd vss inp inn outp outn outp_s outn_s ibias pd", f"vthr thr 0 {STUB_THR}",
             "rfm fbp fbm 1k", "rfn fbn fbm 1k"]
    for side, into in (("p", "inp"), ("n", "inn")):
        lines += [f"rs{side} out{side}_s fb{side} 1k",
                  f"b1{side} 0 x{side} i = {STUB_GM} * (1 + {curve} * (v({into}) - {centre}) * (v({into}) - {centre}))"
                  f" * (v({into}) - v(fb{side}))",
                  f"r1{side} x{side} 0 {STUB_R1}", f"c1{side} x{side} 0 {STUB_C1}",
                  f"g2{side} 0 out{side} x{side} 0 {STUB_GM2}"]
    return "\n".join(lines + [".ends"])


def stub_margin(icm, curve, centre):
    """Phase margin of the stub's common-mode loop by hand, the crossing found by bisection."""
    gain = STUB_GM * STUB_R1 * STUB_GM2 * LOAD_R * (1 + curve * (icm - centre) ** 2)
    first, second = 1 / (2 * math.pi * STUB_R1 * STUB_C1), 1 / (2 * math.pi * LOAD_R * LOAD_C)

    def loop(frequency):
        return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    low, high = 1e4, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


# Curvature and centre of each stub's gain, and the step where its margin is least
STUBS = {"first": (4.0, 1.1, "m200"), "last": (4.0, 0.95, "p300"), "middle": (-4.0, 1.05, "p50")}


@pytest.fixture(scope="module")
def stub_sweeps():
    kit = kits.load("sky130")
    deck = (cfia.BENCHES / "handover_loop.spice").read_text()
    title, _, body = deck.partition("\n")
    body = body.replace(".endc", f'echo "{ngspice.END_MARKER}"\n.endc', 1)
    runs = [ngspice.Run(f"stub_{name}", "bench.spice",
                        f"{title}\n.param vdd=3.3\n{stub_core(curve, centre)}\n{body}")
            for name, (curve, centre, _) in STUBS.items()]
    results = run_benches(kit, runs, BUILD / "stub_sweeps")
    names = ["thr_v", "cm_pm_least_deg", *(f"cm_pm_{step}" for step in SWEEP)]
    return {name: cfia.printed(result.folder, names) for name, result in results.items()}


@pytest.mark.parametrize("stub", list(STUBS))
def test_the_sweep_reports_its_least_margin(stub_sweeps, stub):
    figures = stub_sweeps[f"stub_{stub}"]
    margins = {step: figures[f"cm_pm_{step}"] for step in SWEEP}
    print(f"stub {stub}: " + ", ".join(f"{step} {margin:.2f}" for step, margin in margins.items()))
    assert min(margins, key=margins.get) == STUBS[stub][2]
    assert figures["cm_pm_least_deg"] == pytest.approx(min(margins.values()), abs=1e-4)
    assert len(set(round(margin, 3) for margin in margins.values())) > 2


def test_the_sweep_margin_against_a_hand_calculation(stub_sweeps):
    curve, centre, _ = STUBS["first"]
    icm = STUB_THR - 0.2
    expected = stub_margin(icm, curve, centre)
    measured = stub_sweeps["stub_first"]["cm_pm_m200"]
    print(f"stub at {icm:g} V: Tian probe {measured:.2f} deg, by hand {expected:.2f} deg")
    assert measured == pytest.approx(expected, abs=1.0)


def test_the_option_replaces_the_top_cell_once():
    text = (cfia.BENCHES / "gain.spice").read_text()
    edited = cfia.top_edit("avg")(text)
    instances = [line for line in edited.splitlines() if line.startswith("xdut ")]
    print(instances[0])
    assert instances == ["xdut vdd 0 inp inn outp outn outp outn ibias pd cfia_avg"]
    assert "\noptran 1 1 1 20n 60u 0\n" in edited and "optran 0 0 0" not in edited
    assert cfia.top_edit("cmfb") is None


@pytest.mark.parametrize("text, message", [
    ("title\nxdut vdd 0 inp inn outp outn outp outn ibias pd cfia_ol\n.end\n", "0 instances of cfia"),
    ("title\n.end\n", "0 instances of cfia"),
])
def test_the_option_refuses_a_deck_without_the_core(text, message):
    with pytest.raises(cfia.BenchError, match=message) as error:
        cfia.top_edit("avg")(text)
    print(error.value)


def test_an_unknown_loop_fails():
    with pytest.raises(cfia.BenchError, match="no common-mode loop 'nokit'"):
        cfia.top_edit("nokit")


def test_the_rows_of_the_spec_decks():
    rows = cfia.bounds("sky130")
    print(", ".join(f"{figure} {row.sense} {row.bound:g}" for figure, row in rows.items()))
    assert sorted(rows) == ["gain.gain_error_pct", "loop.cm_pm_deg", "loop.pm_deg", "noise.vn_100khz_nv",
                            "power.idd_ma", "power.idd_pd_ua"]
    assert rows["loop.pm_deg"].minimum == 55.0 and rows["power.idd_ma"].maximum == 1.5


def test_an_unknown_corner_fails():
    with pytest.raises(cfia.BenchError, match="no corner nocorner of sky130") as error:
        cfia.run_command("sky130", only=["tt", "nocorner"], progress=lambda line: None)
    print(error.value)


# Corner passives of the spec decks

class LibraryKit:
    """A kit whose transistors and passives share one library file, as SKY130's do."""

    def __init__(self, library, section="ff"):
        self.library = str(library)
        self.name = "sky130"
        self._section = section

    def section(self, process):
        return self._section

    def passive_libraries(self, res=None, cap=None):
        return [(self.library, res or "tt")]


def write_library(folder, files=tuple(cfia.PASSIVE_FILES), section="ff", end=True):
    """A library with one process section that includes the fet parameters and the given passive files."""
    (folder / "continuous").mkdir(parents=True, exist_ok=True)
    names = ["parameters_fet_ff.spice", *files]
    for name in names + [pattern.format(res="low", cap="low", res_long="low", cap_long="low")
                         for pattern in cfia.PASSIVE_FILES.values()]:
        (folder / "continuous" / name).write_text("* model file\n")
    lines = [f".lib {section}", ".param corner_factor=1"] + [f".include continuous/{name}" for name in names]
    if end:
        lines.append(f".endl {section}")
    library = folder / "kit.lib.spice"
    library.write_text("\n".join(lines) + "\n")
    return library


def test_the_spec_decks_load_the_corners_passives(tmp_path):
    kit = LibraryKit(write_library(tmp_path))
    corner = cfia.corners("sky130")["ff_hot"]
    text = cfia.corner_libraries(kit, corner)
    print(text)
    included = [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]
    assert included == ["parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                        "res_low__cap_low.spice", "res_low__cap_low__lin.spice"]
    assert ".param corner_factor=1" in text


@pytest.mark.parametrize("library, message", [
    (dict(files=tuple(cfia.PASSIVE_FILES)[:3]), "found 3 of the 4 passive files"),
    (dict(section="tt"), "0 sections 'ff'"),
    (dict(end=False), "has no .endl"),
])
def test_a_library_without_the_corners_passives_fails(tmp_path, library, message):
    kit = LibraryKit(write_library(tmp_path, **library))
    with pytest.raises(cfia.BenchError, match=message) as error:
        cfia.corner_libraries(kit, cfia.corners("sky130")["ff_hot"])
    print(error.value)


def test_the_sky130_ff_hot_deck_loads_what_signoff_loads():
    """The kit's own library at ff_hot: low resistors and capacitors with fast transistors."""
    kit = kits.load("sky130")
    text = cfia.corner_libraries(kit, cfia.corners("sky130")["ff_hot"])
    names = [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]
    print(", ".join(names))
    assert "parameters_res_low.spice" in names and "parameters_cap_low.spice" in names
    assert "parameters_fet_ff.spice" in names and not any("nom" in name or "typical" in name for name in names)

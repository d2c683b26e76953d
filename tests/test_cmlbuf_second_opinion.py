import functools
import math
import re
import unittest

from tests import Folder, rppd_resistance
from thruvo import measure, sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, corners

CELL = "cmlbuf_x1"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL
SIGNOFF_RUN = ROOT / "build" / "signoff" / "central"
OUTPUTS = ("Y", "Y_N")

# The bench's load stage takes Y on A and Y_N on A_N
NEXT_PIN = {"Y": "A", "Y_N": "A_N"}

# Hand and bench swing must agree within this share, which a factor of 2 leaves
SWING_BAND = 0.10

# Hand and bench delay must agree within this share, which 2x and 0.5x leave. The cell
# is symmetric, so both edges have one hand figure.
DELAY_BAND = 0.35

# Span of the input capacitance run's sources, the cell's CML levels in central.toml
INPUT_SWING = 0.38

# W L Cox of one pair device, toxo = 2.2404 nm and epsroxo = 3.9 in the kit's
# sg13g2_moslv_mod.lib, and the band a pin's capacitance must fall in around it
GATE = 4e-6 * 0.13e-6 * 3.9 * 8.854e-12 / 2.2404e-9
GATE_BAND = 0.4

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# C_next is measured by a run of its own, apart from the characteriser's tables.
# Next stage's input: a cmlbuf_x1 with open outputs, as xload in the bench, driven by
# ideal ramps of opposite sense. The charge each source gives over an edge, over the
# span, is the pin's capacitance with the pair's gate-drain overlap at its Miller value.
INPUT_DECK = """vdd vdd 0 {{vdd}}
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias
va a 0 pulse({{vdd-{swing}}} {{vdd}} 1n 20p 20p 980p 4n)
van a_n 0 pulse({{vdd}} {{vdd-{swing}}} 1n 20p 20p 980p 4n)
xnext a a_n z z_n vbn vdd 0 cmlbuf_x1
.tran 1p 3n 0 1p
.control
set num_threads=1
run
meas tran q_a_rise integ i(va) from=0.9n to=1.9n
meas tran q_a_fall integ i(va) from=1.9n to=2.9n
meas tran q_a_n_fall integ i(van) from=0.9n to=1.9n
meas tran q_a_n_rise integ i(van) from=1.9n to=2.9n
let c_a_rise = -q_a_rise / {swing}
let c_a_fall = q_a_fall / {swing}
let c_a_n_rise = -q_a_n_rise / {swing}
let c_a_n_fall = q_a_n_fall / {swing}
print c_a_rise c_a_fall c_a_n_rise c_a_n_fall
.endc
.end
"""


def spice_number(word, where):
    """A number with an optional f, p, n or u suffix; anything else fails."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnu]?)", word, re.IGNORECASE)
    if not match:
        raise AssertionError(f"{where}: {word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def netlist_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def port_of(node):
    """The output a node of the extracted netlist belongs to, Y for Y and Y__..., or None.

    Magic names the pieces of a port's net PORT__label..., and Y_N__ does not start with Y__.
    """
    for port in OUTPUTS:
        if node == port or node.startswith(port + "__"):
            return port
    return None


def load_sizes(path):
    """w and l in um of the rppd on each output, from the netlist's device lines."""
    sizes = {}
    for line in netlist_lines(path):
        fields = line.split()
        if fields[0][0] not in "xX" or "rppd" not in [field.lower() for field in fields]:
            continue
        ports = {port_of(node) for node in fields[1:3]} - {None}
        if len(ports) != 1:
            raise AssertionError(f"{path}: {fields[0]} has no single output on its ends: {line}")
        (port,) = ports
        if port in sizes:
            raise AssertionError(f"{path}: a second rppd on {port}: {line}")
        params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" not in params or "l" not in params:
            raise AssertionError(f"{path}: {fields[0]} lacks w or l: {line}")

        # bends and multipliers would need a different hand figure
        for name, plain in (("b", 0), ("m", 1)):
            if name in params and spice_number(params[name], path) != plain:
                raise AssertionError(f"{path}: {fields[0]} has {name}={params[name]}, not {plain}")
        sizes[port] = (spice_number(params["w"], path) * 1e6, spice_number(params["l"], path) * 1e6)
    missing = [port for port in OUTPUTS if port not in sizes]
    if missing:
        raise AssertionError(f"{path}: no rppd on {', '.join(missing)}")
    return sizes


def output_capacitance(path):
    """Each output's capacitance in F, the sum of the capacitors from its net to any other.

    This is the extraction's wiring: the output net to the supplies, the tail, VBN, the
    inputs and the other output, each counted once as if its far end held still. It
    leaves out what the models hold: the pair's drain junctions and gate-drain overlap,
    and the little capacitance the rppd model keeps with postsim=1.
    """
    totals = {port: 0.0 for port in OUTPUTS}
    for line in netlist_lines(path):
        fields = line.split()
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise AssertionError(f"{path}: capacitor without a value: {line}")
        value = spice_number(fields[3], path)
        ends = [port_of(node) for node in fields[1:3]]
        for port in OUTPUTS:
            if ends.count(port) == 1:
                totals[port] += value
    missing = [port for port, total in totals.items() if not total > 0]
    if missing:
        raise AssertionError(f"{path}: no capacitor on {', '.join(missing)}")
    return totals


def extracted_netlists():
    """The cell's extracted netlist and that of cmlbias, which makes VBN in every deck here."""
    return [sim.cell_netlist(CELL, False), sim.cell_netlist("cmlbias", False)]


@functools.cache
def bench_figures():
    """The tran bench's figures on the extracted netlist, by corner, from the last sign-off run.

    Sign-off runs the same deck on the same netlist of signoff extract, and CI's unit
    stage comes after it, so the test reads its post.log in place of running it again.
    """
    found = {}
    for name in corners():
        path = SIGNOFF_RUN / "spec" / "cmlbuf_x1_tran" / name / "post.log"
        if not path.is_file():
            raise AssertionError(f"{path.relative_to(ROOT)} not found; run make signoff first")
        found[name] = sim.parse_figures(path.read_text(errors="replace"), str(path))
    return found


@functools.cache
def input_capacitance(name):
    """Capacitance of A and A_N in F at corner name, each the mean of its rise and fall."""
    folder = FOLDER / f"{name}-input"
    log = sim.run_deck(folder, f"{CELL} input capacitance; written by tests/test_cmlbuf_second_opinion.py",
                       corners()[name], extracted_netlists(), INPUT_DECK.format(swing=INPUT_SWING))
    values = dict(sim.parse_figures(log, folder / "ngspice.log"))
    found = {}
    for pin in NEXT_PIN.values():
        edges = [values.get(f"c_{pin.lower()}_{sense}") for sense in ("rise", "fall")]
        if not all(edge is not None and edge > 0 for edge in edges):
            raise AssertionError(f"{folder}: {pin} rise and fall capacitance {edges}, not two positive figures")
        found[pin] = sum(edges) / 2
    return found


def figures_of(rows, figure, count):
    values = [value for name, value in rows if name == figure]
    if len(values) != count:
        raise AssertionError(f"{len(values)} {figure} figures, not {count}")
    return values


def load_resistance(res):
    """Hand resistance of each output's load, from its size in the extracted netlist."""
    return {port: rppd_resistance(res, w, l) for port, (w, l) in load_sizes(sim.cell_netlist(CELL, False)).items()}


# Hand and bench delay with the measured C_total must agree within this share. It is under
# a third, so a ratio inside it leaves at 2x and at 0.5x.
TOTAL_DELAY_BAND = 0.25

# A held state must part Y and Y_N by at least this, half the input's span
STEERED = INPUT_SWING / 2

# Share by which |Z| at the pole may stray from R0 / sqrt(2), and the phase in degrees
# under which the sweep must begin
ONE_POLE_BAND = 0.15
START_PHASE = 1.0

# Levels of A and A_N in each held state of the DUT
STATES = {"high": ("vdd", f"vdd-{INPUT_SWING}"), "low": (f"vdd-{INPUT_SWING}", "vdd")}

# Y's admittance in one held state. The DUT's inputs sit on ideal sources, VBN comes from
# the bench's fixture, Y keeps its load and drives a second cell, and an AC current goes
# into Y.
#
# C_total is fitted at the pole, 1 / (2 pi f45 R0), with f45 where Y's impedance has
# turned 45 degrees and R0 its value at 1 MHz. Im(Y) / 2 pi f low down misleads: with Y's
# pair device on, Y reaches VBN's slow diode node through the tail, and that reading falls
# from 15.6 fF at 1 MHz to 10.5 fF at 2.6 GHz at tt (10.6 fF throughout with 1 uF on VBN).
# VBN holds still over a 25 ps edge, so f45 gives the RC the edge sees. pole_fit checks
# that |Z| is near R0 / sqrt(2) at f45, as for one pole.
ADMITTANCE_DECK = """vdd vdd 0 {{vdd}}
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias
va a 0 {{{a}}}
van a_n 0 {{{a_n}}}
xdut a a_n y y_n vbn vdd 0 cmlbuf_x1
xnext y y_n z z_n vbn vdd 0 cmlbuf_x1
iprobe 0 y dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let state = v(y) - v(y_n)
print state
ac dec 20 1meg 30g
let conductance = real(1 / v(y))
let susceptance = imag(1 / v(y))
wrdata admittance.txt conductance susceptance
.endc
.end
"""

# The tran bench's CML source, and the ideal steps between the CML levels that replace it.
# A is high from 0.6 to 2.6 ns, as the source makes it.
SOURCE_CELL = "xsrc in a_n a vbn vdd 0 cmos2cml_x1"
SOURCE_PULSE = "vin in 0 "
STEPS = (
    f"va a 0 pulse({{vdd-{INPUT_SWING}}} {{vdd}} 600p 2p 2p 1998p 4n)\n"
    f"van a_n 0 pulse({{vdd}} {{vdd-{INPUT_SWING}}} 600p 2p 2p 1998p 4n)"
)


def held_state(text, high, where):
    """Y - Y_N in V from a log's state figure, which must have A's sign and at least STEERED."""
    state = dict(sim.parse_figures(text, where)).get("state")
    if state is None:
        raise AssertionError(f"{where}: no state figure")
    if (state > 0) != high or abs(state) < STEERED:
        raise AssertionError(
            f"{where}: Y - Y_N is {state:.3f} V with A {'high' if high else 'low'}, not that way by {STEERED} V"
        )
    return state


def pole_fit(path):
    """R0 in Ohm, f45 in Hz and C_total in F of Y's node, from an admittance sweep.

    f45 lies on a straight line in log frequency between the samples around it.
    """
    data = measure.read_wrdata(path, ["frequency", "conductance", "susceptance"])
    frequency, conductance, susceptance = data["frequency"], data["conductance"], data["susceptance"]
    phases = [math.degrees(math.atan2(b, g)) for g, b in zip(conductance, susceptance)]
    if not (conductance[0] > 0 and 0 <= phases[0] < START_PHASE):
        raise AssertionError(f"{path}: the sweep starts at {phases[0]:.2f} degrees, not under {START_PHASE}")
    above = [index for index, phase in enumerate(phases) if phase >= 45]
    if not above:
        raise AssertionError(f"{path}: the impedance never turns 45 degrees")

    # f45 and |Y| there
    index = above[0]
    share = (45 - phases[index - 1]) / (phases[index] - phases[index - 1])
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    pole = math.exp(low + share * (high - low))
    magnitudes = [math.hypot(g, b) for g, b in zip(conductance[index - 1 : index + 1], susceptance[index - 1 : index + 1])]
    magnitude = magnitudes[0] + share * (magnitudes[1] - magnitudes[0])

    resistance = 1 / conductance[0]
    spread = magnitude * resistance / math.sqrt(2)
    if abs(spread - 1) > ONE_POLE_BAND:
        raise AssertionError(
            f"{path}: |Z| at {pole / 1e9:.2f} GHz is {spread:.3f} of R0 / sqrt(2), not one pole within {ONE_POLE_BAND}"
        )
    return resistance, pole, 1 / (2 * math.pi * pole * resistance)


@functools.cache
def total_capacitance(name):
    """(R0, f45, C_total) of Y in each held state at corner name."""
    found = {}
    for state, (a, a_n) in STATES.items():
        folder = FOLDER / f"{name}-ac-{state}"
        log = sim.run_deck(folder, f"{CELL} admittance of Y, A {state}; written by tests/test_cmlbuf_second_opinion.py",
                           corners()[name], extracted_netlists(), ADMITTANCE_DECK.format(a=a, a_n=a_n))
        held_state(log, state == "high", folder / "ngspice.log")
        found[state] = pole_fit(folder / "admittance.txt")
    return found


def step_body(body):
    """The tran bench's body with ideal CML steps on A and A_N in place of its source.

    Its comments go, since they describe the source.
    """
    lines = [line for line in body.splitlines() if not line.startswith("*")]
    sources = [index for index, line in enumerate(lines) if line.split() == SOURCE_CELL.split()]
    pulses = [index for index, line in enumerate(lines) if line.startswith(SOURCE_PULSE)]
    if len(sources) != 1 or len(pulses) != 1:
        raise AssertionError(
            f"the bench has {len(sources)} lines {SOURCE_CELL!r} and {len(pulses)} {SOURCE_PULSE.strip()!r}, not one each"
        )
    lines[sources[0]] = STEPS
    del lines[pulses[0]]
    return "\n".join(lines) + "\n"


@functools.cache
def step_figures(name):
    """The tran bench's figures at corner name on ideal CML steps, the extracted netlist."""
    (entry,) = sim.load_benches(CELL, ["cmlbuf_x1_tran"])
    folder = FOLDER / f"{name}-step"
    sim.run_deck(folder, f"{entry['name']} on ideal CML steps at {name}; written by tests/test_cmlbuf_second_opinion.py",
                 corners()[name], sim.bench_netlists(entry, sim.cell_netlist(CELL, False), "extracted"), step_body(sim.bench_body(entry["deck"])))
    return measure.measure(entry["name"], folder)


class HandSwing(unittest.TestCase):
    """Swing of each output on each edge against the tail current times that output's load."""

    def ratios(self):
        found = {}
        for name, corner in corners().items():
            rows = bench_figures()[name]
            swings = figures_of(rows, "swing_mv", 4)
            tail = sum(figures_of(rows, "tail_ua", 2)) / 2
            loads = load_resistance(corner.res)

            # swings in bench order: Y rise, Y fall, Y_N rise, Y_N fall
            for index, swing in enumerate(swings):
                port = OUTPUTS[index // 2]
                hand = tail * 1e-6 * loads[port] * 1e3
                found[(name, index)] = (swing, hand, swing / hand)
        return found

    def test_swing_is_tail_times_load(self):
        for (name, index), (swing, hand, ratio) in self.ratios().items():
            with self.subTest(corner=name, swing=index):
                self.assertAlmostEqual(ratio, 1.0, delta=SWING_BAND,
                                       msg=f"{name} swing {index}: {swing:.1f} mV, hand {hand:.1f} mV")

    def test_band_catches_a_factor_of_two(self):
        for (name, index), (_, _, ratio) in self.ratios().items():
            for wrong in (ratio * 2, ratio / 2):
                self.assertGreater(abs(wrong - 1.0), SWING_BAND, msg=f"{name} swing {index}, ratio {ratio:.3f}")

    def test_hand_resistance_of_each_corner(self):
        # 260 and 286 Ohm per square, 3.5 um over 0.506 um, and 2 times 70 Ohm
        self.assertAlmostEqual(rppd_resistance("typ", 0.5, 3.5), 260 * 3.5 / 0.506 + 140, places=6)
        self.assertAlmostEqual(rppd_resistance("wcs", 0.5, 3.5), 286 * 3.5 / 0.506 + 140, places=6)


class HandDelay(unittest.TestCase):
    """Delay of each edge against ln 2 R (C_out + C_next), a step into the output's RC.

    A step steers the whole tail at once, and Y and Y_N then move as exponentials of
    nearly one time constant, whose difference crosses zero at ln 2 RC. The bench is
    slower on three counts: its source, a cmos2cml_x1, gives finite edges in two steps,
    so the pair steers the tail over part of the edge; the pair's drain junctions add to
    C_out; and its gate-drain overlap, swung the other way by the gate, adds twice over.
    Y and Y_N differ by 0.5 fF, and the crossing of their two exponentials is within
    0.1% of ln 2 times their mean time constant.
    """

    def ratios(self):
        capacitance = output_capacitance(sim.cell_netlist(CELL, False))
        found = {}
        for name, corner in corners().items():
            loads = load_resistance(corner.res)
            following = input_capacitance(name)
            constants = [loads[port] * (capacitance[port] + following[NEXT_PIN[port]]) for port in OUTPUTS]
            hand = math.log(2) * sum(constants) / len(constants) * 1e12
            for edge, delay in zip(("rise", "fall"), figures_of(bench_figures()[name], "delay_ps", 2)):
                found[(name, edge)] = (delay, hand, delay / hand)
        return found

    @unittest.expectedFailure
    def test_delay_is_ln2_rc(self):
        for (name, edge), (delay, hand, ratio) in self.ratios().items():
            with self.subTest(corner=name, edge=edge):
                self.assertAlmostEqual(ratio, 1.0, delta=DELAY_BAND,
                                       msg=f"{name} {edge}: {delay:.1f} ps, hand {hand:.1f} ps")

    # A halved bench delay lands inside the band while the hand figure is near half the bench's
    @unittest.expectedFailure
    def test_band_catches_a_factor_of_two(self):
        for (name, edge), (delay, hand, ratio) in self.ratios().items():
            for wrong in (ratio * 2, ratio / 2):
                self.assertGreater(abs(wrong - 1.0), DELAY_BAND,
                                   msg=f"{name} {edge}: {delay:.1f} ps, hand {hand:.1f} ps, ratio {ratio:.3f}")

    def test_input_capacitance_near_the_gate(self):
        # the channel's share of W L Cox, the overlaps and the wiring
        for name in corners():
            for pin, value in input_capacitance(name).items():
                with self.subTest(corner=name, pin=pin):
                    self.assertAlmostEqual(value / GATE, 1.0, delta=GATE_BAND,
                                           msg=f"{name} {pin}: {value * 1e15:.2f} fF, gate {GATE * 1e15:.2f} fF")

    def test_both_pins_alike(self):
        for name in corners():
            found = input_capacitance(name)
            self.assertAlmostEqual(found["A"] / found["A_N"], 1.0, delta=0.02,
                                   msg=f"{name}: A {found['A'] * 1e15:.3f} fF, A_N {found['A_N'] * 1e15:.3f} fF")


class HandDelayWithDevices(unittest.TestCase):
    """Delay of each edge against ln 2 R_load C_total, C_total being all of Y's capacitance.

    C_total is the mean of Y's two held states, since each edge passes through both. The
    bench's delay is compared, and that of the same bench on ideal CML steps.
    """

    def hand(self, name):
        fits = total_capacitance(name)
        capacitance = sum(fit[2] for fit in fits.values()) / len(fits)
        return math.log(2) * load_resistance(corners()[name].res)["Y"] * capacitance * 1e12

    def ratios(self, figures):
        found = {}
        for name in corners():
            hand = self.hand(name)
            for edge, delay in zip(("rise", "fall"), figures_of(figures(name), "delay_ps", 2)):
                found[(name, edge)] = (delay, hand, delay / hand)
        return found

    def check_delays(self, figures):
        for (name, edge), (delay, hand, ratio) in self.ratios(figures).items():
            with self.subTest(corner=name, edge=edge):
                self.assertAlmostEqual(ratio, 1.0, delta=TOTAL_DELAY_BAND,
                                       msg=f"{name} {edge}: {delay:.1f} ps, hand {hand:.1f} ps")

    def check_band(self, figures):
        for (name, edge), (delay, hand, ratio) in self.ratios(figures).items():
            for wrong in (ratio * 2, ratio / 2):
                self.assertGreater(abs(wrong - 1.0), TOTAL_DELAY_BAND,
                                   msg=f"{name} {edge}: {delay:.1f} ps, hand {hand:.1f} ps, ratio {ratio:.3f}")

    # The hand figure is 0.57 to 0.63 of the bench's delay
    @unittest.expectedFailure
    def test_bench_delay_is_ln2_r_c_total(self):
        self.check_delays(lambda name: bench_figures()[name])

    # The hand figure is 0.79 to 0.82 of the step's delay, over the band on the rises
    @unittest.expectedFailure
    def test_step_delay_is_ln2_r_c_total(self):
        self.check_delays(step_figures)

    # A halved bench delay lands inside the band while the hand figure is near 0.6 of the bench's
    @unittest.expectedFailure
    def test_band_catches_a_factor_of_two_on_the_bench(self):
        self.check_band(lambda name: bench_figures()[name])

    def test_band_catches_a_factor_of_two_on_the_step(self):
        self.check_band(step_figures)

    def test_band_leaves_a_factor_of_two_at_its_edges(self):
        for ratio in (1 - TOTAL_DELAY_BAND, 1 + TOTAL_DELAY_BAND):
            for wrong in (ratio * 2, ratio / 2):
                self.assertGreater(abs(wrong - 1.0), TOTAL_DELAY_BAND, msg=f"ratio {ratio}, wrong {wrong}")

    def test_total_exceeds_the_wiring(self):
        wiring = output_capacitance(sim.cell_netlist(CELL, False))["Y"]
        for name in corners():
            for state, (_, _, capacitance) in total_capacitance(name).items():
                with self.subTest(corner=name, state=state):
                    self.assertGreater(capacitance, wiring,
                                       msg=f"{name} A {state}: {capacitance * 1e15:.2f} fF, wiring {wiring * 1e15:.2f} fF")


NETLIST = """* two loads, one each way round
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS
X8 Y__label6xt0 VDD__label1xt2 VDD__label1xt0 rppd l=3.5u w=0.5u b=0 postsim=1
X16 VDD__label1xt1 Y_N__label5xt1 VDD__label1xt0 rppd
+ l=2u w=0.6u b=0 postsim=1
Cw0 Y__label6xn0 VSS 1e-15
Cw1 Y Y_N__label5xt0 2f
Cw2 Y_N__label5xt1 VDD 3e-15
Cw3 Y__label6xn0 Y__label6xt1 5e-15
Cw4 A__label3xt0 VSS 7e-15
.ends cmlbuf_x1
"""


class Parsing(Folder):
    def write(self, text):
        path = self.folder / "cmlbuf_x1.spice"
        path.write_text(text)
        return path

    def test_size_of_each_load(self):
        sizes = load_sizes(self.write(NETLIST))
        self.assertEqual(sizes, {"Y": (0.5, 3.5), "Y_N": (0.6, 2.0)})

    def test_capacitance_of_each_output(self):
        # Cw3 lies inside Y's net, and Y_N__ is no piece of Y
        found = output_capacitance(self.write(NETLIST))
        self.assertAlmostEqual(found["Y"], 3e-15, delta=1e-21)
        self.assertAlmostEqual(found["Y_N"], 5e-15, delta=1e-21)

    def test_missing_and_garbled_loads_fail(self):
        cases = {
            "no rppd on Y_N": NETLIST.replace(" rppd\n", " rpnd\n"),
            "not a number": NETLIST.replace("w=0.5u", "w=0.5q"),
            "lacks w or l": NETLIST.replace(" l=3.5u", ""),
            "a second rppd on Y": NETLIST.replace("Y_N__label5xt1 VDD__label1xt0", "Y__label5xt1 VDD__label1xt0"),
            "b=1, not 0": NETLIST.replace("b=0 postsim=1\nX16", "b=1 postsim=1\nX16"),
        }
        for message, text in cases.items():
            with self.subTest(case=message), self.assertRaisesRegex(AssertionError, message):
                load_sizes(self.write(text))

    def test_missing_and_garbled_capacitors_fail(self):
        cases = {
            "no capacitor on Y_N": NETLIST.replace("Cw1 Y Y_N__label5xt0", "Cw1 Y VSS").replace("Cw2 Y_N__label5xt1", "Cw2 A"),
            "not a number": NETLIST.replace("3e-15", "3x-15"),
            "without a value": NETLIST.replace("VSS 1e-15", "VSS"),
        }
        for message, text in cases.items():
            with self.subTest(case=message), self.assertRaisesRegex(AssertionError, message):
                output_capacitance(self.write(text))

    def test_missing_netlist_fails(self):
        with self.assertRaises(FileNotFoundError):
            load_sizes(self.folder / "nothing.spice")


class PoleFitting(Folder):
    def write(self, rows, header="frequency conductance susceptance"):
        path = self.folder / "admittance.txt"
        path.write_text(header + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
        return path

    def one_pole(self, resistance, capacitance, start=1e6, stop=30e9):
        count = round(20 * math.log10(stop / start))
        frequencies = [start * 10 ** (step / 20) for step in range(count + 1)]
        return [(f, 1 / resistance, 2 * math.pi * f * capacitance) for f in frequencies]

    def turning(self, share):
        # 30 degrees, then exactly 45 with |Y| = share * sqrt(2) / R0
        conductance = 5e-4
        return [(1e6, conductance, conductance * 1e-4),
                (4e9, conductance * share, conductance * share * math.tan(math.radians(30))),
                (6e9, conductance * share, conductance * share)]

    def test_one_pole_is_recovered(self):
        resistance, pole, capacitance = pole_fit(self.write(self.one_pole(2000, 10e-15)))
        self.assertAlmostEqual(resistance, 2000, delta=1e-6)
        self.assertAlmostEqual(pole, 1 / (2 * math.pi * 2000 * 10e-15), delta=1e6)
        self.assertAlmostEqual(capacitance / 10e-15, 1.0, delta=1e-3)

    def test_one_pole_band_on_each_side(self):
        for share in (1 - ONE_POLE_BAND + 0.01, 1 + ONE_POLE_BAND - 0.01):
            with self.subTest(share=share):
                self.assertAlmostEqual(pole_fit(self.write(self.turning(share)))[1], 6e9, delta=1)
        for share in (1 - ONE_POLE_BAND - 0.01, 1 + ONE_POLE_BAND + 0.01):
            with self.subTest(share=share), self.assertRaisesRegex(AssertionError, "not one pole"):
                pole_fit(self.write(self.turning(share)))

    def test_sweep_must_start_under_the_pole(self):
        # a tenth of the pole is 5.7 degrees
        rows = self.one_pole(2000, 10e-15, start=1 / (2 * math.pi * 2000 * 10e-15) / 10)
        with self.assertRaisesRegex(AssertionError, "not under"):
            pole_fit(self.write(rows))

    def test_sweep_must_reach_the_pole(self):
        with self.assertRaisesRegex(AssertionError, "never turns"):
            pole_fit(self.write(self.one_pole(2000, 10e-15, stop=3e9)))

    def test_missing_and_garbled_sweeps_fail(self):
        path = self.write(self.one_pole(2000, 10e-15))
        text = path.read_text()
        cases = {
            "does not parse": text.replace("e+06", "x+06", 1),
            "has columns": text.replace("conductance susceptance", "g b", 1),
            "not found": None,
        }
        for message, spoiled in cases.items():
            path.unlink(missing_ok=True)
            if spoiled is not None:
                path.write_text(spoiled)
            with self.subTest(case=message), self.assertRaisesRegex(ThruvoError, message):
                pole_fit(path)

    def test_held_state_in_both_senses(self):
        self.assertEqual(held_state("state = 3.8e-01\n", True, "log"), 0.38)
        self.assertEqual(held_state("state = -3.8e-01\n", False, "log"), -0.38)
        for text, high in (("state = -3.8e-01\n", True), ("state = 3.8e-01\n", False)):
            with self.subTest(text=text, high=high), self.assertRaisesRegex(AssertionError, "not that way"):
                held_state(text, high, "log")

    def test_held_state_just_past_steered(self):
        self.assertGreater(held_state(f"state = {STEERED + 0.001}\n", True, "log"), 0)
        with self.assertRaisesRegex(AssertionError, "not that way"):
            held_state(f"state = {STEERED - 0.001}\n", True, "log")

    def test_missing_and_garbled_state_fail(self):
        with self.assertRaisesRegex(AssertionError, "no state"):
            held_state("other = 1\n", True, "log")
        with self.assertRaisesRegex(ThruvoError, "not a number"):
            held_state("state = high\n", True, "log")


BODY = """* xsrc, a cmos2cml_x1, makes the CML pair
vdd vdd 0 {vdd}
vin in 0 pulse({vdd} 0 600p 20p 20p 1980p 4n)
xsrc in a_n a vbn vdd 0 cmos2cml_x1
xdut a a_n y y_n vbn vdut 0 cmlbuf_x1
"""


class StepBody(unittest.TestCase):
    def test_source_becomes_two_steps(self):
        body = step_body(BODY)
        self.assertNotIn("cmos2cml_x1", body)
        self.assertNotIn("vin in", body)
        self.assertIn(f"va a 0 pulse({{vdd-{INPUT_SWING}}} {{vdd}} 600p 2p", body)
        self.assertIn(f"van a_n 0 pulse({{vdd}} {{vdd-{INPUT_SWING}}} 600p 2p", body)
        self.assertIn("xdut a a_n y y_n vbn vdut 0 cmlbuf_x1", body)

    def test_missing_or_second_source_fails(self):
        cases = {
            "0 lines": BODY.replace("xsrc in a_n a", "xsrc in a a_n"),
            "2 lines": BODY + SOURCE_CELL + "\n",
            "0 'vin in 0'": BODY.replace("vin in 0", "vin in2 0"),
        }
        for message, body in cases.items():
            with self.subTest(case=message), self.assertRaisesRegex(AssertionError, message):
                step_body(body)


if __name__ == "__main__":
    unittest.main()

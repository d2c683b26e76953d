import functools
import unittest

from thruvo import datasheet, liberty, measure, sim
from thruvo.kit import ROOT, corners

CELL = "inv_ref"
FOLDER = ROOT / "build" / "sim" / "second_opinion"
BAND = 0.35

# The hand edges differ by less than BAND, so a swap shows only in their ratio
RATIO_BAND = 0.15

# output ramp of the charge run, and its rise and fall windows
RAMP = 100e-12
WINDOW = 500e-12


def devices():
    """Model and parameters of each transistor of the schematic, by model name."""
    found = {}
    for line in sim.cell_netlist(CELL, schematic=True).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5:
            found[fields[5]] = " ".join(fields[5:])
    return found["sg13_lv_nmos"], found["sg13_lv_pmos"]


def bench(name):
    (entry,) = sim.load_benches(CELL, [name])
    return entry


def run(name, body):
    corner = corners()["tt"]
    folder = FOLDER / name
    log = sim.run_deck(folder, f"{name} at tt; written by tests/test_second_opinion.py", corner,
                       sim.cell_netlist(CELL, schematic=True), body)
    return folder, dict(sim.parse_figures(log, folder / "ngspice.log"))


def tran_body(drop, add):
    """The FO4 bench body without the instances and sources named in drop, with lines added."""
    lines = sim.bench_body(bench("inv_ref_tran")["deck"]).splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0] in drop)]
    missing = set(drop) - {line.split()[0] for line in lines if line.split()}
    if missing:
        raise AssertionError(f"the FO4 bench has no {', '.join(sorted(missing))}")
    return "\n".join(add + kept) + "\n"


class Threshold(unittest.TestCase):
    def test_threshold_against_tied_inverter(self):
        corner = corners()["tt"]
        figures = dict(sim.run_bench(bench("inv_ref_dc"), corner, sim.cell_netlist(CELL, True),
                                     FOLDER / "dc", "schematic"))
        _, tied = run("tied", "\n".join([
            "xdut a a vdd 0 inv_ref",
            "vdd vdd 0 {vdd}",
            ".op",
            ".control",
            "set num_threads=1",
            "run",
            "let vm = v(a)",
            "print vm",
            ".endc",
            ".end",
        ]))
        ratio = tied["vm"] / corner.vdd
        print(f"\nthreshold at tt: transfer curve {figures['vm_ratio']:.5f}, input tied to output {ratio:.5f} of VDD")
        self.assertAlmostEqual(figures["vm_ratio"], ratio, delta=0.01 * ratio)


@functools.cache
def device_points():
    """Each device's Vt at Vgs = Vds = VDD / 2 and its saturation current at Vgs = Vds = VDD."""
    nmos, pmos = devices()
    _, values = run("points", "\n".join([
        f"xn mid mid 0 0 {nmos}",
        f"xp mid mid vdd vdd {pmos}",
        "vmid mid 0 {vdd/2}",
        f"xnsat dn vdd 0 0 {nmos}",
        "vdn dn 0 {vdd}",
        f"xpsat dp 0 vdd vdd {pmos}",
        "vdp dp 0 0",
        "vdd vdd 0 {vdd}",
        ".op",
        ".control",
        "set num_threads=1",
        "run",
        "let vth_n = @n.xn.nsg13_lv_nmos[vth]",
        "let vth_p = @n.xp.nsg13_lv_pmos[vth]",
        "let idsat_n = -i(vdn)",
        "let idsat_p = i(vdp)",
        "print vth_n vth_p idsat_n idsat_p",
        ".endc",
        ".end",
    ]))
    return values


class HandThreshold(unittest.TestCase):
    """Vm = (Vtn + s (VDD - |Vtp|)) / (1 + s), both devices velocity saturated at Vm.

    With I = K (Vgs - Vt) in saturation, s = K_p / K_n, and each K is I_dsat / (VDD - |Vt|).
    Vt is the model's own at Vgs = Vds = VDD / 2, I_dsat at Vgs = Vds = VDD.
    """

    BAND = 0.05

    def test_threshold_against_hand(self):
        corner = corners()["tt"]
        values = device_points()
        vdd = corner.vdd
        k_n = values["idsat_n"] / (vdd - values["vth_n"])
        k_p = values["idsat_p"] / (vdd - abs(values["vth_p"]))
        ratio = k_p / k_n
        hand = (values["vth_n"] + ratio * (vdd - abs(values["vth_p"]))) / (1 + ratio) / vdd
        figures = dict(sim.run_bench(bench("inv_ref_dc"), corner, sim.cell_netlist(CELL, True),
                                     FOLDER / "dc_hand", "schematic"))
        print(
            f"\nhand threshold at tt: Vtn {values['vth_n']:.3f} V, |Vtp| {abs(values['vth_p']):.3f} V,"
            f" I_dsat {values['idsat_n'] * 1e6:.1f} and {values['idsat_p'] * 1e6:.1f} uA, K_p/K_n {ratio:.3f},"
            f" Vm {hand:.4f} of VDD against {figures['vm_ratio']:.4f} from the transfer curve"
        )
        self.assertLess(abs(figures["vm_ratio"] / hand - 1), self.BAND)


class HandDelay(unittest.TestCase):
    """t = 0.69 R_eq C_load per edge, R_eq = (3/4) VDD / I_dsat of the pulling device.

    C_load is the charge that node y takes from an ideal 0 to VDD ramp, over VDD, with the four
    loads and their own fanout attached, and the DUT's two transistors held off for their drain
    junctions and overlaps. The Miller doubling of the DUT's own overlaps is left out.
    """

    @classmethod
    def setUpClass(cls):
        corner = corners()["tt"]
        cls.vdd = corner.vdd
        nmos, pmos = devices()

        current = device_points()
        cls.idsat_n, cls.idsat_p = current["idsat_n"], current["idsat_p"]
        cls.r_n = 0.75 * cls.vdd / cls.idsat_n
        cls.r_p = 0.75 * cls.vdd / cls.idsat_p

        # charge into y: ramp up at 100 ps, down at 600 ps
        control = [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
            "run",
            "wrdata charge.txt i(vy)",
            ".endc",
            ".end",
        ]
        body = tran_body(
            ["vin", "vdut", "xshape", "xside1", "xside2", "xside3", "xdut"],
            [
                f"vy y 0 pwl(0 0 100p 0 {100e-12 + RAMP:g} {{vdd}} 600p {{vdd}} {600e-12 + RAMP:g} 0 1n 0)",
                f"xoffn y 0 0 0 {nmos}",
                f"xoffp y vdd vdd vdd {pmos}",
            ],
        )
        body = body[: body.index(".control")] + "\n".join(control) + "\n"
        folder, _ = run("charge", body)
        data = measure.read_wrdata(folder / "charge.txt", ["time", "i(vy)"])
        time, current = data["time"], data["i(vy)"]
        rise = [(t, i) for t, i in zip(time, current) if t <= WINDOW]
        fall = [(t, i) for t, i in zip(time, current) if t >= WINDOW]
        cls.c_rise = -measure.integral(*zip(*rise)) / cls.vdd
        cls.c_fall = measure.integral(*zip(*fall)) / cls.vdd

        cls.hand_hl = 0.69 * cls.r_n * cls.c_fall
        cls.hand_lh = 0.69 * cls.r_p * cls.c_rise

        # the FO4 bench as signoff runs it, and the same with an ideal 1 ps step at the DUT input
        cls.fo4 = dict(sim.run_bench(bench("inv_ref_tran"), corner, sim.cell_netlist(CELL, True),
                                     FOLDER / "fo4", "schematic"))
        step = tran_body(
            ["vin", "xshape", "xside1", "xside2", "xside3"],
            ["vin a 0 pulse({vdd} 0 100p 1p 1p 499p 1n)"],
        )
        folder, _ = run("step", step)
        cls.step = dict(measure.tran_bench(folder))

        print(
            f"\nhand delay at tt, VDD = {cls.vdd:g} V"
            f"\n  I_dsat nmos {cls.idsat_n * 1e6:.1f} uA, pmos {cls.idsat_p * 1e6:.1f} uA"
            f"\n  R_eq nmos {cls.r_n:.0f} Ohm, pmos {cls.r_p:.0f} Ohm"
            f"\n  C_load rising {cls.c_rise * 1e15:.2f} fF, falling {cls.c_fall * 1e15:.2f} fF ({RAMP * 1e12:g} ps ramp)"
            f"\n  hand tphl {cls.hand_hl * 1e12:.1f} ps, tplh {cls.hand_lh * 1e12:.1f} ps"
            f"\n  step input tphl {cls.step['tphl_ps']:.1f} ps, tplh {cls.step['tplh_ps']:.1f} ps"
            f"\n  FO4 bench tphl {cls.fo4['tphl_ps']:.1f} ps, tplh {cls.fo4['tplh_ps']:.1f} ps"
        )

    def misses(self, measured):
        """Edges outside the band of the hand delay, and an edge ratio outside its own band."""
        found = []
        for edge, hand in [("tphl_ps", self.hand_hl), ("tplh_ps", self.hand_lh)]:
            error = measured[edge] / (hand * 1e12) - 1
            if abs(error) > BAND:
                found.append(f"{edge} {measured[edge]:.1f} ps is {error:+.0%} off the hand {hand * 1e12:.1f} ps")
        ratio = measured["tplh_ps"] / measured["tphl_ps"]
        error = ratio / (self.hand_lh / self.hand_hl) - 1
        if abs(error) > RATIO_BAND:
            found.append(f"tplh/tphl {ratio:.2f} is {error:+.0%} off the hand {self.hand_lh / self.hand_hl:.2f}")
        return found

    def test_fo4_delay_with_input_slope(self):
        # ramp input: t = sqrt(t_step^2 + (t_in / 2)^2), t_in the 0 to 100% input edge
        # taken as the 10% to 90% edge over 0.8; the input rise makes the output fall
        ramp_rise = self.fo4["input_slew_rise_ps"] / 0.8 * 1e-12
        ramp_fall = self.fo4["input_slew_fall_ps"] / 0.8 * 1e-12
        hand_hl = (self.hand_hl ** 2 + (ramp_rise / 2) ** 2) ** 0.5
        hand_lh = (self.hand_lh ** 2 + (ramp_fall / 2) ** 2) ** 0.5
        print(
            f"\n  FO4 input edges, 0 to 100%: rise {ramp_rise * 1e12:.1f} ps, fall {ramp_fall * 1e12:.1f} ps"
            f"\n  hand with input slope: tphl {hand_hl * 1e12:.1f} ps, tplh {hand_lh * 1e12:.1f} ps"
        )
        for edge, hand in [("tphl_ps", hand_hl), ("tplh_ps", hand_lh)]:
            with self.subTest(edge=edge):
                error = self.fo4[edge] / (hand * 1e12) - 1
                self.assertLess(abs(error), BAND, f"{edge} {self.fo4[edge]:.1f} ps against hand {hand * 1e12:.1f} ps")

    def test_step_input_delay(self):
        self.assertEqual(self.misses(self.step), [])

    @unittest.expectedFailure
    def test_fo4_delay(self):
        # known miss: 0.69 R C is a step-input delay, and the FO4 input edge adds 60 to 130% at tt
        self.assertEqual(self.misses(self.fo4), [])

    def test_bands_catch_a_swap_and_a_factor_of_two(self):
        swapped = {"tphl_ps": self.step["tplh_ps"], "tplh_ps": self.step["tphl_ps"]}
        doubled = {edge: 2 * self.step[edge] for edge in ("tphl_ps", "tplh_ps")}
        for name, case in [("swapped", swapped), ("doubled", doubled)]:
            with self.subTest(case=name):
                self.assertTrue(self.misses(case))


class LibertyFO4(unittest.TestCase):
    """The committed typical Liberty's FO4 point against the FO4 bench on the extracted netlist.

    Both come from ngspice on the same netlist, so the edges should agree closely. The
    Liberty drives a straight ramp into a load of four pin capacitances, while the bench
    drives a real edge from a shaping inverter into four real inverters.
    """

    DELAY_BAND = 0.15
    TRANSITION_BAND = 0.15

    # A swap moves the rise/fall ratio of the transitions from 1.34 to 0.75
    RATIO_BAND = 0.10

    # Approximation: a straight edge spends 0.6 of its full swing between 20% and 80%
    # and 0.8 between 10% and 90%. A real edge has slower tails, so this understates
    # the bench's 10% to 90% slew.
    SLEW_FACTOR = 0.6 / 0.8

    @classmethod
    def setUpClass(cls):
        corner = corners()["tt"]
        cls.library = liberty.LIB / f"{liberty.library_name(corner)}.lib"
        cls.predicted = datasheet.figures(cls.library, CELL)
        cls.bench = dict(sim.run_bench(bench("inv_ref_tran"), corner, sim.cell_netlist(CELL, schematic=False),
                                       FOLDER / "fo4_extracted", "extracted"))
        print(
            f"\nLiberty FO4 point against the FO4 bench at tt, extracted ({cls.library.name})"
            f"\n  Liberty load {cls.predicted['fo4_load_ff']:.2f} fF"
            f"\n  rise delay: Liberty {cls.predicted['fo4_rise_delay_ps']:.1f} ps, bench tplh {cls.bench['tplh_ps']:.1f} ps"
            f"\n  fall delay: Liberty {cls.predicted['fo4_fall_delay_ps']:.1f} ps, bench tphl {cls.bench['tphl_ps']:.1f} ps"
            f"\n  rise transition 20-80%: Liberty {cls.predicted['fo4_rise_transition_ps']:.1f} ps,"
            f" bench {cls.bench['slew_rise_ps'] * cls.SLEW_FACTOR:.1f} ps ({cls.bench['slew_rise_ps']:.1f} ps 10-90%)"
            f"\n  fall transition 20-80%: Liberty {cls.predicted['fo4_fall_transition_ps']:.1f} ps,"
            f" bench {cls.bench['slew_fall_ps'] * cls.SLEW_FACTOR:.1f} ps ({cls.bench['slew_fall_ps']:.1f} ps 10-90%)"
            f"\n  bench input edges 10-90%: rise {cls.bench['input_slew_rise_ps']:.1f} ps,"
            f" fall {cls.bench['input_slew_fall_ps']:.1f} ps"
        )

    def pairs(self, measured):
        """(figure, predicted, bench) for each edge: delays, then transitions in 20% to 80% terms."""
        delays = [
            ("rise delay", self.predicted["fo4_rise_delay_ps"], measured["tplh_ps"]),
            ("fall delay", self.predicted["fo4_fall_delay_ps"], measured["tphl_ps"]),
        ]
        transitions = [
            ("rise transition", self.predicted["fo4_rise_transition_ps"], measured["slew_rise_ps"] * self.SLEW_FACTOR),
            ("fall transition", self.predicted["fo4_fall_transition_ps"], measured["slew_fall_ps"] * self.SLEW_FACTOR),
        ]
        return delays, transitions

    def misses(self, measured):
        """Misses by kind: each edge against its own, and the ratio of the transitions."""
        delays, transitions = self.pairs(measured)
        found = {"delay": [], "transition": [], "ratio": []}
        for kind, pairs, band in (("delay", delays, self.DELAY_BAND), ("transition", transitions, self.TRANSITION_BAND)):
            for name, predicted, seen in pairs:
                error = seen / predicted - 1
                if abs(error) > band:
                    found[kind].append(f"{name}: bench {seen:.1f} ps is {error:+.0%} off the Liberty's {predicted:.1f} ps")
        predicted = self.predicted["fo4_rise_transition_ps"] / self.predicted["fo4_fall_transition_ps"]
        seen = measured["slew_rise_ps"] / measured["slew_fall_ps"]
        error = seen / predicted - 1
        if abs(error) > self.RATIO_BAND:
            found["ratio"].append(f"rise/fall transition: bench {seen:.3f} is {error:+.1%} off the Liberty's {predicted:.3f}")
        return found

    def test_delays(self):
        self.assertEqual(self.misses(self.bench)["delay"], [])

    @unittest.expectedFailure
    def test_transitions(self):
        # known miss, measured at commit 3e9bb91: the bench's 10% to 90% slews times 0.75 are
        # 33% over the Liberty's rise transition and 30% over its fall transition. Read off the
        # bench's own wave, its 20% to 80% edges are 60.3 and 51.7 ps, 0.55 and 0.64 of its
        # 10% to 90% edges, so the straight-edge factor is most of the miss.
        self.assertEqual(self.misses(self.bench)["transition"], [])

    def test_transition_ratio(self):
        self.assertEqual(self.misses(self.bench)["ratio"], [])

    def bench_wave_misses(self):
        """Misses with the bench's own output edges between 20% and 80%, so no conversion factor."""
        data = measure.read_wrdata(FOLDER / "fo4_extracted" / "tran.txt",
                                   ["time", "v(a)", "v(y)", "v(vdut)", "i(vdut)"])
        vdd = measure.supply(data["v(vdut)"], "v(vdut)")
        edges = dict(measure.slews(data["time"], data["v(y)"], 0.2 * vdd, 0.8 * vdd))
        measured = dict(self.bench, slew_rise_ps=edges["rise"] * 1e12 / self.SLEW_FACTOR,
                        slew_fall_ps=edges["fall"] * 1e12 / self.SLEW_FACTOR)
        print(f"\n  bench 20-80%: rise {edges['rise'] * 1e12:.1f} ps, fall {edges['fall'] * 1e12:.1f} ps")
        return self.misses(measured)

    def test_transitions_on_the_bench_wave(self):
        self.assertEqual(self.bench_wave_misses()["transition"], [])

    @unittest.expectedFailure
    def test_transition_ratio_on_the_bench_wave(self):
        # known miss: the bench's rise over fall transition, 20% to 80%, is 1.168 against the
        # Liberty's 1.341 at its FO4 point, 12.9% under, outside the 10% band. The bench's
        # input edge is not the FO4 fixed point (its input rises in 71.8 ps between 20% and
        # 80% against the Liberty's 62.6 ps); that it causes the miss is not shown.
        self.assertEqual(self.bench_wave_misses()["ratio"], [])

    def test_bands_catch_a_swap_and_a_factor_of_two(self):
        # a bench that matches the Liberty exactly, then the same doubled and with its edges swapped
        matching = {
            "tplh_ps": self.predicted["fo4_rise_delay_ps"],
            "tphl_ps": self.predicted["fo4_fall_delay_ps"],
            "slew_rise_ps": self.predicted["fo4_rise_transition_ps"] / self.SLEW_FACTOR,
            "slew_fall_ps": self.predicted["fo4_fall_transition_ps"] / self.SLEW_FACTOR,
        }
        self.assertEqual(self.misses(matching), {"delay": [], "transition": [], "ratio": []})
        doubled = {name: 2 * value for name, value in matching.items()}
        swapped = {"tplh_ps": matching["tphl_ps"], "tphl_ps": matching["tplh_ps"],
                   "slew_rise_ps": matching["slew_fall_ps"], "slew_fall_ps": matching["slew_rise_ps"]}
        for name, case, kinds in [("doubled", doubled, ("delay", "transition")),
                                  ("swapped", swapped, ("transition", "ratio"))]:
            found = self.misses(case)
            for kind in kinds:
                with self.subTest(case=name, kind=kind):
                    self.assertTrue(found[kind])


if __name__ == "__main__":
    unittest.main()

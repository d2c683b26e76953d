import functools
import re
import unittest
from concurrent.futures import ThreadPoolExecutor

from thruvo import measure, sim
from thruvo.kit import ROOT, corners

CELL = "cmos2cml_x2"
BENCH = "cmos2cml_x2_tran"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL
SIGNOFF_RUN = ROOT / "build" / "signoff" / "core"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"

# Bench and hand skew must agree within this share, which a factor of 2 leaves
SKEW_BAND = 0.25

# Oxide capacitance per area, toxo = 2.2404 nm and epsroxo = 3.9 in the kit's
# sg13g2_moslv_mod.lib
OXIDE = 3.9 * 8.854e-12 / 2.2404e-9

# The skew is A's crossing of VDD/2 less AN's, so on each edge it is minus the delay of
# the inverter XMIN and XMIP. By hand, that inverter alone: its devices as the CDL sizes
# them, a linear ramp on A with A's 10% to 90% time in the bench, and a capacitor of
# XMB's whole oxide, W L Cox, as its load. The full oxide stands in for the gate's
# Miller and overlap charge, which the hand figure does not take apart.
INVERTER_DECK = """va a 0 pwl(0 0 {rise_start} 0 {rise_end} {{vdd}} {fall_start} {{vdd}} {fall_end} 0)
vdd vdd 0 {{vdd}}
xmin an a 0 0 sg13_lv_nmos {nmos}
xmip an a vdd vdd sg13_lv_pmos {pmos}
cload an 0 {load}
.tran 0.2p 4n 0 0.2p
.control
set num_threads=1
run
meas tran rise_delay trig v(a) val={half} rise=1 targ v(an) val={half} fall=1
meas tran fall_delay trig v(a) val={half} fall=1 targ v(an) val={half} rise=1
.endc
.end
"""


def devices():
    """Parameters of each device line of the CDL by name, as written."""
    found = {}
    for line in CDL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            found[fields[0].upper()] = " ".join(field for field in fields if "=" in field)
    for name in ("XMIN", "XMIP", "XMB"):
        if name not in found:
            raise AssertionError(f"{CDL.relative_to(ROOT)} has no {name}")
    return found


def size(parameters, name):
    match = re.search(rf"\b{name}=([\d.]+)u\b", parameters)
    if not match:
        raise AssertionError(f"no {name} in um among {parameters!r}")
    return float(match.group(1)) * 1e-6


def bench_run(corner):
    """The bench's run folder at corner: sign-off's if it holds the bench, else a run made here."""
    folder = SIGNOFF_RUN / "spec" / BENCH / corner.name
    if (folder / "tran.txt").is_file() and (folder / "post.log").is_file():
        return folder
    (entry,) = sim.load_benches(CELL, [BENCH])
    ours = FOLDER / f"{corner.name}-bench"
    sim.run_bench(entry, corner, sim.cell_netlist(CELL, False), ours, "extracted")
    return ours


def bench_skews(folder):
    """skew_ps on the rise and the fall of A, from the bench's post, and A's 10% to 90% times in s."""
    log = folder / "post.log"
    if not log.is_file():
        raise AssertionError(f"{log} not found")
    skews = [value for name, value in sim.parse_figures(log.read_text(errors="replace"), log) if name == "skew_ps"]
    if len(skews) != 2:
        raise AssertionError(f"{log}: {len(skews)} skew_ps figures, not 2")
    data = measure.read_wrdata(folder / "tran.txt", ["time", "v(a)", "v(y)", "v(y_n)", "v(xdut.an)", "v(vdut)", "i(vdut)"])
    vdd = measure.supply(data["v(vdut)"], "v(vdut)")
    slews = dict(measure.slews(data["time"], data["v(a)"], 0.1 * vdd, 0.9 * vdd))
    return skews, slews


def hand_skews(corner, slews):
    """Minus the delay of the inverter alone on the rise and the fall of A, in ps."""
    found = devices()
    load = OXIDE * size(found["XMB"], "w") * size(found["XMB"], "l")
    ramps = {sense: slews[sense] / 0.8 for sense in ("rise", "fall")}
    deck = INVERTER_DECK.format(
        rise_start="500p", rise_end=f"{500 + ramps['rise'] * 1e12:.3f}p",
        fall_start="2500p", fall_end=f"{2500 + ramps['fall'] * 1e12:.3f}p",
        nmos=found["XMIN"], pmos=found["XMIP"], load=f"{load:.6g}", half=f"{corner.vdd / 2:g}",
    )
    folder = FOLDER / f"{corner.name}-inverter"
    log = sim.run_deck(folder, f"{CELL} inverter alone; written by tests/test_cmos2cml_x2_second_opinion.py",
                       corner, [], deck)
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(rise_delay|fall_delay)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if set(values) != {"rise_delay", "fall_delay"}:
        raise AssertionError(f"{folder}: the inverter deck measured {sorted(values)}, not both delays")
    return [-values["rise_delay"] * 1e12, -values["fall_delay"] * 1e12]


@functools.cache
def figures():
    """{corner: (bench skews, hand skews)} at tt and ss, the corners run side by side."""
    picked = [corners()[name] for name in ("tt", "ss")]

    def one(corner):
        skews, slews = bench_skews(bench_run(corner))
        return skews, hand_skews(corner, slews)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip([corner.name for corner in picked], pool.map(one, picked)))


class SkewSecondOpinion(unittest.TestCase):
    """The bench's skew of A against AN beside the inverter's own delay, at tt and ss.

    Each edge is judged against its own hand figure, rise with the pull-down and fall with
    the pull-up, and the sign must hold: AN crosses after A.
    """

    def test_skew_against_the_inverter_alone(self):
        for name, (bench, hand) in figures().items():
            for edge, found, expected in zip(("rise", "fall"), bench, hand):
                with self.subTest(corner=name, edge=edge):
                    self.assertLess(found, 0, f"AN crosses before A on the {edge}")
                    self.assertLessEqual(abs(found - expected), SKEW_BAND * abs(expected),
                                         f"bench {found:.1f} ps, hand {expected:.1f} ps")

    def test_band_leaves_a_factor_of_two(self):
        for name, (bench, hand) in figures().items():
            for factor in (2.0, 0.5):
                for found, expected in zip(bench, hand):
                    with self.subTest(corner=name, factor=factor):
                        self.assertGreater(abs(found * factor - expected), SKEW_BAND * abs(expected))

    @unittest.expectedFailure
    def test_band_leaves_swapped_edges(self):
        """The inverter's rise and fall delays differ by less than the band at ss.

        With the bench's rise and fall skews exchanged, each edge lies within the band of
        the other's hand figure at ss (at tt the rise falls just outside it), so this
        second opinion cannot tell a swapped edge there.
        """
        for name, (bench, hand) in figures().items():
            for found, expected in zip(reversed(bench), hand):
                with self.subTest(corner=name):
                    self.assertGreater(abs(found - expected), SKEW_BAND * abs(expected))


if __name__ == "__main__":
    unittest.main()

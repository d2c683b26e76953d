import functools
import re
import unittest
from concurrent.futures import ThreadPoolExecutor

from thruvo import measure, sim
from thruvo.kit import ROOT, corners

CELL = "cmos2cml_x2"
BENCH = "cmos2cml_x2_tran"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL
# Sign-off's runs of the bench: a whole run of signoff core, then `signoff sim` of the bench
SIGNOFF_RUNS = [ROOT / "build" / "signoff" / "core" / "spec",
                ROOT / "build" / "signoff" / "core.sim.cmos2cml_x2_tran" / "spec"]
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
COLUMNS = ["time", "v(a)", "v(y)", "v(y_n)", "v(xdut.at)", "v(xdut.an)", "v(vdut)", "i(vdut)"]

# Bench and hand path delays must agree within this share. They agreed within 6% at tt
# and ss (cmos2cml_x2, section Second opinion), and a factor of 2 lies far outside.
DELAY_BAND = 0.10

# Oxide capacitance per area, toxo = 2.2404 nm and epsroxo = 3.9 in the kit's
# sg13g2_moslv_mod.lib
OXIDE = 3.9 * 8.854e-12 / 2.2404e-9

# Each load gate: the stage it loads, and the devices whose whole oxide, W L Cox, stands in
# for the gate's Miller and overlap charge, which the hand figure does not take apart
LOADS = {"AT": ("XMA", "XMCTN", "XMCTP"), "AN": ("XMB", "XMCNN", "XMCNP")}

# The splitter's three inverters alone, without the cross-coupled pair: S1 drives S2's own
# devices, and S2 and S3 each drive the oxide of the gates they drive in the cell. A
# linear ramp on A has A's 10% to 90% time in the bench.
STAGES_DECK = """va a 0 pwl(0 0 {rise_start} 0 {rise_end} {{vdd}} {fall_start} {{vdd}} {fall_end} 0)
vdd vdd 0 {{vdd}}
xm1n a1 a 0 0 sg13_lv_nmos {XM1N}
xm1p a1 a vdd vdd sg13_lv_pmos {XM1P}
xm2n at a1 0 0 sg13_lv_nmos {XM2N}
xm2p at a1 vdd vdd sg13_lv_pmos {XM2P}
xm3n an a 0 0 sg13_lv_nmos {XM3N}
xm3p an a vdd vdd sg13_lv_pmos {XM3P}
cat at 0 {AT}
can an 0 {AN}
.tran 0.2p 4n 0 0.2p
.control
set num_threads=1
run
meas tran s1_rise trig v(a) val={half} rise=1 targ v(a1) val={half} fall=1
meas tran s1_fall trig v(a) val={half} fall=1 targ v(a1) val={half} rise=1
meas tran s2_rise trig v(a1) val={half} fall=1 targ v(at) val={half} rise=1
meas tran s2_fall trig v(a1) val={half} rise=1 targ v(at) val={half} fall=1
meas tran s3_rise trig v(a) val={half} rise=1 targ v(an) val={half} fall=1
meas tran s3_fall trig v(a) val={half} fall=1 targ v(an) val={half} rise=1
.endc
.end
"""
MEASURED = ("s1_rise", "s1_fall", "s2_rise", "s2_fall", "s3_rise", "s3_fall")
DEVICES = ("XM1N", "XM1P", "XM2N", "XM2P", "XM3N", "XM3P") + LOADS["AT"] + LOADS["AN"]


def devices():
    """Parameters of each device line of the CDL by name, as written."""
    found = {}
    for line in CDL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            found[fields[0].upper()] = " ".join(field for field in fields if "=" in field)
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise AssertionError(f"{CDL.relative_to(ROOT)} has no {', '.join(missing)}")
    return found


def size(parameters, name):
    match = re.search(rf"\b{name}=([\d.]+)u\b", parameters)
    if not match:
        raise AssertionError(f"no {name} in um among {parameters!r}")
    return float(match.group(1)) * 1e-6


def bench_run(corner):
    """The bench's run folder at corner: sign-off's if it holds the bench, else a run made here."""
    for runs in SIGNOFF_RUNS:
        folder = runs / BENCH / corner.name
        if (folder / "tran.txt").is_file() and (folder / "post.log").is_file():
            return folder
    (entry,) = sim.load_benches(CELL, [BENCH])
    ours = FOLDER / f"{corner.name}-bench"
    sim.run_bench(entry, corner, sim.cell_netlist(CELL, False), ours, "extracted")
    return ours


def single_crossings(time, values, vdd, what):
    """The rise then the fall of a bench node at VDD/2, as times in s."""
    found = measure.crossings(time, values, vdd / 2)
    senses = [sense for _, sense in found]
    if senses not in (["rise", "fall"], ["fall", "rise"]):
        raise AssertionError(f"{what} crosses VDD/2 as {senses}, not once each way")
    return found


def bench_figures(folder):
    """The bench's skew_ps from its post, its path delays A to AT and A to AN from its
    waveforms, in ps on the rise then the fall of A, and A's 10% to 90% times in s."""
    log = folder / "post.log"
    if not log.is_file():
        raise AssertionError(f"{log} not found")
    skews = [value for name, value in sim.parse_figures(log.read_text(errors="replace"), log) if name == "skew_ps"]
    if len(skews) != 2:
        raise AssertionError(f"{log}: {len(skews)} skew_ps figures, not 2")
    data = measure.read_wrdata(folder / "tran.txt", COLUMNS)
    time = data["time"]
    vdd = measure.supply(data["v(vdut)"], "v(vdut)")
    edges = single_crossings(time, data["v(a)"], vdd, "A")
    if [sense for _, sense in edges] != ["rise", "fall"]:
        raise AssertionError("A falls before it rises in the bench")
    paths = {}
    for name in ("at", "an"):
        found = single_crossings(time, data[f"v(xdut.{name})"], vdd, name.upper())
        paths[name] = [(t - start) * 1e12 for (t, _), (start, _) in zip(found, edges)]
    slews = dict(measure.slews(time, data["v(a)"], 0.1 * vdd, 0.9 * vdd))
    return skews, paths, slews


def hand_figures(corner, slews):
    """Path delays A to AT (S1 then S2) and A to AN (S3) of the inverters alone, in ps."""
    found = devices()
    loads = {}
    for node, names in LOADS.items():
        area = sum(size(found[name], "w") * size(found[name], "l") for name in names)
        loads[node] = f"{OXIDE * area:.6g}"
    ramps = {sense: slews[sense] / 0.8 for sense in ("rise", "fall")}
    deck = STAGES_DECK.format(
        rise_start="500p", rise_end=f"{500 + ramps['rise'] * 1e12:.3f}p",
        fall_start="2500p", fall_end=f"{2500 + ramps['fall'] * 1e12:.3f}p",
        half=f"{corner.vdd / 2:g}", **{name: found[name] for name in DEVICES[:6]}, **loads,
    )
    folder = FOLDER / f"{corner.name}-stages"
    log = sim.run_deck(folder, f"{CELL} splitter stages alone; written by tests/test_cmos2cml_x2_second_opinion.py",
                       corner, [], deck)
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*({'|'.join(MEASURED)})\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2)) * 1e12
    if set(values) != set(MEASURED):
        raise AssertionError(f"{folder}: the stages deck measured {sorted(values)}, not {list(MEASURED)}")
    return {
        "at": [values["s1_rise"] + values["s2_rise"], values["s1_fall"] + values["s2_fall"]],
        "an": [values["s3_rise"], values["s3_fall"]],
    }


@functools.cache
def figures():
    """{corner: (bench skews, bench paths, hand paths)} at tt and ss, the corners run side by side."""
    picked = [corners()[name] for name in ("tt", "ss")]

    def one(corner):
        skews, paths, slews = bench_figures(bench_run(corner))
        return skews, paths, hand_figures(corner, slews)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip([corner.name for corner in picked], pool.map(one, picked)))


class SkewSecondOpinion(unittest.TestCase):
    """The bench's skew of AT against AN beside the splitter's inverters alone, at tt and ss.

    The hand figure of each path is the sum of its stages' delays, S1 and S2 to AT and S3
    to AN, each edge with its own: on the rise of A, S1 falls, S2 rises and S3 falls. The
    hand skew is the AT path less the AN path. The cross-coupled pair is left out, so
    the skew may differ by a share of the slower path.
    """

    def test_post_skew_is_the_paths_difference(self):
        for name, (skews, paths, _) in figures().items():
            for edge, found, at, an in zip(("rise", "fall"), skews, paths["at"], paths["an"]):
                with self.subTest(corner=name, edge=edge):
                    self.assertAlmostEqual(found, at - an, delta=0.05)

    def test_paths_against_the_stages_alone(self):
        for name, (_, paths, hand) in figures().items():
            for path in ("at", "an"):
                for edge, found, expected in zip(("rise", "fall"), paths[path], hand[path]):
                    with self.subTest(corner=name, path=path, edge=edge):
                        self.assertLessEqual(abs(found - expected), DELAY_BAND * expected,
                                             f"bench {found:.1f} ps, hand {expected:.1f} ps")

    def test_skew_against_the_stages_alone(self):
        for name, (skews, _, hand) in figures().items():
            for index, edge in enumerate(("rise", "fall")):
                expected = hand["at"][index] - hand["an"][index]
                slower = max(hand["at"][index], hand["an"][index])
                with self.subTest(corner=name, edge=edge):
                    self.assertLessEqual(abs(skews[index] - expected), DELAY_BAND * slower,
                                         f"bench {skews[index]:.1f} ps, hand {expected:.1f} ps")

    def test_band_leaves_a_factor_of_two(self):
        for name, (_, paths, hand) in figures().items():
            for path in ("at", "an"):
                for factor in (2.0, 0.5):
                    for found, expected in zip(paths[path], hand[path]):
                        with self.subTest(corner=name, path=path, factor=factor):
                            self.assertGreater(abs(found * factor - expected), DELAY_BAND * expected)

    def test_band_leaves_swapped_edges_of_an(self):
        for name, (_, paths, hand) in figures().items():
            for found, expected in zip(reversed(paths["an"]), hand["an"]):
                with self.subTest(corner=name):
                    self.assertGreater(abs(found - expected), DELAY_BAND * expected)

    @unittest.expectedFailure
    def test_band_leaves_swapped_edges_of_at(self):
        """The AT path's rise and fall lie about 10% apart, so on the fall of A its swapped
        figure lies within the band of the hand one at tt and ss."""
        for name, (_, paths, hand) in figures().items():
            for found, expected in zip(reversed(paths["at"]), hand["at"]):
                with self.subTest(corner=name):
                    self.assertGreater(abs(found - expected), DELAY_BAND * expected)


if __name__ == "__main__":
    unittest.main()

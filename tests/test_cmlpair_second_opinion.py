import functools
import unittest

from thruvo import liberty, measure, sim, tables
from thruvo.kit import ROOT, corners

CELL = "cmlpair_x1"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL

# The pair's Liberty delay and the sum of its cells' delays must agree within this share
BAND = 0.15

# The pair is the same two cells, and only its junction's wiring differs, so each edge
# must agree within this much tighter share. At ss the rise and fall differ by 5%, which
# the 15% band would not tell apart if the edges were swapped.
EDGE_BAND = 0.02

# Y's load in F, the rate row's 10 fF, as a plain capacitor on both chains
LOAD = 10e-15

# Both chains take the same ideal pulse through an inv_ref of their own, as a kit
# flip-flop drives the pair. A is high from 0.6 to 2.6 ns.
DECK = """vdd vdd 0 {{vdd}}
vin in 0 pulse({{vdd}} 0 600p 20p 20p 1980p 4n)

* bias
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias

* the pair
xshape_pair in a_pair vdd 0 inv_ref
xpair a_pair y_pair vbn vdd 0 cmlpair_x1
cload_pair y_pair 0 {load:.6e}

* its two cells, each extracted alone
xshape_cells in a_cells vdd 0 inv_ref
xtransmit a_cells cml cml_n vbn vdd 0 cmos2cml_x1
xreceive cml cml_n y_cells vbn vdd 0 cml2cmos_x1
cload_cells y_cells 0 {load:.6e}

.tran 2p 4.6n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
run
wrdata tran.txt v(a_pair) v(y_pair) v(a_cells) v(cml) v(cml_n) v(y_cells) v(vdd)
.endc
.end
"""

COLUMNS = ["time", "v(a_pair)", "v(y_pair)", "v(a_cells)", "v(cml)", "v(cml_n)", "v(y_cells)", "v(vdd)"]

NETLISTS = ("cmlpair_x1", "cmos2cml_x1", "cml2cmos_x1", "inv_ref", "cmlbias")

# Liberty of each corner, whose pair delay the datasheet gives
LIBRARIES = {"tt": ROOT / "lib" / "thruvo_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "thruvo_slow_1p08V_125C.lib"}


def delays(time, start, end, level, what):
    """Delay of each crossing of start to the crossing of end of the same count and sense, in ps."""
    return [value for _, value in measure.paired_delay_figures(measure.crossings(time, start, level),
                                                               measure.crossings(time, end, level), what)]


def transitions(time, values, vdd):
    """20% to 80% time of each edge, in ps, as the Liberty's thresholds have it."""
    return [width * 1e12 for _, width in measure.slews(time, values, 0.2 * vdd, 0.8 * vdd)]


@functools.lru_cache(maxsize=None)
def chains(corner):
    """Delays of the pair and of its two cells, each edge of A, rise first, in ps, and A's transitions."""
    folder = FOLDER / corner
    netlists = [sim.cell_netlist(cell, schematic=False) for cell in NETLISTS]
    sim.run_deck(folder, f"{CELL} against its two cells at {corner}; written by tests/test_cmlpair_second_opinion.py",
                 corners()[corner], netlists, DECK.format(load=LOAD))
    data = measure.read_wrdata(folder / "tran.txt", COLUMNS)
    time = data["time"]
    vdd = measure.supply(data["v(vdd)"], "v(vdd)")
    difference = [p - n for p, n in zip(data["v(cml)"], data["v(cml_n)"])]

    # the CML pair crosses at zero difference, the CMOS nodes at VDD/2
    pair = delays(time, data["v(a_pair)"], data["v(y_pair)"], vdd / 2, "pair output")
    transmit = [value for _, value in measure.paired_delay_figures(
        measure.crossings(time, data["v(a_cells)"], vdd / 2), measure.crossings(time, difference, 0.0),
        "CML pair")]
    receive = [value for _, value in measure.paired_delay_figures(
        measure.crossings(time, difference, 0.0), measure.crossings(time, data["v(y_cells)"], vdd / 2),
        "cml2cmos_x1 output")]
    return {"pair": pair, "transmit": transmit, "receive": receive,
            "slews": transitions(time, data["v(a_pair)"], vdd)}


def liberty_delays(corner, slews):
    """cell_rise and cell_fall of the pair's A to Y arc at A's transitions and LOAD, in ps."""
    library = liberty.read(LIBRARIES[corner])
    (cell,) = library.find("cell", CELL)
    arcs = tables.arc_tables(library, cell, "Y", "A")
    scale = 1e-9 / 1e-12
    return [arcs["cell_rise"].at(slews[0] * 1e-3, LOAD * 1e12) * scale,
            arcs["cell_fall"].at(slews[1] * 1e-3, LOAD * 1e12) * scale]


class PairAgainstCells(unittest.TestCase):
    """cmlpair_x1's delay against the sum of cmos2cml_x1's and cml2cmos_x1's.

    Both chains run side by side in one deck on the same VBN, each from an inv_ref of
    its own, into 10 fF. The pair is extracted whole, with its junction, and the cells
    each alone, so the sum is measured at the CML pair between them.
    """

    @classmethod
    def setUpClass(cls):
        cls.found = {corner: chains(corner) for corner in ("tt", "ss")}
        for corner, found in cls.found.items():
            sums = [a + b for a, b in zip(found["transmit"], found["receive"])]
            print(f"\n{CELL} at {corner}, rise then fall of A: pair {found['pair'][0]:.1f} and {found['pair'][1]:.1f} ps,"
                  f" cells {found['transmit'][0]:.1f} + {found['receive'][0]:.1f} and"
                  f" {found['transmit'][1]:.1f} + {found['receive'][1]:.1f} = {sums[0]:.1f} and {sums[1]:.1f} ps,"
                  f" A's transitions {found['slews'][0]:.1f} and {found['slews'][1]:.1f} ps")

    def sums(self, corner):
        found = self.found[corner]
        return [a + b for a, b in zip(found["transmit"], found["receive"])]

    def test_one_pulse_two_edges(self):
        for corner, found in self.found.items():
            for name in ("pair", "transmit", "receive", "slews"):
                with self.subTest(corner=corner, figure=name):
                    self.assertEqual(len(found[name]), 2)

    def test_liberty_against_the_sum(self):
        for corner in self.found:
            for edge, (table, total) in enumerate(zip(liberty_delays(corner, self.found[corner]["slews"]),
                                                      self.sums(corner))):
                with self.subTest(corner=corner, edge=("rise", "fall")[edge]):
                    self.assertLess(abs(table / total - 1), BAND)

    def test_band_catches_a_factor_of_two(self):
        for corner in self.found:
            for table, total in zip(liberty_delays(corner, self.found[corner]["slews"]), self.sums(corner)):
                for wrong in (2 * table, table / 2):
                    self.assertGreater(abs(wrong / total - 1), BAND)

    def test_each_edge_within_the_junction_band(self):
        for corner in self.found:
            for edge, (pair, total) in enumerate(zip(self.found[corner]["pair"], self.sums(corner))):
                with self.subTest(corner=corner, edge=("rise", "fall")[edge]):
                    self.assertLess(abs(pair / total - 1), EDGE_BAND)

    def test_junction_band_catches_swapped_edges(self):
        for corner in self.found:
            (rise, fall), (rise_sum, fall_sum) = self.found[corner]["pair"], self.sums(corner)
            with self.subTest(corner=corner):
                self.assertGreater(abs(rise / fall_sum - 1), EDGE_BAND)
                self.assertGreater(abs(fall / rise_sum - 1), EDGE_BAND)


    def test_liberty_edges_in_the_order_of_the_sum(self):
        for corner in self.found:
            rise, fall = liberty_delays(corner, self.found[corner]["slews"])
            rise_sum, fall_sum = self.sums(corner)
            with self.subTest(corner=corner):
                self.assertEqual(rise > fall, rise_sum > fall_sum)


if __name__ == "__main__":
    unittest.main()

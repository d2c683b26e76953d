import functools
import unittest

from tests import Folder, rppd_resistance
from tests.test_cmlbuf_second_opinion import netlist_lines, spice_number
from thruvo import measure, sim
from thruvo.kit import ROOT, corners

CELL = "cmlbias"
BENCH = "cmlbias_dc"
CORNER = "tt"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL

# Hand and bench tail current must agree within this share, which a factor of 2 leaves.
# The hand figure is a first-order expansion about XMREF's point, and the tail's output
# conductance grows towards its knee, so the 0.25 V point carries the larger error.
MIRROR_BAND = 0.05

# Hand and bench swing must agree within this share, as for cmlbuf_x1
SWING_BAND = 0.10

# Devices of the bench and the cell, by instance name: the mirror's reference, the bench's
# x1 tail and the replica tail. A schematic run keeps these names.
REFERENCE = "xdut.xmref"
TAIL = "xtail"
REPLICA = "xdut.xmrt"
LOADS = ("XRL1", "XRL2", "XRL3", "XRL4")
POINTS = ("ids", "gds", "vds")


def instance(path, name):
    """Fields of the one instance line called name in a netlist or deck, and its parameters."""
    found = [line.split() for line in netlist_lines(path) if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise AssertionError(f"{path}: {len(found)} lines for {name}, not 1")
    fields = found[0]
    return fields, dict(field.lower().split("=", 1) for field in fields if "=" in field)


def device_size(path, name):
    """w and l in um of a MOS or rppd instance; bends and multipliers would need another hand figure."""
    _, params = instance(path, name)
    if "w" not in params or "l" not in params:
        raise AssertionError(f"{path}: {name} lacks w or l")
    if spice_number(params.get("m", "1"), path) != 1 or spice_number(params.get("b", "0"), path) != 0:
        raise AssertionError(f"{path}: {name} has m or b other than 1 and 0")
    return spice_number(params["w"], path) * 1e6, spice_number(params["l"], path) * 1e6


def reference_current(deck):
    """IREF in A, the value of the bench's iref source."""
    fields, _ = instance(deck, "iref")
    if len(fields) != 4:
        raise AssertionError(f"{deck}: iref is {' '.join(fields)}, not a DC source")
    return spice_number(fields[3], deck)


def operating_body(body, drains):
    """The bench's body with an op at each drain voltage in place of its sweep.

    Each op prints its points as name = value, named by device, point and drain index.
    """
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise AssertionError(f"the bench has {len(starts)} .control and {len(ends)} .endc lines, not one block")
    control = [".control", "set num_threads=1"]
    for number, drain in enumerate(drains):
        control += [f"alter vdrain dc={drain:g}", "op"]
        for label, device in (("reference", REFERENCE), ("tail", TAIL), ("replica", REPLICA)):
            for point in POINTS:
                control.append(f"let {label}_{point}_{number} = @n.{device}.nsg13_lv_nmos[{point}]")
        control += [f"let swref_{number} = v(swref)", f"let vdd_{number} = v(vdd)"]
        control.append("print " + " ".join(f"{label}_{point}_{number}" for label in ("reference", "tail", "replica")
                                            for point in POINTS) + f" swref_{number} vdd_{number}")
    control.append(".endc")
    return "\n".join(lines[: starts[0]] + control + lines[ends[0] + 1 :]) + "\n"


def entry():
    (found,) = sim.load_benches(CELL, [BENCH])
    return found


@functools.cache
def operating_points():
    """[{name: value}] at each drain voltage of the mirror row, from ops on the CDL at tt."""
    folder = FOLDER / f"{CORNER}-op"
    body = operating_body(sim.bench_body(entry()["deck"]), measure.MIRROR_DRAINS)
    log = sim.run_deck(folder, f"{CELL} operating points; written by tests/test_cmlbias_second_opinion.py",
                       corners()[CORNER], sim.cell_netlist(CELL, schematic=True), body)
    values = dict(sim.parse_figures(log, folder / "ngspice.log"))
    found = []
    for number in range(len(measure.MIRROR_DRAINS)):
        names = [f"{label}_{point}" for label in ("reference", "tail", "replica") for point in POINTS] + ["swref", "vdd"]
        missing = [name for name in names if f"{name}_{number}" not in values]
        if missing:
            raise AssertionError(f"{folder}: no {', '.join(missing)} at drain {measure.MIRROR_DRAINS[number]:g} V")
        found.append({name: values[f"{name}_{number}"] for name in names})
    return found


@functools.cache
def bench_figures():
    """(netlist label, figures) of the dc bench at tt, on the extracted netlist when it exists."""
    extracted = (sim.EXTRACTED / f"{CELL}.spice").is_file()
    label = "extracted" if extracted else "schematic"
    figures = sim.run_bench(entry(), corners()[CORNER], sim.cell_netlist(CELL, schematic=not extracted),
                            FOLDER / f"{CORNER}-{label}", label)
    return label, figures


def bench_values(figure, count):
    label, figures = bench_figures()
    values = [value for name, value in figures if name == figure]
    if len(values) != count:
        raise AssertionError(f"{len(values)} {figure} figures from the {label} bench, not {count}")
    return label, values


def hand_tail(points, iref, ratio):
    """IREF times the size ratio, corrected by XMREF's gds / ids for the tail's other drain voltage."""
    reference = points["reference_gds"] / points["reference_ids"]
    return iref * ratio * (1 + (points["tail_vds"] - points["reference_vds"]) * reference)


class HandMirror(unittest.TestCase):
    """tail_ua at each drain voltage against IREF, the size ratio and XMREF's output conductance.

    Expanded about XMREF's point, a tail of ratio times its size on the same gate carries
    ratio (I_ref + gds_ref (Vds_tail - Vds_ref)).
    """

    def ratios(self):
        deck = ROOT / entry()["deck"]
        cdl = sim.cell_netlist(CELL, schematic=True)
        w_tail, l_tail = device_size(deck, TAIL)
        w_reference, l_reference = device_size(cdl, "XMREF")
        ratio = (w_tail / l_tail) / (w_reference / l_reference)
        iref = reference_current(deck)
        label, tails = bench_values("tail_ua", len(measure.MIRROR_DRAINS))
        found = {}
        for drain, points, bench in zip(measure.MIRROR_DRAINS, operating_points(), tails):
            hand = hand_tail(points, iref, ratio) * 1e6
            found[drain] = (bench, hand, bench / hand, label)
        return found

    def test_tail_is_iref_times_the_ratio(self):
        for drain, (bench, hand, ratio, label) in self.ratios().items():
            print(f"\n{CELL} tail at drain {drain:g} V, {CORNER}: bench ({label}) {bench:.2f} uA, hand {hand:.2f} uA,"
                  f" ratio {ratio:.4f}", end="")
            with self.subTest(drain=drain):
                self.assertAlmostEqual(ratio, 1.0, delta=MIRROR_BAND,
                                       msg=f"drain {drain:g} V at {CORNER}: bench ({label}) {bench:.2f} uA,"
                                           f" hand {hand:.2f} uA")

    def test_band_catches_a_factor_of_two(self):
        for drain, (bench, hand, ratio, label) in self.ratios().items():
            for wrong in (ratio * 2, ratio / 2):
                self.assertGreater(abs(wrong - 1.0), MIRROR_BAND,
                                   msg=f"drain {drain:g} V: bench ({label}) {bench:.2f} uA, hand {hand:.2f} uA")

    def test_operating_points_are_the_bench(self):
        # XMREF carries IREF, and the op's tail the schematic's current at each drain voltage
        iref = reference_current(ROOT / entry()["deck"])
        for drain, points in zip(measure.MIRROR_DRAINS, operating_points()):
            with self.subTest(drain=drain):
                self.assertAlmostEqual(points["reference_ids"] / iref, 1.0, delta=1e-3)
                self.assertAlmostEqual(points["tail_vds"], drain, delta=1e-6)


class HandSwing(unittest.TestCase):
    """swref_mv against the replica's current times four loads of the kit's rppd by hand."""

    def ratio(self):
        cdl = sim.cell_netlist(CELL, schematic=True)
        sizes = [device_size(cdl, name) for name in LOADS]
        load = sum(rppd_resistance(corners()[CORNER].res, w, l) for w, l in sizes)

        # the op at the mirror row's last drain voltage, the bench's reading
        points = operating_points()[-1]
        hand = points["replica_ids"] * load * 1e3
        label, (bench,) = bench_values("swref_mv", 1)
        return bench, hand, bench / hand, label, load, points["replica_ids"]

    def test_swing_is_replica_current_times_load(self):
        bench, hand, ratio, label, load, current = self.ratio()
        print(f"\n{CELL} swref, {CORNER}: bench ({label}) {bench:.1f} mV, hand {hand:.1f} mV"
              f" ({current * 1e6:.2f} uA through {load:.0f} Ohm), ratio {ratio:.4f}", end="")
        self.assertAlmostEqual(ratio, 1.0, delta=SWING_BAND,
                               msg=f"{CORNER}: bench ({label}) {bench:.1f} mV, hand {hand:.1f} mV"
                                   f" ({current * 1e6:.2f} uA through {load:.0f} Ohm)")

    def test_band_catches_a_factor_of_two(self):
        bench, hand, ratio, label, _, _ = self.ratio()
        for wrong in (ratio * 2, ratio / 2):
            self.assertGreater(abs(wrong - 1.0), SWING_BAND, msg=f"bench ({label}) {bench:.1f} mV, hand {hand:.1f} mV")

    def test_replica_follows_its_size(self):
        # within 2% of the size ratio, the correction for XMRT's own drain voltage
        cdl = sim.cell_netlist(CELL, schematic=True)
        (w_replica, l_replica), (w_reference, l_reference) = device_size(cdl, "XMRT"), device_size(cdl, "XMREF")
        points = operating_points()[-1]
        self.assertAlmostEqual(points["replica_ids"] / points["reference_ids"],
                               (w_replica / l_replica) / (w_reference / l_reference), delta=0.02)


DECK = """* a bench
iref vdd iref 50u
xtail drain vbn 0 0 sg13_lv_nmos w=24u l=0.5u ng=12 m=1
vdrain drain 0 0.6

.control
set num_threads=1
dc vdrain 0 0.7 0.01
.endc
.end
"""


class Parsing(Folder):
    def write(self, text, name="bench.sp"):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_sizes_and_reference(self):
        path = self.write(DECK)
        self.assertEqual(device_size(path, "xtail"), (24.0, 0.5))
        self.assertAlmostEqual(reference_current(path), 50e-6, delta=1e-15)

    def test_missing_and_garbled_lines_fail(self):
        cases = {
            "0 lines for xtail": DECK.replace("xtail", "xload"),
            "2 lines for xtail": DECK + "xtail a b 0 0 sg13_lv_nmos w=1u l=1u\n",
            "lacks w or l": DECK.replace(" l=0.5u", ""),
            "not a number": DECK.replace("w=24u", "w=24q"),
            "m or b": DECK.replace("m=1", "m=2"),
        }
        for message, text in cases.items():
            with self.subTest(case=message), self.assertRaisesRegex(AssertionError, message):
                device_size(self.write(text), "xtail")
        with self.assertRaisesRegex(AssertionError, "not a DC source"):
            reference_current(self.write(DECK.replace("50u", "pwl(0 0 1n 50u)")))

    def test_op_body(self):
        body = operating_body(DECK, (0.25, 0.6))
        self.assertNotIn("dc vdrain", body)
        self.assertIn("alter vdrain dc=0.25\nop\n", body)
        self.assertIn("let tail_gds_1 = @n.xtail.nsg13_lv_nmos[gds]", body)
        self.assertIn("let reference_ids_0 = @n.xdut.xmref.nsg13_lv_nmos[ids]", body)
        self.assertTrue(body.rstrip().endswith(".end"))

    def test_op_body_without_one_control_block_fails(self):
        for text in (DECK.replace(".control\n", ""), DECK + ".control\n.endc\n"):
            with self.subTest(text=text[-20:]), self.assertRaisesRegex(AssertionError, "not one block"):
                operating_body(text, (0.25, 0.6))

    def test_hand_tail(self):
        # 50 uA times 4, 0.2 V under a reference with gds / ids = 0.5 / V
        points = {"reference_ids": 50e-6, "reference_gds": 25e-6, "reference_vds": 0.45, "tail_vds": 0.25}
        self.assertAlmostEqual(hand_tail(points, 50e-6, 4.0), 180e-6, delta=1e-12)
        points["tail_vds"] = 0.65
        self.assertAlmostEqual(hand_tail(points, 50e-6, 4.0), 220e-6, delta=1e-12)


if __name__ == "__main__":
    unittest.main()

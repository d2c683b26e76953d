import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

from thruvo import build
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT
from thruvo.tools import run

CASES = ROOT / "tests" / "cases" / "template"
SITE = 0.48
EDGE_INSET = 0.6
VSS_RAIL_TOP = 2.60
NWELL_BOTTOM = 5.67
NWELL_SPACE = 0.31
VDD_RAIL_BOTTOM = 8.74
INVERTER_WIDTH = 2.40
TRACK_P = 4.41
TRACK_N = 6.93
VBN_Y = 1.30
TIE_IMPLANT_TOP = 1.83
IMPLANT_SPACE = 0.18
RIGHT_METAL2_INSET = 0.3
BIAS_WIDTH = 41.28
BUFFER_WIDTH = 15.36
TRANSMIT_WIDTH = 24.48
RECEIVE_WIDTH = 17.76


def run_macro(macro, folder, **variables):
    """A layout macro in KLayout, writing folder/out.gds; returns the layout read back."""
    target = Path(folder) / "out.gds"
    defines = [item for name, value in variables.items() for item in ("-rd", f"{name}={value}")]
    run(["klayout", "-zz", "-rd", f"output={target}", *defines, "-r", str(macro)], cwd=ROOT, log=Path(folder) / "klayout.log", timeout=300)
    layout = db.Layout()
    layout.read(str(target))
    return layout


# Cell GDS, built once for every test class that reads it
BUILT = {}

# Macro variables of the cells that place others, and the cells they name
SOURCES = {
    "cml2cmos_x1": {"inverter_gds": "inv_ref"},
    "cmlbuf_x1_chain": {"bias_gds": "cmlbias", "buffer_gds": "cmlbuf_x1"},
    "cmlpair_x1": {"transmit_gds": "cmos2cml_x1", "receive_gds": "cml2cmos_x1"},
}


def sources_of(cell):
    """The macro variables of a cell that places others, each naming a GDS built here."""
    return {variable: built_gds(source) for variable, source in SOURCES.get(cell, {}).items()}


def built_gds(cell):
    """The cell's macro run once into a scratch folder of this module, on cells built here."""
    if cell not in BUILT:
        folder = tempfile.TemporaryDirectory(dir=ROOT / "build")
        run_macro(ROOT / "cells" / cell / f"{cell}.rb", folder.name, **sources_of(cell))
        BUILT[cell] = folder
    return Path(BUILT[cell].name) / "out.gds"


def tearDownModule():
    for folder in BUILT.values():
        folder.cleanup()
    BUILT.clear()


def layer_box(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.DBox()
    return db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)


def pin_boxes(layout, cell, layer, net):
    """Pin shapes of the cell itself under its labels of net, in um."""
    texts = [shape.dtext for shape in cell.shapes(layout.layer(layer, 25)).each() if shape.is_text() and shape.text_string == net]
    boxes = []
    for text in texts:
        for shape in cell.shapes(layout.layer(layer, 2)).each():
            if shape.dbbox().contains(text.position()):
                boxes.append(shape.dbbox())
    return boxes


class DeviceTest(unittest.TestCase):
    """Template.device from a macro without an encoding line, whose strings are binary."""

    def resistor_length(self, **variables):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            layout = run_macro(CASES / "rppd_plain.rb", folder, **variables)
            body = layer_box(layout, layout.cell("rppd_plain"), 128, 0)
        return round(body.height(), 3)

    def test_length_in_microns(self):
        self.assertEqual(self.resistor_length(), 3.3)

    def test_length_in_metres(self):
        self.assertEqual(self.resistor_length(length="3.3e-6"), 3.3)

    def test_unknown_pcell_fails(self):
        with self.assertRaises(ThruvoError):
            self.resistor_length(name="nopcell")


class Placement:
    """A cell on the template: whole sites, devices inside the side insets and between the rails."""

    CELL = None
    SITES = None
    COUNTS = None

    @classmethod
    def setUpClass(cls):
        cls.layout = db.Layout()
        cls.layout.read(str(built_gds(cls.CELL)))
        cls.top = cls.layout.cell(cls.CELL)
        cls.width = layer_box(cls.layout, cls.top, 189, 4).width()

    def devices(self, kind):
        """Active (or resistor body) boxes of every instance of a kit PCell, in um."""
        layer = (128, 0) if kind == "rppd" else (1, 0)
        boxes = []
        for instance in self.top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            if cell.name.split("$")[0] == kind:
                local = layer_box(self.layout, cell, *layer)
                boxes.append(local.transformed(instance.dcplx_trans))
        return boxes

    def test_whole_sites(self):
        self.assertAlmostEqual(self.width / SITE, self.SITES, places=6)

    def test_device_count(self):
        counts = {kind: len(self.devices(kind)) for kind in ("nmos", "pmos", "rppd")}
        self.assertEqual(counts, self.COUNTS)

    def test_side_insets(self):
        for kind in ("nmos", "pmos", "rppd"):
            for box in self.devices(kind):
                self.assertGreaterEqual(round(box.left, 3), EDGE_INSET, f"{kind} {box}")
                self.assertLessEqual(round(box.right, 3), round(self.width - EDGE_INSET, 3), f"{kind} {box}")

    def test_nmos_between_rail_and_well(self):
        for box in self.devices("nmos"):
            self.assertGreaterEqual(round(box.bottom, 3), VSS_RAIL_TOP, str(box))
            self.assertLessEqual(round(box.top, 3), NWELL_BOTTOM - NWELL_SPACE, str(box))

    def test_pmos_and_loads_between_well_and_rail(self):
        for box in self.devices("pmos"):
            self.assertGreaterEqual(round(box.bottom, 3), NWELL_BOTTOM + NWELL_SPACE, str(box))
            self.assertLessEqual(round(box.top, 3), VDD_RAIL_BOTTOM, str(box))
        for instance in self.top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            if cell.name.split("$")[0] == "rppd":
                whole = cell.dbbox().transformed(instance.dcplx_trans)
                self.assertGreaterEqual(round(whole.bottom, 3), NWELL_BOTTOM, str(whole))
                self.assertLessEqual(round(whole.top, 3), VDD_RAIL_BOTTOM, str(whole))


class PlacementTest(Placement, unittest.TestCase):
    CELL = "cmos2cml_x1"
    SITES = 51
    COUNTS = {"nmos": 8, "pmos": 5, "rppd": 2}


class DoubleConverterPlacement(Placement, unittest.TestCase):
    CELL = "cmos2cml_x2"
    SITES = 93
    COUNTS = {"nmos": 8, "pmos": 5, "rppd": 2}


class CmlBufferPlacement(Placement, unittest.TestCase):
    CELL = "cmlbuf_x1"
    SITES = 32
    COUNTS = {"nmos": 3, "pmos": 0, "rppd": 2}


class PrivateTemporaryFolder(unittest.TestCase):
    """thruvo build gives KLayout a TMPDIR of its own, since the kit's PCell library
    writes and deletes fixed file names there."""

    def test_each_build_has_its_own_folder(self):
        seen = []

        def record(command, cwd, log, timeout, env=None):
            folder = Path(env["TMPDIR"])
            seen.append((folder, folder.is_dir()))
            raise ThruvoError("stopped after the environment was read")

        with tempfile.TemporaryDirectory(dir=ROOT / "build") as gds, mock.patch.object(build, "run", record), \
                mock.patch.object(build, "GDS", Path(gds)):
            for _ in range(2):
                with self.assertRaisesRegex(ThruvoError, "stopped after the environment was read"):
                    build.build("inv_ref")
        (first, first_there), (second, second_there) = seen
        self.assertTrue(first_there and second_there)
        self.assertNotEqual(first, second)
        self.assertNotEqual(first, Path(tempfile.gettempdir()))
        self.assertFalse(first.exists() or second.exists())


class BuildOrder(unittest.TestCase):
    """thruvo build makes the cells that a macro reads first, once a command."""

    def built(self, cells, shared):
        made = []

        def record(command, cwd, log, timeout, env=None):
            made.append(Path(command[-1]).stem)
            Path(command[command.index("-rd") + 1].split("=", 1)[1]).write_bytes(b"")

        with tempfile.TemporaryDirectory(dir=ROOT / "build") as gds, mock.patch.object(build, "run", record), \
                mock.patch.object(build, "GDS", Path(gds)):
            done = set() if shared else None
            for cell in cells:
                build.build(cell, done)
        return made

    def test_each_cell_once_in_one_command(self):
        made = self.built(["inv_ref", "cmos2cml_x1", "cml2cmos_x1", "cmlpair_x1"], shared=True)
        self.assertEqual(made, ["inv_ref", "cmos2cml_x1", "cml2cmos_x1", "cmlpair_x1"])

    def test_readers_first_without_a_command(self):
        self.assertEqual(self.built(["cmlpair_x1"], shared=False),
                         ["cmos2cml_x1", "inv_ref", "cml2cmos_x1", "cmlpair_x1"])
        self.assertEqual(self.built(["cmlbuf_x1_chain"], shared=False), ["cmlbias", "cmlbuf_x1", "cmlbuf_x1_chain"])


class CmlToCmosPlacement(Placement, unittest.TestCase):
    """cml2cmos_x1, with inv_ref built once for this module and placed as an instance."""

    CELL = "cml2cmos_x1"
    SITES = 37
    COUNTS = {"nmos": 3, "pmos": 2, "rppd": 0}

    def test_inverter_instance_at_the_right_end(self):
        placed = [
            instance.dcplx_trans
            for instance in self.top.each_inst()
            if self.layout.cell(instance.cell_index).name.split("$")[0] == "inv_ref"
        ]
        self.assertEqual(len(placed), 1)
        self.assertEqual(placed[0].rot(), 0)
        self.assertFalse(placed[0].is_mirror())
        self.assertAlmostEqual(placed[0].disp.x, self.width - INVERTER_WIDTH, places=6)
        self.assertAlmostEqual(placed[0].disp.y, 0.0, places=6)

    def test_mid_label_is_no_pin(self):
        texts = [shape.dtext for shape in self.top.shapes(self.layout.layer(8, 25)).each() if shape.is_text()]
        mid = [text.position() for text in texts if text.string == "MID"]
        self.assertEqual(len(mid), 1)
        probe = db.Region(db.DBox(mid[0], mid[0]).enlarged(0.001, 0.001).to_itype(self.layout.dbu))
        pins = db.Region(self.top.shapes(self.layout.layer(8, 2)))
        metal = db.Region(self.top.shapes(self.layout.layer(8, 0)))
        self.assertTrue(pins.interacting(probe).is_empty())
        self.assertFalse(metal.interacting(probe).is_empty())

    def test_missing_inverter_gds_fails(self):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            with self.assertRaises(ThruvoError):
                run_macro(ROOT / "cells" / self.CELL / f"{self.CELL}.rb", folder, inverter_gds=Path(folder) / "nothing_here.gds")
            log = (Path(folder) / "klayout.log").read_text()
        self.assertIn("nothing_here.gds not found; run thruvo build inv_ref first", log)


class CmlToCmosDoublePlacement(Placement, unittest.TestCase):
    """cml2cmos_x2, its output inverter drawn in the cell."""

    CELL = "cml2cmos_x2"
    SITES = 60
    COUNTS = {"nmos": 4, "pmos": 3, "rppd": 0}

    def test_pins_on_their_tracks_and_edges(self):
        for net, track, left in [("A", TRACK_P, True), ("A_N", TRACK_N, True), ("Y", TRACK_P, False)]:
            with self.subTest(net=net):
                boxes = pin_boxes(self.layout, self.top, 10, net)
                self.assertEqual(len(boxes), 1)
                self.assertAlmostEqual(boxes[0].center().y, track, places=6)
                self.assertAlmostEqual(boxes[0].left if left else boxes[0].right, 0.0 if left else self.width, places=6)

    def test_mid_label_is_no_pin(self):
        texts = [shape.dtext for shape in self.top.shapes(self.layout.layer(8, 25)).each() if shape.is_text()]
        mid = [text.position() for text in texts if text.string == "MID"]
        self.assertEqual(len(mid), 1)
        probe = db.Region(db.DBox(mid[0], mid[0]).enlarged(0.001, 0.001).to_itype(self.layout.dbu))
        pins = db.Region(self.top.shapes(self.layout.layer(8, 2)))
        metal = db.Region(self.top.shapes(self.layout.layer(8, 0)))
        self.assertTrue(pins.interacting(probe).is_empty())
        self.assertFalse(metal.interacting(probe).is_empty())


class BiasPlacement(Placement, unittest.TestCase):
    """cmlbias, whose capacitor XMC reaches down over the VSS rail so that its sources and drains join it."""

    CELL = "cmlbias"
    SITES = 86
    COUNTS = {"nmos": 4, "pmos": 0, "rppd": 5}

    def capacitor(self):
        boxes = [box for box in self.devices("nmos") if round(box.height(), 3) == 3.0]
        self.assertEqual(len(boxes), 1)
        return boxes[0]

    def test_nmos_between_rail_and_well(self):
        capacitor = self.capacitor()
        for box in self.devices("nmos"):
            if box != capacitor:
                self.assertGreaterEqual(round(box.bottom, 3), VSS_RAIL_TOP, str(box))
            self.assertLessEqual(round(box.top, 3), NWELL_BOTTOM - NWELL_SPACE, str(box))

    def test_capacitor_over_the_rail_clear_of_the_tie(self):
        capacitor = self.capacitor()
        self.assertLess(capacitor.bottom, VSS_RAIL_TOP)
        self.assertGreaterEqual(round(capacitor.bottom, 3), TIE_IMPLANT_TOP + IMPLANT_SPACE)

    def test_metal2_off_the_right_edge(self):
        metal2 = layer_box(self.layout, self.top, 10, 0)
        self.assertLessEqual(round(metal2.right, 3), round(self.width - RIGHT_METAL2_INSET, 3))

    def test_pins_from_the_left_edge(self):
        for net, track in (("IREF", TRACK_P), ("SWREF", TRACK_N)):
            boxes = pin_boxes(self.layout, self.top, 10, net)
            self.assertEqual(len(boxes), 1, net)
            self.assertAlmostEqual(boxes[0].left, 0.0, places=6)
            self.assertAlmostEqual(boxes[0].center().y, track, places=6)

    def test_vbn_pin_on_the_strip(self):
        boxes = pin_boxes(self.layout, self.top, 30, "VBN")
        self.assertEqual(len(boxes), 1)
        self.assertAlmostEqual(boxes[0].width(), self.width, places=6)
        self.assertAlmostEqual(boxes[0].center().y, VBN_Y, places=6)


class ArrayPlacement(Placement):
    """An abutment array: its cells built once for this module and placed as instances.

    PLACED gives each instance's cell and x in um, from the left.
    """

    PLACED = None

    def run_with(self, folder, **changed):
        variables = dict(sources_of(self.CELL), **changed)
        with self.assertRaises(ThruvoError):
            run_macro(ROOT / "cells" / self.CELL / f"{self.CELL}.rb", folder, **variables)
        return (Path(folder) / "klayout.log").read_text()

    def test_instances_abutted(self):
        placed = sorted(
            (instance.dcplx_trans.disp.x, self.layout.cell(instance.cell_index).name, instance.dcplx_trans)
            for instance in self.top.each_inst()
        )
        self.assertEqual([name for _, name, _ in placed], [name for name, _ in self.PLACED])
        for (x, _, transform), (_, expected) in zip(placed, self.PLACED):
            self.assertAlmostEqual(x, expected, places=6)
            self.assertAlmostEqual(transform.disp.y, 0.0, places=6)
            self.assertEqual(transform.rot(), 0)
            self.assertFalse(transform.is_mirror())

    def check_pins(self, signals):
        """signals maps a net to its track and its pin's left or right edge (None where free)."""
        for net, (track, left, right) in signals.items():
            boxes = pin_boxes(self.layout, self.top, 10, net)
            self.assertEqual(len(boxes), 1, net)
            self.assertAlmostEqual(boxes[0].center().y, track, places=6, msg=net)
            if left is not None:
                self.assertAlmostEqual(boxes[0].left, left, places=6, msg=net)
            if right is not None:
                self.assertAlmostEqual(boxes[0].right, right, places=6, msg=net)
        for layer, net in ((30, "VBN"), (8, "VDD"), (8, "VSS")):
            boxes = pin_boxes(self.layout, self.top, layer, net)
            self.assertEqual(len(boxes), 1, net)
            self.assertAlmostEqual(boxes[0].width(), self.width, places=6, msg=net)

    def test_missing_gds_fails(self):
        variable, cell = next(iter(SOURCES[self.CELL].items()))
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            log = self.run_with(folder, **{variable: Path(folder) / "nothing_here.gds"})
        self.assertIn(f"nothing_here.gds not found; run thruvo build {cell} first", log)

    def test_gds_without_its_cell_fails(self):
        (first, _), (last, cell) = list(SOURCES[self.CELL].items())[0], list(SOURCES[self.CELL].items())[-1]
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            log = self.run_with(folder, **{last: sources_of(self.CELL)[first]})
        self.assertIn(f"has no cell {cell}", log)


class ChainPlacement(ArrayPlacement, unittest.TestCase):
    """cmlbuf_x1_chain: cmlbias, then two cmlbuf_x1."""

    CELL = "cmlbuf_x1_chain"
    SITES = 150
    COUNTS = {"nmos": 0, "pmos": 0, "rppd": 0}
    PLACED = [("cmlbias", 0.0), ("cmlbuf_x1", BIAS_WIDTH), ("cmlbuf_x1", BIAS_WIDTH + BUFFER_WIDTH)]

    def test_port_pins_in_the_top_cell(self):
        self.check_pins({
            "IREF": (TRACK_P, 0.0, None),
            "SWREF": (TRACK_N, 0.0, None),
            "A": (TRACK_P, BIAS_WIDTH, None),
            "A_N": (TRACK_N, BIAS_WIDTH, None),
            "Y": (TRACK_P, None, self.width),
            "Y_N": (TRACK_N, None, self.width),
        })


class PairPlacement(ArrayPlacement, unittest.TestCase):
    """cmlpair_x1: cmos2cml_x1, then cml2cmos_x1."""

    CELL = "cmlpair_x1"
    SITES = 88
    COUNTS = {"nmos": 0, "pmos": 0, "rppd": 0}
    PLACED = [("cmos2cml_x1", 0.0), ("cml2cmos_x1", TRANSMIT_WIDTH)]

    def test_port_pins_in_the_top_cell(self):
        self.check_pins({"A": (TRACK_P, 0.0, None), "Y": (TRACK_P, None, self.width)})

    def test_swapped_input_tracks_fail(self):
        # a stand-in cml2cmos_x1 of the right width with A on track N and A_N on track P
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell("cml2cmos_x1")
            cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, RECEIVE_WIDTH, 11.34))
            pins, texts = layout.layer(10, 2), layout.layer(10, 25)
            for net, track, left, right in (("A", TRACK_N, 0.0, 1.0), ("A_N", TRACK_P, 0.0, 1.0),
                                            ("Y", TRACK_P, RECEIVE_WIDTH - 1.0, RECEIVE_WIDTH)):
                cell.shapes(pins).insert(db.DBox(left, track - 0.15, right, track + 0.15))
                cell.shapes(texts).insert(db.DText(net, db.DTrans(db.DVector((left + right) / 2, track))))
            gds = Path(folder) / "swapped.gds"
            layout.write(str(gds))
            log = self.run_with(folder, receive_gds=gds)
        self.assertIn("cmos2cml_x1's Y and cml2cmos_x1's A lie on different tracks", log)

    def test_no_pin_on_the_cml_pair(self):
        # Y and Y_N of cmos2cml_x1 are the pair's inner nets, labelled only inside it
        for net in ("Y_N", "A_N"):
            self.assertEqual(pin_boxes(self.layout, self.top, 10, net), [], net)


if __name__ == "__main__":
    unittest.main()

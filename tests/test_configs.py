import unittest

from thruvo import configs, rate, sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT

CASES = ROOT / "tests" / "cases" / "configs"
FIRST = CASES / "first.toml"
SECOND = CASES / "second.toml"


class ConfigOf(unittest.TestCase):
    def test_each_cell_in_its_own(self):
        self.assertEqual(configs.config_of("cmos2cml_x1", (FIRST, SECOND)), FIRST)
        self.assertEqual(configs.config_of("cmos2cml_x2", (FIRST, SECOND)), SECOND)

    def test_order_of_configurations_does_not_matter(self):
        self.assertEqual(configs.config_of("cmos2cml_x1", (SECOND, FIRST)), FIRST)
        self.assertEqual(configs.config_of("cmos2cml_x2", (SECOND, FIRST)), SECOND)

    def test_cell_in_two_libraries_fails(self):
        with self.assertRaisesRegex(ThruvoError, "cmos2cml_x1 is in the library of .*first.toml and .*twice.toml"):
            configs.config_of("cmos2cml_x1", (FIRST, CASES / "twice.toml"))

    def test_cell_in_no_library_fails(self):
        with self.assertRaisesRegex(ThruvoError, "cell nokit is in no sign-off library"):
            configs.config_of("nokit", (FIRST, SECOND))

    def test_missing_configuration_fails(self):
        with self.assertRaisesRegex(ThruvoError, "missing.toml not found"):
            configs.config_of("cmos2cml_x1", (CASES / "missing.toml", FIRST))

    def test_garbled_configuration_fails(self):
        with self.assertRaisesRegex(ThruvoError, "garbled.toml does not parse"):
            configs.config_of("cmos2cml_x1", (FIRST, CASES / "garbled.toml"))

    def test_cells_not_a_list_fails(self):
        with self.assertRaisesRegex(ThruvoError, "library.cells is not a list"):
            configs.config_of("cmos2cml_x2", (CASES / "cells_not_a_list.toml",))


class LimitsOf(unittest.TestCase):
    def test_included_file(self):
        self.assertEqual(configs.limits_of(SECOND), ROOT / "signoff" / "core.limits.toml")

    def test_no_include_fails(self):
        with self.assertRaisesRegex(ThruvoError, "includes no limits file"):
            configs.limits_of(CASES / "no_include.toml")


class LibraryPrefix(unittest.TestCase):
    def test_central_keeps_the_library_name(self):
        self.assertEqual(configs.library_prefix(FIRST.with_name("central.toml")), "thruvo")

    def test_other_configurations_add_their_name(self):
        self.assertEqual(configs.library_prefix(ROOT / "signoff" / "core.toml"), "thruvo_core")


class ProjectConfigurations(unittest.TestCase):
    """The project's own files: every x1 cell in central, the x2 converters in core."""

    def test_converters_by_drive(self):
        self.assertEqual(configs.config_of("cmos2cml_x1").name, "central.toml")
        self.assertEqual(configs.config_of("cml2cmos_x2").name, "core.toml")

    def test_benches_from_the_cells_configuration(self):
        names = [entry["name"] for entry in sim.load_benches("cmos2cml_x2")]
        self.assertEqual(names, ["cmos2cml_x2_tran", "cmos2cml_x2_rate"])
        self.assertEqual(str(sim.load_benches("cmos2cml_x2")[0]["source"]), "signoff/core.toml")

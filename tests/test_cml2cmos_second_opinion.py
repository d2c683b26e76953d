import unittest

from thruvo import sim
from thruvo.kit import ROOT, corners

CELL = "cml2cmos_x1"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL

# Hand and simulated gain must agree within this share, which a factor of 2 leaves
BAND = 0.15

# A and A_N at the mid level of cmos2cml_x1's output at tt, half its 380 mV swing under VDD
COMMON = 0.19

FIXTURE = """vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias
"""


def run(name, netlist, lines):
    """One deck of the cell with both inputs at the common mode, its 'name = value' lines by name."""
    body = FIXTURE + "\n".join(lines) + "\n"

    # the CDL calls inv_ref; the extracted netlist is flat
    schematic = netlist == sim.cell_netlist(CELL, schematic=True)
    netlists = [netlist, sim.cell_netlist("cmlbias", schematic=schematic)]
    if schematic:
        netlists += [sim.cell_netlist(other, schematic=True) for other in sim.called_cells(CELL)]
    log = sim.run_deck(FOLDER / name, f"{CELL} {name}; written by tests/test_cml2cmos_second_opinion.py",
                       corners()["tt"], netlists, body)
    return dict(sim.parse_figures(log, FOLDER / name / "ngspice.log"))


def inputs(ac):
    """A and A_N at the common mode; with ac, a differential of 1 V, A up and A_N down."""
    if not ac:
        return [f"va a 0 dc {{vdd-{COMMON}}}", f"van a_n 0 dc {{vdd-{COMMON}}}"]
    return [f"va a 0 dc {{vdd-{COMMON}}} ac 0.5", f"van a_n 0 dc {{vdd-{COMMON}}} ac 0.5 180"]


def ac_gain(name, netlist):
    """|v(mid)| and its phase in degrees at 1 kHz for a 1 V differential input."""
    values = run(name, netlist, inputs(True) + [
        "xdut a a_n y vbn vdd 0 cml2cmos_x1",
        "cload y 0 10f",
        ".control",
        "set num_threads=1",
        "ac lin 1 1k 1k",
        "let gain = vm(xdut.mid)",
        "let phase = vp(xdut.mid) * 180 / pi",
        "print gain phase",
        ".endc",
        ".end",
    ])
    return values["gain"], values["phase"]


def operating_point():
    """gm of XM2 and gds of XM2 and XM4 from the PSP devices of the schematic, and the pair's nodes."""
    return run("op", sim.cell_netlist(CELL, schematic=True), inputs(False) + [
        "xdut a a_n y vbn vdd 0 cml2cmos_x1",
        "cload y 0 10f",
        ".control",
        "set num_threads=1",
        "op",
        "let gm2 = @n.xdut.xm2.nsg13_lv_nmos[gm]",
        "let gm1 = @n.xdut.xm1.nsg13_lv_nmos[gm]",
        "let gds2 = @n.xdut.xm2.nsg13_lv_nmos[gds]",
        "let gds4 = @n.xdut.xm4.nsg13_lv_pmos[gds]",
        "let mid = v(xdut.mid)",
        "let d1 = v(xdut.d1)",
        "print gm2 gm1 gds2 gds4 mid d1",
        ".endc",
        ".end",
    ])


class HandGain(unittest.TestCase):
    """Gain from A - A_N to MID at the input common mode: gm of the pair over gds2 + gds4.

    The mirror gives MID the whole differential current gm (A - A_N), and MID sees the
    output resistances of XM2 and XM4 in parallel. The mirror's own error, 1 / (gm3 ro3),
    and the tail's finite resistance are left out.
    """

    @classmethod
    def setUpClass(cls):
        cls.points = operating_point()
        cls.hand = cls.points["gm2"] / (cls.points["gds2"] + cls.points["gds4"])
        cls.gains = {
            "extracted": ac_gain("ac_extracted", sim.cell_netlist(CELL, schematic=False)),
            "schematic": ac_gain("ac_schematic", sim.cell_netlist(CELL, schematic=True)),
        }
        points = cls.points
        print(
            f"\n{CELL} gain stage at tt, inputs at VDD - {COMMON} V: gm {points['gm2'] * 1e6:.1f} uS,"
            f" gds {points['gds2'] * 1e6:.2f} and {points['gds4'] * 1e6:.2f} uS, MID {points['mid']:.4f} V,"
            f" hand gain {cls.hand:.3f}; AC "
            + ", ".join(f"{gain:.3f} at {phase:.1f} degrees {name}" for name, (gain, phase) in cls.gains.items())
        )

    def test_gain_against_hand(self):
        for name, (gain, _) in self.gains.items():
            with self.subTest(netlist=name):
                self.assertLess(abs(gain / self.hand - 1), BAND)

    def test_band_catches_a_factor_of_two(self):
        for name, (gain, _) in self.gains.items():
            for wrong in (2 * gain, gain / 2):
                self.assertGreater(abs(wrong / self.hand - 1), BAND, msg=name)

    def test_mid_falls_as_a_rises(self):
        for name, (_, phase) in self.gains.items():
            with self.subTest(netlist=name):
                self.assertAlmostEqual(abs(phase), 180, delta=5)

    def test_pair_balanced(self):
        # equal inputs give the pair equal currents, so MID sits at the mirror's diode node
        self.assertAlmostEqual(self.points["gm1"] / self.points["gm2"], 1, delta=0.01)
        self.assertAlmostEqual(self.points["mid"], self.points["d1"], delta=0.01)


if __name__ == "__main__":
    unittest.main()

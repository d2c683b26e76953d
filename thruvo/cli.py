import argparse
import sys
import time

from thruvo.errors import ThruvoError


def command_build(args):
    from thruvo.build import build
    from thruvo.cells import expand

    built = set()
    for cell in expand(args.cells):
        start = time.monotonic()
        gds = build(cell, built)
        print(f"{cell}: {gds.relative_to(gds.parents[2])} in {time.monotonic() - start:.1f} s")


def command_sim(args):
    from thruvo.cells import expand
    from thruvo.kit import pick_corners
    from thruvo.sim import simulate

    corners = pick_corners(args.corner)
    for cell in expand(args.cells):
        simulate(cell, corners, schematic=args.schematic, benches=args.bench, against=args.against, netlist=args.netlist,
                 plot=args.plot, rate=args.rate)


def command_lef(args):
    from thruvo.cells import expand
    from thruvo.lef import write_lef

    for cell in expand(args.cells):
        print(write_lef(cell))


def command_drc(args):
    from thruvo.cells import expand
    from thruvo.drc import drc

    print(drc(expand(args.cells)))


def command_characterise(args):
    from thruvo.cells import expand
    from thruvo.characterise import characterise, over_budget, schematic_cells
    from thruvo.kit import pick_corners

    corners = pick_corners(args.corner)
    wall = cpu = 0.0
    cells = schematic_cells(args.cells) if args.schematic else expand(args.cells)
    for cell in cells:
        _, cell_wall, cell_cpu = characterise(cell, corners, kit_cell=args.against, schematic=args.schematic)
        wall += cell_wall
        cpu += cell_cpu
    print(over_budget(wall, cpu))


def command_liberty(args):
    from thruvo.characterise import write_against, write_libraries
    from thruvo.kit import pick_corners

    corners = pick_corners(args.corner)
    written = write_against(args.against, corners) if args.against else write_libraries(corners)
    for path in written:
        print(path)


def command_verilog(args):
    from thruvo.cells import expand
    from thruvo.characterise import write_models

    for path in write_models(expand(args.cells)):
        print(path)


def command_lvs(args):
    from thruvo.cells import expand
    from thruvo.lvs import lvs_cells

    lvs_cells(expand(args.cells), gds=args.gds, cdl=args.cdl)


def command_pex(args):
    from thruvo.cells import expand
    from thruvo.pex import check_choice, pex

    check_choice(args.mode, args.engine)
    for cell in expand(args.cells):
        pex(cell, mode=args.mode, engine=args.engine)


def command_datasheet(args):
    from thruvo.configs import CONFIGS
    from thruvo.datasheet import RUNS, default_parts, figures, print_figures, relative, write_doc

    if args.doc:
        if args.lib or args.cell or args.lef:
            raise ThruvoError("--doc writes the whole datasheet and takes no LIB, CELL or --lef")
        parts = default_parts(args.config or CONFIGS, args.runs or RUNS)
        print(relative(write_doc(args.doc, parts)))
        return
    if args.config or args.runs:
        raise ThruvoError("--config and --runs go with --doc")
    if not (args.lib and args.cell):
        raise ThruvoError("give LIB and CELL, or --doc OUT")
    print_figures(figures(args.lib, args.cell, args.lef))


def parser():
    top = argparse.ArgumentParser(prog="thruvo", description="SG13G2 CML/CMOS converter test structures")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="run a cell's layout macro into build/gds")
    build.add_argument("cells", nargs="+", metavar="CELL")
    build.set_defaults(run=command_build)

    sim = commands.add_parser("sim", help="run a cell's benches at each corner")
    sim.add_argument("cells", nargs="+", metavar="CELL")
    sim.add_argument("--corner", default="tt,ss", help="corners, comma separated (default tt,ss)")
    sim.add_argument("--schematic", action="store_true", help="simulate the CDL, the same as --netlist schematic")
    sim.add_argument("--netlist", help="extracted (default), schematic, or pex (kpex RC from thruvo pex)")
    sim.add_argument("--bench", action="append", help="only this bench (repeatable)")
    sim.add_argument("--against", metavar="KITCELL", help="also run the benches on this kit standard cell")
    sim.add_argument("--plot", action="store_true", help="draw the eye of each rate bench into its run folder")
    sim.add_argument("--rate", type=float, metavar="GBPS", help="the rate of --plot (default the highest passing rate)")
    sim.set_defaults(run=command_sim)

    pex = commands.add_parser("pex", help="parasitic extraction of a cell with kpex or Magic into build/pex")
    pex.add_argument("cells", nargs="+", metavar="CELL")
    pex.add_argument("--mode", default="RC", help="RC, CC, or C for CC with coupling lumped to ground (default RC)")
    pex.add_argument("--engine", default="kpex", help="kpex (default) or magic, Magic's own extraction")
    pex.set_defaults(run=command_pex)

    lef = commands.add_parser("lef", help="write a cell's LEF abstract from its GDS into build/lef")
    lef.add_argument("cells", nargs="+", metavar="CELL")
    lef.set_defaults(run=command_lef)

    drc = commands.add_parser("drc", help="the kit's DRC on every cell abutted to every cell")
    drc.add_argument("cells", nargs="+", metavar="CELL")
    drc.set_defaults(run=command_drc)

    characterise = commands.add_parser("characterise", help="NLDM tables, pin capacitance and leakage of a cell")
    characterise.add_argument("cells", nargs="+", metavar="CELL")
    characterise.add_argument("--corner", default="tt,ss", help="corners, comma separated (default tt,ss)")
    characterise.add_argument("--against", metavar="KITCELL", help="characterise this kit cell on our benches instead")
    characterise.add_argument("--schematic", action="store_true",
                              help="characterise the CDL, for a cell whose layout is not extracted yet")
    characterise.set_defaults(run=command_characterise)

    lib = commands.add_parser("liberty", help="write build/lib from the characterised cells")
    lib.add_argument("--corner", default="tt,ss", help="corners, comma separated (default tt,ss)")
    lib.add_argument("--against", metavar="KITCELL", help="write build/against from the kit cell's characterisation")
    lib.set_defaults(run=command_liberty)

    verilog = commands.add_parser("verilog", help="write a cell's Verilog model with its specify block into build/verilog")
    verilog.add_argument("cells", nargs="+", metavar="CELL")
    verilog.set_defaults(run=command_verilog)

    datasheet = commands.add_parser("datasheet", help="area, input capacitance, FO4 delay, leakage and energy from a "
                                    "Liberty file, or with --doc the datasheet from the last sign-off run")
    datasheet.add_argument("lib", metavar="LIB", nargs="?")
    datasheet.add_argument("cell", metavar="CELL", nargs="?")
    datasheet.add_argument("--lef", help="take the area from this LEF's SIZE, not from the Liberty file")
    datasheet.add_argument("--doc", metavar="OUT", help="write the datasheet to OUT, e.g. build/datasheet.rst")
    datasheet.add_argument("--runs", metavar="FOLDER",
                           help="the folder of each configuration's last sign-off run, NAME under it, for --doc "
                                "(default build/signoff)")
    datasheet.add_argument("--config", action="append",
                           help="a sign-off configuration of --doc, a part each in the order given "
                                "(default signoff/central.toml and signoff/core.toml)")
    datasheet.set_defaults(run=command_datasheet)

    lvs = commands.add_parser("lvs", help="the kit's KLayout LVS deck on a cell against its CDL (design time)")
    lvs.add_argument("cells", nargs="+", metavar="CELL")
    lvs.add_argument("--gds", help="this GDS in place of build/gds/CELL.gds")
    lvs.add_argument("--cdl", help="this CDL in place of cells/CELL/CELL.cdl")
    lvs.set_defaults(run=command_lvs)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except ThruvoError as error:
        print(f"thruvo: {error}", file=sys.stderr)
        return 1
    return 0

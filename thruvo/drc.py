import shutil
import xml.etree.ElementTree as ElementTree
from collections import Counter

from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, kit_path
from thruvo.tools import run, workers

FOLDER = ROOT / "build" / "drc"
GDS = ROOT / "build" / "gds"
ROW_GAP_UM = 5.0


def abutments(cells):
    """Every ordered pair of cells, plain and with either one mirrored about y."""
    pairs = []
    for left in cells:
        for right in cells:
            pairs += [(left, False, right, False), (left, False, right, True), (left, True, right, False)]
    return pairs


def assemble(cells, target, gds_folder=GDS):
    """One GDS with each abutted pair on its own row, top cell 'core'."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    copies = {}
    for cell in cells:
        gds = gds_folder / f"{cell}.gds"
        if not gds.is_file():
            raise ThruvoError(f"no {gds}; run thruvo build {cell} first")
        source = db.Layout()
        source.read(str(gds))
        if source.cell(cell) is None:
            raise ThruvoError(f"{gds} has no cell {cell}")
        copy = layout.create_cell(cell)
        copy.copy_tree(source.cell(cell))
        copies[cell] = copy

    # rows of pairs
    y = 0.0
    for left, left_mirrored, right, right_mirrored in abutments(cells):
        x = 0.0
        height = 0.0
        for name, mirrored in ((left, left_mirrored), (right, right_mirrored)):
            box = copies[name].dbbox()
            if mirrored:
                transform = db.DTrans(db.DTrans.M90, x + box.right, y)
            else:
                transform = db.DTrans(x, y)
            top.insert(db.DCellInstArray(copies[name].cell_index(), transform))
            x += box.width()
            height = max(height, box.height())
        y += height + ROW_GAP_UM
    layout.write(str(target))


def violations(lyrdb):
    """Items of a KLayout marker database, counted by category."""
    try:
        tree = ElementTree.parse(lyrdb)
    except FileNotFoundError:
        raise ThruvoError(f"the DRC wrote no report {lyrdb}") from None
    except ElementTree.ParseError as error:
        raise ThruvoError(f"cannot read DRC report {lyrdb}: {error}") from None
    items = tree.getroot().find("items")
    if items is None:
        raise ThruvoError(f"DRC report {lyrdb} has no items section")
    counts = Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ThruvoError(f"DRC report {lyrdb} has an item without a category")
        counts[category.strip("'")] += 1
    return counts


def run_deck(cells, gds_folder=GDS, folder=FOLDER, tables=()):
    """Violations by rule of every cell abutted to every cell, and the report read.

    tables narrows the deck to some of its rule tables, for tests only.
    """
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "core.gds"
    assemble(cells, gds, gds_folder)
    run_folder = folder / "core"
    shutil.rmtree(run_folder, ignore_errors=True)
    script = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not script.is_file():
        raise ThruvoError(f"the kit has no DRC script {script}")
    # run_drc.py exits 1 when it finds violations; the report tells
    done = run(
        ["python3", str(script), f"--path={gds}", "--topcell=core", f"--run_dir={run_folder}",
         "--no_density", f"--mp={workers()}", *[f"--table={table}" for table in tables]],
        cwd=folder,
        log=folder / "core.log",
        timeout=1800,
        allowed=(0, 1),
    )
    # one merged report, or the one table's report when tables narrow the run
    reports = sorted(run_folder.glob("*_full.lyrdb")) or sorted(run_folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise ThruvoError(f"the DRC wrote {len(reports)} reports in {run_folder}, not one")
    counts = violations(reports[0])
    if done.returncode != 0 and not counts:
        raise ThruvoError(f"the DRC exited with {done.returncode} and reported nothing; see {folder / 'core.log'}")
    return counts, reports[0]


def drc(cells):
    """The kit's DRC deck on every cell abutted to every cell; raises on any violation."""
    counts, report = run_deck(cells)
    pairs = len(abutments(cells))
    if counts:
        listing = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        raise ThruvoError(f"DRC of {pairs} abutted pairs of {', '.join(cells)}: {listing}")
    return f"DRC of {pairs} abutted pairs of {', '.join(cells)}: no violation ({report.relative_to(ROOT)})"

from thruvo.cells import check_cell
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT
from thruvo.tools import run

GDS = ROOT / "build" / "gds"


def build(cell):
    """Run the cell's Ruby macro in KLayout and return the GDS it wrote."""
    folder = check_cell(cell)
    GDS.mkdir(parents=True, exist_ok=True)
    target = GDS / f"{cell}.gds"
    target.unlink(missing_ok=True)
    log = ROOT / "build" / "log" / f"build_{cell}.log"
    run(
        ["klayout", "-zz", "-rd", f"output={target}", "-r", str(folder / f"{cell}.rb")],
        cwd=ROOT,
        log=log,
        timeout=300,
    )
    text = log.read_text(errors="replace")
    if "ERROR" in text or not target.is_file():
        raise ThruvoError(f"klayout did not write {target.relative_to(ROOT)}; see {log.relative_to(ROOT)}")
    return target

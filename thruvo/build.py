import tempfile

from thruvo.cells import check_cell
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, child_env
from thruvo.tools import run

GDS = ROOT / "build" / "gds"

# cells whose macros read other cells' GDS, which are built first
READS = {
    "cml2cmos_x1": ["inv_ref"],
    "cmlbuf_x1_chain": ["cmlbias", "cmlbuf_x1"],
    "cmlpair_x1": ["cmos2cml_x1", "cml2cmos_x1"],
}


def build(cell, built=None):
    """Run the cell's Ruby macro in KLayout and return the GDS it wrote.

    The cells that its macro reads are built first, so that it never reads a stale GDS,
    unless built, the set of cells that this command has already built, holds them.
    """
    folder = check_cell(cell)
    for needed in READS.get(cell, []):
        if built is None or needed not in built:
            build(needed, built)
    GDS.mkdir(parents=True, exist_ok=True)
    target = GDS / f"{cell}.gds"
    target.unlink(missing_ok=True)
    log = ROOT / "build" / "log" / f"build_{cell}.log"

    # The kit's PCell library writes each device's preprocessed code to one fixed name in
    # the temporary folder and deletes it, so two builds at once on one TMPDIR can read
    # the other's half-written or deleted file. Each build gets a folder of its own.
    try:
        with tempfile.TemporaryDirectory(prefix=f"thruvo-build-{cell}-") as private:
            run(
                ["klayout", "-zz", "-rd", f"output={target}", "-r", str(folder / f"{cell}.rb")],
                cwd=ROOT,
                log=log,
                timeout=300,
                env=child_env({"TMPDIR": private}),
            )
    except ThruvoError as error:
        text = log.read_text(errors="replace") if log.is_file() else ""
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line]
        raise ThruvoError(f"{error}" + (f": {errors[0]}" if errors else "")) from None
    text = log.read_text(errors="replace")
    if "ERROR" in text or not target.is_file():
        raise ThruvoError(f"klayout did not write {target.relative_to(ROOT)}; see {log.relative_to(ROOT)}")
    if built is not None:
        built.add(cell)
    return target

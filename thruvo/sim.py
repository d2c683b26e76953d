import csv
import re
import shlex
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thruvo.configs import config_of, read_config
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, child_env, kit_path, need_tool
from thruvo.pex import kpex_paths, read_netlist
from thruvo.rate import BENCHES as RATE_BENCHES
from thruvo.rate import eye
from thruvo.tools import read_text, run, workers

SIM = ROOT / "build" / "sim"
EXTRACTED = ROOT / "build" / "extracted"
PEX = ROOT / "build" / "pex"
NETLISTS = ("extracted", "schematic", "pex")
KIT_CELLS = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_PREFIX = "sg13g2_"

# ngspice runs: a hang guard only, the decks fix their own end time and step
TIMEOUT = 600

# Each run's ngspice CPU seconds, and the budget of the sign-off stage that runs the
# same benches, by configuration (architecture, CI and budgets table)
CPU_FILE = "ngspice.cpu"
SIGNOFF_CPU_MINUTES = {"central": 20, "core": 26}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# ngspice log lines that void a run
CONVERGENCE = re.compile(
    r"timestep too small|singular matrix|gmin stepping failed|source stepping failed"
    r"|iteration limit reached|no convergence|transient op failed",
    re.IGNORECASE,
)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def load_benches(cell, names=None, config=None):
    """The [[bench]] entries for cell, in file order, from the configuration whose library holds it."""
    config = Path(config) if config else config_of(cell)
    entries = {}
    for entry in read_config(config).get("bench", []):
        if "name" not in entry or "deck" not in entry:
            raise ThruvoError(f"{relative(config)}: a [[bench]] lacks name or deck")
        entries[entry["name"]] = dict(entry, source=relative(config))

    found = [entry for entry in entries.values() if entry.get("cell") == cell]
    if names:
        known = {entry["name"] for entry in found}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise ThruvoError(f"cell {cell} has no bench {', '.join(unknown)}; benches: {', '.join(sorted(known))}")
        found = [entry for entry in found if entry["name"] in names]
    if not found:
        raise ThruvoError(f"cell {cell} has no [[bench]] in {relative(config)}")
    return found


def cell_netlist(cell, schematic):
    """The netlist a cell is simulated on: its CDL, or the extracted netlist."""
    if schematic:
        path = ROOT / "cells" / cell / f"{cell}.cdl"
        if not path.is_file():
            raise ThruvoError(f"{relative(path)} not found")
        return path
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise ThruvoError(
            f"{relative(path)} not found; `signoff extract signoff/central.toml {cell}` makes it"
            " (or use --schematic)"
        )
    return path


def pex_wrapper(cell, folder):
    """The kpex RC netlist of `thruvo pex CELL --mode RC` as cell, its ports in the CDL's order.

    kpex orders the ports its own way, so its subckt is renamed and wrapped by port name.
    The kit's MOS models add estimated layout parasitics unless pre_layout=0, which the
    extraction already holds, so every sg13 MOS gets pre_layout=0 as sign-off's extracted
    netlist has. A net on capacitors only (inv_ref's unconnected VBN strip) has no DC path
    and makes the matrix singular, so it gets 1e15 Ohm to ground, as there too.
    """
    _, source = kpex_paths(f"{cell}.gds", cell, PEX / cell, "magic", "RC")
    if not source.is_file():
        raise ThruvoError(f"{relative(source)} not found; `python3 -m thruvo pex {cell} --mode RC` makes it")
    ours = subckt_ports(cell_netlist(cell, schematic=True), cell)
    theirs = subckt_ports(source, cell)
    if sorted(ours) != sorted(theirs):
        raise ThruvoError(f"{relative(source)} has ports {' '.join(theirs)}, {cell} has {' '.join(ours)}")

    inner = f"{cell}_pex"
    floating = floating_nets(read_netlist(source, cell))
    lines = []
    for line in source.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends") and len(fields) > 1 and fields[1].lower() == cell.lower():
            fields[1] = inner
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            line = "".join(f"Rfloat{number} {net} 0 1e15\n" for number, net in enumerate(floating)) + line
        elif fields and fields[0][0] in "xX" and any(re.fullmatch(r"sg13_(lv|hv)_[np]mos", word) for word in fields):
            if "pre_layout=" in line:
                raise ThruvoError(f"{relative(source)}: {fields[0]} already sets pre_layout")
            line = re.sub(r"\s[$;].*$", "", line) + " pre_layout=0"
        lines[index] = line

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}-pex.spice"
    path.write_text(
        f"* {cell} from its kpex RC netlist {relative(source)}; written by thruvo sim\n"
        + "\n".join(lines[1:] if lines and lines[0].startswith("*") else lines)
        + "\n"
        f".subckt {cell} {' '.join(ours)}\n"
        f"xpex {' '.join(theirs)} {inner}\n"
        f".ends {cell}\n"
    )
    return path


def floating_nets(subckt):
    """Nets that touch only capacitors: no port, device or resistor."""
    wired = {port.upper() for port in subckt.ports}
    for element in subckt.elements:
        if element.name[0].upper() != "C":
            wired.update(node.upper() for node in element.nodes)
    return sorted({node for element in subckt.capacitors for node in element.nodes if node.upper() not in wired})


def subckt_ports(path, name):
    """Port names of subckt name in a netlist, in order, upper case."""
    lines = Path(path).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            ports = fields[2:]
            for more in lines[index + 1 :]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.upper() for port in ports if "=" not in port]
    raise ThruvoError(f"no subckt {name} in {path}")


def kit_wrapper(cell, kit_cell, folder, schematic):
    """A netlist that defines cell as the kit's standard cell kit_cell, matching ports by name.

    The kit cell is the kit's own SPICE netlist with --schematic, else its layout extracted
    by `signoff extract`, as our cell is.
    """
    if schematic:
        library = kit_path(*KIT_CELLS)
        if not library.is_file():
            raise ThruvoError(f"kit standard cells not found at {library}")
    else:
        library = EXTRACTED / f"{kit_cell}.spice"
        if not library.is_file():
            raise ThruvoError(
                f"{relative(library)} not found; `signoff extract signoff/central.toml {kit_cell}` makes it"
            )
    ours = subckt_ports(cell_netlist(cell, schematic=True), cell)
    theirs = subckt_ports(library, kit_cell)
    if sorted(ours) != sorted(theirs):
        raise ThruvoError(f"{kit_cell} has ports {' '.join(theirs)}, {cell} has {' '.join(ours)}")

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kit_cell}{'-schematic' if schematic else ''}.spice"
    path.write_text(
        f"* {kit_cell} of the kit's standard cells as {cell}; written by thruvo sim\n"
        f".include {library}\n"
        f".subckt {cell} {' '.join(ours)}\n"
        f"xkit {' '.join(theirs)} {kit_cell}\n"
        f".ends {cell}\n"
    )
    return path


def deck_text(title, corner, netlist, body):
    """A deck as signoff builds it: title, models, temperature, supply, cells, then the bench.

    netlist is one path or a list of them, one a cell.
    """
    netlists = netlist if isinstance(netlist, (list, tuple)) else [netlist]
    lines = [f"* {title}"]
    lines += corner.model_lines()
    lines += [
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".include {path}" for path in netlists]
    return "\n".join(lines) + "\n" + body.rstrip("\n") + "\n"


def instanced(body, wanted):
    """The model names of a bench body's X lines that wanted accepts, in order, each once."""
    found = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if words and wanted(words[-1]) and words[-1] not in found:
            found.append(words[-1])
    return found


def cells_used(body):
    """Our cells that a bench body instantiates, by the model name of its X lines, in order."""
    from thruvo.cells import CELLS

    return instanced(body, lambda name: name in CELLS)


def kit_cells_used(body):
    """The kit's standard cells that a bench body instantiates, by the sg13g2_ model name of its X lines, in order."""
    return instanced(body, lambda name: name.lower().startswith(KIT_PREFIX))


def kit_netlists(cells, schematic):
    """The netlists that define the kit cells: the kit's SPICE library once, or each cell as `signoff extract` wrote it."""
    if not cells:
        return []
    if schematic:
        library = kit_path(*KIT_CELLS)
        if not library.is_file():
            raise ThruvoError(f"kit standard cells not found at {library}")
        return [library]
    found = []
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise ThruvoError(f"{relative(path)} not found; `signoff extract signoff/central.toml {cell}` makes it")
        found.append(path)
    return found


def called_cells(cell):
    """Our cells that a cell's CDL calls, at any depth, in order, each once."""
    found = []
    waiting = [cell]
    while waiting:
        text = cell_netlist(waiting.pop(0), schematic=True).read_text()
        for other in cells_used(text):
            if other != cell and other not in found:
                found.append(other)
                waiting.append(other)
    return found


def bench_netlists(bench, netlist, label):
    """The netlist of the bench's own cell, of every other cell of ours that its deck uses, and of its kit cells.

    The other cells take the same kind of netlist, the CDL for a schematic run and the
    netlist of `signoff extract` otherwise, as sign-off gives every cell of the library.
    A schematic run also takes the CDL of each cell that a CDL calls (cml2cmos_x1 calls
    inv_ref); the extracted netlist is flat and needs none. The kit's standard cells, such
    as a driver, come last: the kit's SPICE library for a schematic run, else each cell as
    `signoff extract` wrote it, as sign-off gives them.
    """
    own = bench.get("cell")
    schematic = label == "schematic"
    used = cells_used(bench_body(bench["deck"]))
    if schematic:
        for cell in [own, *used] if own else list(used):
            used += [other for other in called_cells(cell) if other not in used]
    netlists = [netlist]
    for other in dict.fromkeys(used):
        if other != own:
            netlists.append(cell_netlist(other, schematic=schematic))
    return netlists + kit_netlists(kit_cells_used(bench_body(bench["deck"])), schematic)


def bench_body(deck):
    """A bench deck without its title line."""
    path = ROOT / deck
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ThruvoError(f"bench deck {deck} not found") from None
    return text.split("\n", 1)[1] if "\n" in text else ""


def check_log(log):
    """Raise on a convergence failure or an error in an ngspice log."""
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if CONVERGENCE.search(line):
            raise ThruvoError(f"ngspice did not converge: {line.strip()!r}; see {relative(log)}")
        if ERROR.search(line):
            raise ThruvoError(f"ngspice reports {line.strip()!r}; see {relative(log)}")
    return text


def parse_figures(text, where):
    """Lines 'name = number' as (name, value); a value that is not a finite number fails."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ThruvoError(f"{where}: figure {name} is {word!r}, not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ThruvoError(f"{where}: figure {name} is {word}")
        figures.append((name, value))
    return figures


def run_deck(folder, title, corner, netlist, body):
    """Write and run one deck in its own folder with the kit's .spiceinit; return the log text."""
    need_tool("ngspice")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_path("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text(title, corner, netlist, body))
    log = folder / "ngspice.log"
    done = run(["ngspice", "-b", "run.sp"], cwd=folder, log=log, timeout=TIMEOUT, env=child_env())
    (folder / CPU_FILE).write_text(f"{done.cpu_seconds:.3f}\n")
    return check_log(log)


def cpu_seconds(folder):
    """ngspice's CPU time of the run in folder, as run_deck wrote it."""
    path = Path(folder) / CPU_FILE
    text = read_text(relative(path), "; thruvo sim writes it with each run")
    try:
        value = float(text)
    except ValueError:
        raise ThruvoError(f"{relative(path)} holds {text.strip()!r}, not a number of seconds") from None
    if not value >= 0:
        raise ThruvoError(f"{relative(path)} holds {value!r}, not a number of seconds")
    return value


def rate_cpu_lines(cell, jobs):
    """One line for each rate bench: its ngspice CPU time at each corner against the stage's budget."""
    stage = config_of(cell).stem
    lines = []
    for name in dict.fromkeys(entry["name"] for entry, *_ in jobs if entry["name"] in RATE_BENCHES):
        found = [(corner.name, label, cpu_seconds(folder)) for entry, corner, label, _, folder in jobs
                 if entry["name"] == name]
        total = sum(seconds for _, _, seconds in found)
        parts = ", ".join(f"{seconds:.1f} s at {corner} ({label})" for corner, label, seconds in found)
        lines.append(f"{name}: ngspice CPU {parts}; {total / 60:.2f} CPU minutes of the "
                     f"{SIGNOFF_CPU_MINUTES[stage]} that signoff {stage} may take")
    return lines


def corner_env(folder, corner):
    return child_env(
        {
            "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner.name,
            "SIGNOFF_PROCESS": corner.process,
            "SIGNOFF_VDD": f"{corner.vdd:g}",
            "SIGNOFF_TEMP": f"{corner.temp:g}",
            "SIGNOFF_SEED": "1",
        }
    )


def run_bench(bench, corner, netlist, folder, label):
    """One bench at one corner: ngspice, then its post measurement; return its figures."""
    title = f"{bench['name']} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, {label}; written by thruvo sim"
    log = run_deck(folder, title, corner, bench_netlists(bench, netlist, label), bench_body(bench["deck"]))
    figures = parse_figures(log, relative(folder / "ngspice.log"))

    if "post" in bench:
        post_log = folder / "post.log"
        try:
            run(shlex.split(bench["post"]), cwd=ROOT, log=post_log, timeout=TIMEOUT, env=corner_env(folder, corner))
        except ThruvoError as error:
            lines = post_log.read_text(errors="replace").strip().splitlines() if post_log.is_file() else []
            raise ThruvoError(f"{error}: {lines[-1] if lines else 'no output'}") from None
        figures += parse_figures(post_log.read_text(errors="replace"), relative(post_log))

    if not figures:
        raise ThruvoError(f"bench {bench['name']} printed no figures at {corner.name}; see {relative(folder)}")
    return figures


def simulate(cell, corners, schematic=False, benches=None, against=None, netlist=None, plot=False, rate=None):
    """Run the cell's benches at each corner, print the figures, write build/sim/CELL/figures.csv.

    netlist is extracted, schematic or pex; schematic=True is the same as netlist schematic.
    plot draws the eye of each rate bench at rate, by default its highest passing rate.
    """
    if netlist is None:
        netlist = "schematic" if schematic else "extracted"
    if netlist not in NETLISTS:
        raise ThruvoError(f"unknown netlist {netlist!r}; netlists: {', '.join(NETLISTS)}")
    if schematic and netlist != "schematic":
        raise ThruvoError(f"--schematic and --netlist {netlist} disagree")
    if netlist == "pex" and against:
        raise ThruvoError("--against runs the kit cell on the extracted or schematic netlist, not with --netlist pex")
    schematic = netlist == "schematic"
    need_tool("ngspice")
    entries = load_benches(cell, benches)
    plotted = plotted_benches(cell, entries, plot, rate)
    top = SIM / cell
    table = top / "figures.csv"
    table.unlink(missing_ok=True)

    # netlists: ours, and the kit cell in place of ours
    if schematic:
        netlists = [("schematic", cell_netlist(cell, True), "-schematic")]
    elif netlist == "pex":
        netlists = [("pex", pex_wrapper(cell, top), "-pex")]
    else:
        netlists = [("extracted", cell_netlist(cell, False), "")]
    if against:
        netlists.append((against, kit_wrapper(cell, against, top, schematic), f"-{against}"))

    jobs = [
        (entry, corner, label, netlist, top / entry["name"] / f"{corner.name}{suffix}")
        for entry in entries
        for corner in corners
        for label, netlist, suffix in netlists
    ]

    def job(item):
        entry, corner, label, netlist, folder = item
        try:
            return run_bench(entry, corner, netlist, folder, label), None
        except ThruvoError as error:
            return None, f"{entry['name']} at {corner.name} ({label}): {error}"

    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        results = list(pool.map(job, jobs))

    # rows in job order
    rows = []
    errors = []
    for (entry, corner, label, _, _), (figures, error) in zip(jobs, results):
        if error:
            errors.append(error)
            continue
        for name, value in figures:
            rows.append((label, entry["name"], corner.name, name, value))

    print_table(cell, rows, [label for label, _, _ in netlists], [corner.name for corner in corners])
    if errors:
        raise ThruvoError("runs failed:\n  " + "\n  ".join(errors))

    with open(table, "w", newline="") as out:
        out.write("# written by thruvo sim (thruvo/sim.py)\n")
        writer = csv.writer(out)
        writer.writerow(["netlist", "bench", "corner", "figure", "value"])
        for label, bench, corner, name, value in rows:
            writer.writerow([label, bench, corner, name, f"{value:.6g}"])
    print(f"figures in {relative(table)}")
    for line in rate_cpu_lines(cell, jobs):
        print(line)

    # eyes of the rate benches
    for entry, _, _, _, folder in jobs:
        if entry["name"] in plotted:
            print(f"eye in {relative(eye(entry['name'], folder, rate))}")
    return rows


def plotted_benches(cell, entries, plot, rate):
    """The rate benches whose eyes --plot draws; a --rate that no rate bench lists fails."""
    if rate is not None and not plot:
        raise ThruvoError("--rate picks the rate of --plot; give --plot too")
    if not plot:
        return []
    found = [entry["name"] for entry in entries if entry["name"] in RATE_BENCHES]
    if not found:
        raise ThruvoError(f"cell {cell} has no rate bench to plot")
    for name in found:
        if rate is not None and rate not in RATE_BENCHES[name].rates:
            listed = ", ".join(f"{listed:g}" for listed in RATE_BENCHES[name].rates)
            raise ThruvoError(f"{name} lists no rate {rate:g} Gb/s; rates: {listed}")
    return found


def print_table(cell, rows, labels, corners):
    """Figures as rows, one column a corner and netlist."""
    columns = [(corner, label) for corner in corners for label in labels]

    # a figure printed several times (each output and edge) keeps every value, numbered
    values = {}
    counts = {}
    for label, bench, corner, name, value in rows:
        key = (label, corner, f"{bench}.{name}")
        counts[key] = counts.get(key, 0) + 1
        values[(label, corner, f"{bench}.{name}", counts[key])] = value
    most = {}
    for (label, corner, figure), count in counts.items():
        most[figure] = max(most.get(figure, 0), count)
    figures = []
    for figure in dict.fromkeys(f"{bench}.{name}" for _, bench, _, name, _ in rows):
        figures += [(figure, 1)] if most[figure] == 1 else [(figure, number) for number in range(1, most[figure] + 1)]
    values = {(label, corner, figure if most[figure] == 1 else f"{figure} #{number}"): value
              for (label, corner, figure, number), value in values.items()}
    figures = [figure if most[figure] == 1 else f"{figure} #{number}" for figure, number in figures]
    if not figures:
        return
    heads = [f"{corner} {label}" for corner, label in columns]
    width = max(len(figure) for figure in figures)
    print(f"{cell}")
    print("  " + "figure".ljust(width) + "".join(f"  {head:>20}" for head in heads))
    for figure in figures:
        cells = []
        for corner, label in columns:
            value = values.get((label, corner, figure))
            cells.append(f"  {'-' if value is None else f'{value:.6g}':>20}")
        print("  " + figure.ljust(width) + "".join(cells))

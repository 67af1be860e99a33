import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["interposer", "rx_frontend", "clock_split", "rx_bit", "rx_clock", "lane"]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vdd_tx: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return cls(name=os.environ["SIGNOFF_CORNER"],
                   vdd=vdd,
                   vdd_tx=float(os.environ.get("SIGNOFF_VDD_TX", vdd)),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   workdir=Path(os.environ["SIGNOFF_DIR"]))


def stdcell_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"kit standard cells not found at {path}")
    return path


@dataclass
class Deck:
    title: str
    corner: Corner
    cells: Path = None
    body: list = field(default_factory=list)
    # KLU gives the transients of the sparse default at less CPU, but it breaks .noise
    klu: bool = False

    def add(self, *lines):
        self.body.extend(lines)

    def level_files(self):
        return level_files(self.cells or self.corner.netlist)

    def hierarchy(self):
        """Node names of this deck's body as ngspice will give them."""
        from tramline.netlist import deck_hierarchy
        return deck_hierarchy([self.cells or self.corner.netlist, *self.level_files()], self.body)

    def text(self, analysis, saves, output, control=None):
        cells = self.cells or self.corner.netlist
        lines = [self.title,
                 f".include {self.corner.header}",
                 f".include {cells}",
                 f".include {stdcell_library()}"]
        lines += [f".include {path}" for path in self.level_files()]
        lines += [f".param vdd={self.corner.vdd} vdd_tx={self.corner.vdd_tx}"]
        if self.klu:
            lines += [".option klu"]
        lines += self.body
        lines += [analysis,
                  ".control",
                  "set num_threads=1",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "option numdgt=9",
                  *(control or ["run", f"wrdata {output} " + " ".join(saves)]),
                  ".endc",
                  ".end", ""]
        return "\n".join(lines)


def level_files(cells):
    """The hand-written levels, less any that the cell netlist defines itself (a drawn block's
    extracted netlist), which ngspice would otherwise keep silently."""
    from tramline.netlist import read_with_includes
    text = read_with_includes(cells)
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I)}
    return [ROOT / "spice" / f"{level}.spice" for level in LEVELS if level not in defined]


def run(deck, name, analysis, saves):
    """Write DECK as NAME.sp in the corner's folder, run ngspice on it, return the wrdata path."""
    workdir = deck.corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{name}.txt"
    if output.exists():
        output.unlink()
    (workdir / f"{name}.sp").write_text(deck.text(analysis, saves, output.name))
    run_deck(workdir, name)
    if not output.is_file():
        raise SimulationError(f"{name}: ngspice wrote no {output.name}")
    return output


def operating_point(deck, name, nodes):
    """Voltages of NODES at DECK's operating point."""
    workdir = deck.corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    control = ["op", *(f"print v({node})" for node in nodes)]
    (workdir / f"{name}.sp").write_text(deck.text("", [], "", control))
    return printed_voltages(run_deck(workdir, name), nodes)


def printed_voltages(log, nodes):
    values = {}
    for node in nodes:
        found = re.findall(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)$", log, flags=re.M | re.I)
        if len(found) != 1:
            raise SimulationError(f"ngspice printed {len(found)} values of v({node})")
        values[node] = float(found[0])
    return values


# ngspice only warns on these and runs on: a preset lost on a renamed node, or a second
# definition of a subcircuit that silently keeps the first
IGNORED_BY_NGSPICE = ("ic on non-existent node", "nodeset on non-existent node", "redefinition of .subckt")


def fatal_line(line):
    lowered = line.strip().lower()
    return (lowered.startswith(("error", "fatal")) or "simulation(s) aborted" in lowered
            or "timestep too small" in lowered
            or (lowered.startswith("warning") and any(text in lowered for text in IGNORED_BY_NGSPICE)))


def run_deck(workdir, name):
    """Run ngspice on NAME.sp in workdir; return its log, or raise if the run failed."""
    deck_path = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if spiceinit.is_file() and not (workdir / ".spiceinit").exists():
        (workdir / ".spiceinit").write_text(spiceinit.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"# ngspice {name}: {cpu:.1f} CPU s", flush=True)
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines() if fatal_line(line)]
    if result.returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {log}")
    return text

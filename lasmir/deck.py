"""Deck assembly and ngspice runs for the project's own bench drivers."""
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# process, resistor corner, capacitor corner
CORNERS = {"tt": ("tt", "typical", "typical"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
# passives against transistors, for the crossed-corner runs outside sign-off
CROSSED = {"ss_lowrc": ("ss", "low", "low"), "ff_highrc": ("ff", "high", "high")}
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-40.0, 125.0)


class DeckError(RuntimeError):
    pass


def check_point(corner, vdd, temp):
    """Refuse a corner, supply or temperature outside the specification."""
    if corner not in CORNERS and corner not in CROSSED:
        raise DeckError(f"unknown corner '{corner}'; the kit's corners here are {', '.join(sorted(CORNERS))}")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise DeckError(f"VDD {vdd} V lies outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise DeckError(f"TEMP {temp} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")


def kit_header(corner, vdd, temp):
    """Model includes for one corner, as the kit's combined library lays them out."""
    check_point(corner, vdd, temp)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise DeckError(f"the kit's combined models are missing at {kit}")
    process, res, cap = CORNERS.get(corner) or CROSSED[corner]
    res_name = "nom" if res == "typical" else res
    cap_name = "nom" if cap == "typical" else cap
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}" for name in (
        f"parameters_fet_{process}.spice", f"parameters_res_{res_name}.spice", f"parameters_cap_{cap_name}.spice",
        "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
        "models_resistors.spice", "models_capacitors.spice")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}.spice", f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def defined_cells(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DeckError(f"missing cell netlist {path}")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}


def cell_includes(rest=False):
    """The leaf cells: signoff's netlist where signoff runs us, else the project's netlists. With
    rest, a deck that needs more cells than signoff gives (the drawn core's configuration gives
    only the core) takes the project's netlists of the cells that signoff's netlist lacks."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given and not rest:
        return f".include {given}"
    netlists = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not netlists:
        raise DeckError("no cell netlists in build/xschem; run make netlist")
    if given:
        drawn = defined_cells(given)
        netlists = [path for path in netlists if path.stem.lower() not in drawn] + [pathlib.Path(given)]
    return "\n".join(f".include {path}" for path in netlists)


def inline(path, seen=()):
    """A project SPICE file with its project includes read in and $ROOT filled in."""
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise DeckError(f"missing SPICE file {path}")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"(?i)\.inc\w*\s+['\"]?([^'\"\s]+)", line)
        if match and not match[1].startswith("/"):
            child = (path.parent / match[1]).resolve()
            if child not in seen:
                lines.append(inline(child, (*seen, path)))
            continue
        lines.append(line)
    return "\n".join(lines)


def point(corner=None, vdd=None, temp=None):
    """Corner, supply and temperature: those given, else signoff's environment, else typical;
    refused outside the specification."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", 1.8))
    temp = temp if temp is not None else float(os.environ.get("SIGNOFF_TEMP", 27))
    check_point(corner, vdd, temp)
    return corner, vdd, temp


def header(corner, vdd, temp):
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return f".include {given}\n.param vdd={vdd}"
    return kit_header(corner, vdd, temp)


def available_gb():
    for line in pathlib.Path("/proc/meminfo").read_text().split("\n"):
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 2**20
    raise OSError("no MemAvailable in /proc/meminfo")


COSIM_PATH = "../../../../../../build/rtl/lasmir_out.vvp"


def start(deck_text, folder):
    """Write run.sp in the folder and start ngspice on one thread; returns the process."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the output path's model, relative to this run's folder rather than to signoff's
    cosim = os.path.relpath(ROOT / "build/rtl/lasmir_out.vvp", folder.resolve())
    deck_text = deck_text.replace(COSIM_PATH, cosim)
    (folder / "run.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder):
    """Wait for a run; a non-zero exit or an error line in its log is a failed run."""
    code = process.wait()
    text = (pathlib.Path(folder) / "run.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|simulation interrupted|timestep too small", line)]
    if code != 0 or errors:
        raise DeckError(f"ngspice failed in {folder}: " + "; ".join(errors[:3] or [f"exit {code}"]))
    return text


# SHARED RUNS
# The model's block decks are the same at one corner for every bench that needs them (model_fft and
# transfer), and signoff runs those benches side by side; the first bench to claim a deck runs it
# in build/shared_runs/KEY, and the others copy its folder once it is done.
SHARED = ROOT / "build/shared_runs"
ABSOLUTE_INCLUDE = re.compile(r"(?im)^\s*\.inc\w*\s+['\"]?(/[^'\"\s]+)")


def deck_key(deck_text):
    """A hash of a deck with every file that it includes by absolute path (signoff's header and
    cell netlist, the kit's model files) taken by its content, not its path: two benches' copies of
    signoff's header at one corner give one key, and a deck whose text or includes change another.
    Comment lines of an include are left out: signoff heads each bench's cell netlist with its name."""
    def content(match):
        path = pathlib.Path(match[1])
        if not path.is_file():
            raise DeckError(f"missing SPICE include {path}")
        lines = [line for line in path.read_bytes().split(b"\n") if not line.lstrip().startswith(b"*")]
        return ".include sha256:" + hashlib.sha256(b"\n".join(lines)).hexdigest()
    return hashlib.sha256(ABSOLUTE_INCLUDE.sub(content, deck_text).encode()).hexdigest()[:24]


class SharedRun:
    """One deck that several benches may need; claim() it before starting it."""

    def __init__(self, deck_text, shared=None):
        self.text = deck_text
        self.key = deck_key(deck_text)
        self.shared = pathlib.Path(shared or SHARED)
        self.folder = self.shared / self.key
        self.lock = None

    def done(self):
        return (self.folder / "done").is_file()

    def claim(self):
        """True once this process holds the deck and it is not done yet; False while another
        process runs it, or once it is done."""
        if self.done():
            return False
        self.shared.mkdir(parents=True, exist_ok=True)
        handle = open(self.shared / f"{self.key}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return False
        if self.done():
            handle.close()
            return False
        self.lock = handle
        return True

    def start(self):
        if self.lock is None:
            raise DeckError(f"shared run {self.key} started without its claim")
        shutil.rmtree(self.folder, ignore_errors=True)
        return start(self.text, self.folder)

    def finish(self, process):
        """Wait for the run; a failed run is left without its mark, for the next claim to rerun."""
        try:
            finish(process, self.folder)
            (self.folder / "done").write_text(self.key + "\n")
        finally:
            self.release()

    def release(self):
        if self.lock is not None:
            self.lock.close()
            self.lock = None

    def copy_to(self, folder):
        """The done run's files into a bench's own folder; returns its log."""
        if not self.done():
            raise DeckError(f"shared run {self.key} is not done")
        shutil.copytree(self.folder, folder, dirs_exist_ok=True)
        return (pathlib.Path(folder) / "run.log").read_text(errors="replace")


def plain_deck(path, corner, vdd, temp, rest=False):
    """A plain bench deck made runnable: models and cells in front, project includes read in;
    rest as for cell_includes."""
    path = pathlib.Path(path).resolve()
    body = inline(path).split("\n")
    body = [line for line in body[1:] if not re.match(r"(?i)\.inc\w*\s+\S*build/xschem/", line)]
    return "\n".join([f"* {path.stem} at {corner}, {vdd} V, {temp} C", header(corner, vdd, temp), cell_includes(rest), *body])

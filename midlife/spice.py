"""ngspice runs for the project's command benches."""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# ngspice reports these and still exits 0
FATAL = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"^\s*error\b", re.I | re.M),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"no such vector", re.I),
]


class SpiceError(RuntimeError):
    pass


class Run:
    """The corner, files and folder that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(k)]
        if missing:
            raise SpiceError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def netlist_text(self):
        return self.netlist.read_text()


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is unset")
    kit = pathlib.Path(pdk_root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"{kit} is missing")
    return kit


def write_spiceinit(folder):
    """Put an ngspice start-up file with the kit's compiled models into folder."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name):
    """Run one deck in batch mode in folder and return its output.

    The output is kept in folder/name.log. Any ngspice error, a non-zero exit or a
    missing ngspice raises SpiceError.
    """
    folder = pathlib.Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environ = dict(os.environ, PDK=KIT)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environ)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    for pattern in FATAL:
        match = pattern.search(output)
        if match:
            line = output[output.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            raise SpiceError(f"ngspice reported '{line.strip()}'; see {folder / name}.log")
    return output


def records(output, tag, fields):
    """Rows of the lines 'tag v1 v2 ...' with exactly `fields` numbers each."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise SpiceError(f"garbled '{tag}' line: {line.strip()}")
        try:
            rows.append([float(w) for w in words[1:]])
        except ValueError as error:
            raise SpiceError(f"garbled '{tag}' line: {line.strip()}") from error
    return rows

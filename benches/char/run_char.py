#!/usr/bin/env python3
"""Characterisation deck runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "midlife_sram.limits.toml"
CONFIG = ROOT / "signoff" / "midlife_sram.toml"
RUNS = ROOT / "build" / "char"
SEED = 1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
TROUBLE = re.compile(r"^\s*error|fatal|failed|timestep too small|singular matrix|aborted",
                     re.IGNORECASE)


class CharError(RuntimeError):
    pass


def corners_of(config, seen=()):
    """Corners of a configuration and of every file that it includes."""
    path = Path(config)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise CharError(f"{config} not found")
    if path.resolve() in seen:
        raise CharError(f"{config} includes itself")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CharError(f"{config} is not TOML: {error}") from error
    includes = data.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += corners_of(include, seen + (path.resolve(),))
    return corners + data.get("corner", [])


def load_corner(name, config=LIMITS):
    corners = corners_of(config)
    for corner in corners:
        if corner.get("name") == name:
            for key in ("process", "vdd", "temp"):
                if key not in corner:
                    raise CharError(f"corner {name} has no {key}")
            return corner
    known = ", ".join(corner.get("name", "?") for corner in corners)
    raise CharError(f"corner {name} is not among {known}")


def leaf_files(config=CONFIG):
    """Return the leaf schematics listed for sign-off that exist, and the names of those missing."""
    with open(config, "rb") as handle:
        library = tomllib.load(handle).get("library", {})
    pattern = library.get("schematic", "spice/{cell}.spice")
    found, missing = [], []
    for cell in library.get("cells", []):
        path = ROOT / pattern.format(cell=cell)
        (found if path.is_file() else missing).append(path if path.is_file() else cell)
    return found, missing


def header(corner, pdk_root, leaves):
    lines = [
        f"* corner {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]
    lines += [f".include {path}" for path in leaves]
    return lines


def compose(deck_text, corner, pdk_root, leaves):
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise CharError("the deck has no title line")
    leaf_names = {path.name for path in leaves}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".lib", ".temp") or (keyword == ".include" and len(words) > 1
                                             and Path(words[1].strip("'\"")).name in leaf_names):
            raise CharError(f"deck line {number} sets models or leaf cells itself: {line.strip()}")
    return "\n".join([lines[0], *header(corner, pdk_root, leaves), *lines[1:]]) + "\n"


def figures(log):
    return [(match.group(1), float(match.group(2)))
            for match in map(FIGURE.match, log.splitlines()) if match]


def check_log(log, returncode):
    if returncode != 0:
        raise CharError(f"ngspice exited with {returncode}")
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise CharError(f"ngspice reported: {line.strip()}")
    found = figures(log)
    if not found:
        raise CharError("the deck printed no figure")
    return found


def run(corner_name, deck_path, config=LIMITS):
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise CharError(f"{deck_path} not found")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice not found")
    pdk_root = os.environ.get("PDK_ROOT")
    spiceinit = Path(pdk_root or "/nonexistent") / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharError("PDK_ROOT does not hold ihp-sg13g2")

    corner = load_corner(corner_name, config)
    leaves, missing = leaf_files()
    folder = RUNS / f"{deck_path.stem}_{corner_name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Add the project root to the search path and fix threads and seed for every deck.
    init = spiceinit.read_text()
    init += f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\nset num_threads=1\nset rndseed={SEED}\n"
    (folder / ".spiceinit").write_text(init)
    run_deck = folder / "run.sp"
    run_deck.write_text(compose(deck_path.read_text(), corner, pdk_root, leaves))

    print(f"run_char: {deck_path.name} at {corner_name} in {folder.relative_to(ROOT)}", flush=True)
    if missing:
        print(f"run_char: leaf cells not written yet: {', '.join(missing)}", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return check_log(log, result.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a characterisation deck at one corner.")
    parser.add_argument("corner")
    parser.add_argument("deck")
    parser.add_argument("--config", default=LIMITS,
                        help="configuration whose corners, included ones too, are searched")
    arguments = parser.parse_args(argv)
    try:
        found = run(arguments.corner, arguments.deck, arguments.config)
    except CharError as error:
        print(f"run_char: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Compile midlife_ctrl for ngspice's d_cosim."""

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "midlife_ctrl.sv"
VVP_NAME = "midlife_ctrl.vvp"


class CosimError(RuntimeError):
    pass


def compile_logic(folder, source=RTL):
    """Compile the RTL into folder/midlife_ctrl.vvp and return its path."""
    folder = pathlib.Path(folder)
    source = pathlib.Path(source)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise CosimError("iverilog is not on PATH")
    if not source.is_file():
        raise CosimError(f"RTL source {source} is missing")
    if not folder.is_dir():
        raise CosimError(f"run folder {folder} does not exist")

    target = folder / VVP_NAME
    if target.exists():
        target.unlink()
    result = subprocess.run(
        [iverilog, "-g2012", "-o", str(target), str(source)],
        capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise CosimError(
            f"iverilog failed with code {result.returncode}:\n"
            f"{result.stdout}{result.stderr}")
    return target


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m midlife.cosim FOLDER", file=sys.stderr)
        return 2
    try:
        target = compile_logic(argv[1])
    except CosimError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    print(f"cosim: compiled {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

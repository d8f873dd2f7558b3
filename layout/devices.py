"""Kit devices for the drawn blocks."""

import json
import os
import pathlib
import shutil
import sys
import tempfile

# Usage: python3 layout/devices.py DEVICES.json OUT.gds
# DEVICES.json maps a cell name to [pcell, {parameter: value}].

KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/python"


def main(spec_path, out_path):
    if not KIT_PYTHON.is_dir():
        sys.exit(f"devices: {KIT_PYTHON} is missing (PDK_ROOT unset or wrong)")
    sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
    # The kit's library writes each preprocessed PCell module to <temp dir>/<module>_pre.py and
    # deletes it after import, so two of these processes sharing one temp dir delete each
    # other's files; each process gets a temp dir of its own.
    private = tempfile.mkdtemp(prefix="devices-")
    tempfile.tempdir = private
    try:
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    layout = db.Layout()
    layout.dbu = 0.001
    library = db.Layout()
    library.dbu = 0.001
    wanted = json.loads(pathlib.Path(spec_path).read_text())

    # make the devices one at a time, each flat in its own cell
    for name, (pcell, parameters) in wanted.items():
        device = library.create_cell(pcell, "SG13_dev", parameters)
        if device is None:
            sys.exit(f"devices: the kit made no {pcell} for {parameters}")
        target = layout.create_cell(name)
        target.copy_tree(device)
        print(f"devices: {name} = {pcell} {parameters}", flush=True)

    layout.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: devices.py DEVICES.json OUT.gds")
    main(*sys.argv[1:])

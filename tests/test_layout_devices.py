"""Tests of the kit-device maker that every layout script calls, run as several processes at once"""

import json
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
DEVICES = ROOT / "layout" / "devices.py"
PROCESSES = 8  # signoff builds several faults' layouts at once, each through this maker


def start(spec, out, tmpdir):
    env = dict(os.environ, TMPDIR=str(tmpdir))
    return subprocess.Popen([PYTHON, str(DEVICES), str(spec), str(out)], env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


class SeveralAtOnce(unittest.TestCase):

    def test_processes_sharing_a_temp_dir(self):
        print(f"{PROCESSES} device makers at once with one TMPDIR, expect every one to exit 0 with its nmos, "
              "and nothing of theirs left in TMPDIR")
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            shared = folder / "tmp"
            shared.mkdir()
            spec = folder / "devices.json"
            spec.write_text(json.dumps({"dev_n": ["nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}]}))
            runs = [start(spec, folder / f"out{i}.gds", shared) for i in range(PROCESSES)]
            results = [(run.communicate(timeout=300)[0], run.returncode) for run in runs]
            for log, code in results:
                self.assertEqual(code, 0, log)
                self.assertIn("devices: dev_n = nmos", log)
            for i in range(PROCESSES):
                self.assertGreater((folder / f"out{i}.gds").stat().st_size, 0)
            self.assertEqual(sorted(p.name for p in shared.iterdir()), [])

    def test_missing_spec_fails(self):
        print("a devices file that is not there must fail")
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            run = start(folder / "none.json", folder / "out.gds", folder)
            log = run.communicate(timeout=300)[0]
            self.assertNotEqual(run.returncode, 0, log)
            self.assertFalse((folder / "out.gds").exists())


if __name__ == "__main__":
    unittest.main()

"""Tests of the d_cosim compile step."""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import cosim  # noqa: E402


class Compile(unittest.TestCase):

    def test_compiles_into_folder(self):
        print("compiling the RTL for d_cosim")
        with tempfile.TemporaryDirectory() as folder:
            target = cosim.compile_logic(folder)
            self.assertEqual(target, pathlib.Path(folder) / cosim.VVP_NAME)
            self.assertTrue(target.read_text().startswith("#!"))
            self.assertIn("midlife_ctrl", target.read_text())

    def test_missing_iverilog_fails(self):
        print("compiling without iverilog on PATH")
        saved = os.environ["PATH"]
        try:
            with tempfile.TemporaryDirectory() as folder:
                os.environ["PATH"] = folder
                with self.assertRaises(cosim.CosimError):
                    cosim.compile_logic(folder)
        finally:
            os.environ["PATH"] = saved

    def test_broken_source_fails(self):
        print("compiling RTL with a syntax error")
        with tempfile.TemporaryDirectory() as folder:
            broken = pathlib.Path(folder) / "broken.sv"
            broken.write_text("module midlife_ctrl(input logic clk\n")
            with self.assertRaises(cosim.CosimError):
                cosim.compile_logic(folder, source=broken)
            self.assertFalse((pathlib.Path(folder) / cosim.VVP_NAME).exists())

    def test_missing_folder_fails(self):
        print("compiling into a folder that does not exist")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(cosim.CosimError):
                cosim.compile_logic(pathlib.Path(folder) / "none")

    def test_command_line_exit_codes(self):
        print("running the compile step as a command")
        with tempfile.TemporaryDirectory() as folder:
            good = subprocess.run([sys.executable, str(ROOT / "midlife" / "cosim.py"), folder],
                                  capture_output=True, text=True)
            bad = subprocess.run([sys.executable, str(ROOT / "midlife" / "cosim.py"),
                                  str(pathlib.Path(folder) / "none")],
                                 capture_output=True, text=True)
        self.assertEqual(good.returncode, 0)
        self.assertNotEqual(bad.returncode, 0)


if __name__ == "__main__":
    unittest.main()

"""Synthesis check of the control logic with Yosys."""

import pathlib
import re
import shutil
import subprocess
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "midlife_ctrl.sv"

# 48 flops on the rising edge and acc_fall on the falling edge. Yosys
# keeps one flop for collapse and reset, since both switch at the same edges.
FLOPS = 49


class Synthesis(unittest.TestCase):

    def test_synthesises_without_latches(self):
        print("synthesising midlife_ctrl with yosys")
        yosys = shutil.which("yosys")
        self.assertIsNotNone(yosys, "yosys is not on PATH")
        result = subprocess.run(
            [yosys, "-p", f"read_slang {RTL}; synth -top midlife_ctrl; stat"],
            capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout[-2000:] + result.stderr)
        log = result.stdout
        self.assertIn("Found and reported 0 problems", log)
        self.assertNotRegex(log, r"\$_DLATCH")

        # count flip-flops in the final statistics
        final = log[log.rindex("Printing statistics"):]
        flops = sum(int(count) for count, _ in re.findall(r"^\s+(\d+)\s+\$_(S?DFFE?_\w+)_\s*$", final,
                                                            flags=re.MULTILINE))
        print(f"  {flops} flip-flops")
        self.assertEqual(flops, FLOPS)


if __name__ == "__main__":
    unittest.main()

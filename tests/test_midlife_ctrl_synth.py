"""Synthesis check of the control logic with Yosys."""

import os
import pathlib
import re
import shutil
import subprocess
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "midlife_ctrl.sv"

# 47 flops, all on the rising edge. Yosys keeps one flop for collapse and
# reset, since both switch at the same edges.
FLOPS = 47


def kit_liberty():
    """The kit's typical Liberty, for the clock-gate cell that the RTL instantiates."""
    root = os.environ.get("PDK_ROOT", "")
    liberty = pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
        "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not liberty.is_file():
        raise FileNotFoundError(f"no kit Liberty at {liberty}")
    return liberty


class Synthesis(unittest.TestCase):

    def test_synthesises_without_latches(self):
        print("synthesising midlife_ctrl with yosys")
        yosys = shutil.which("yosys")
        self.assertIsNotNone(yosys, "yosys is not on PATH")
        result = subprocess.run(
            [yosys, "-p", f"read_liberty -lib {kit_liberty()}; read_slang -D SYNTHESIS {RTL}; "
                          "synth -top midlife_ctrl; stat"],
            capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout[-2000:] + result.stderr)
        log = result.stdout
        self.assertIn("Found and reported 0 problems", log)
        self.assertNotRegex(log, r"\$_DLATCH")
        self.assertRegex(log, r"(?m)^\s+1\s+sg13g2_lgcp_1\s*$")

        # count flip-flops in the final statistics
        final = log[log.rindex("Printing statistics"):]
        flops = sum(int(count) for count, _ in re.findall(r"^\s+(\d+)\s+\$_(S?DFFE?_\w+)_\s*$", final,
                                                            flags=re.MULTILINE))
        print(f"  {flops} flip-flops")
        self.assertEqual(flops, FLOPS)


if __name__ == "__main__":
    unittest.main()

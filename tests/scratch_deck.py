"""Deck runs in a scratch folder for the testbench tests"""

import pathlib
import shutil
import tempfile

from midlife import spice


def run(text, name, drop=None):
    """Run deck text in a folder that is removed afterwards, leaving out lines that begin with drop."""
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    folder = pathlib.Path(tempfile.mkdtemp())
    try:
        return spice.run(text, folder, name)
    finally:
        shutil.rmtree(folder)

# ------------------------------------------------------------------------------
# test_schematics.py    Committed schematics against their cell tables
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_schematics_match_their_tables():
    done = subprocess.run([sys.executable, str(ROOT / "xschem/schematics.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

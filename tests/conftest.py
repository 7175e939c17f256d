import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# the package is used from the work tree, not installed
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from helpers import DECKS  # noqa: E402

CASE_FILES = {
    "ac.sp": ["rc_sens.raw", "rc_sens_ascii.raw", "rc_over.raw", "rlc_peak.raw"],
    "pulse.sp": ["pulse_a.raw", "pulse_b.raw"],
    "thd.sp": ["thd_sine.raw"],
    "loop.sp": ["loop_p2_100meg.raw", "loop_p2_50meg.raw", "loop_p2_25meg.raw"],
    "noise.sp": ["noise_20k.raw", "noise_2k.raw"],
}


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Raw files from the decks in tests/cases, simulated once a session."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the case decks cannot run")
    folder = tmp_path_factory.mktemp("cases")

    # a .spiceinit in the home folder must not change the circuits
    environment = dict(os.environ, HOME=str(folder))
    for deck, outputs in CASE_FILES.items():
        shutil.copyfile(DECKS / deck, folder / deck)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
        missing = [name for name in outputs if not (folder / name).is_file()]
        if result.returncode != 0 or missing:
            pytest.fail(f"ngspice -b {deck} failed (missing {missing}):\n{result.stdout}{result.stderr}")
    return folder

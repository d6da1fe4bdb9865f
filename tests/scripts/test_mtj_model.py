"""Tests of the MTJ bench model through its testbench."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_bench():
    """Figures of benches/mtj.sp, run with the compiled model."""
    model = ROOT / "build" / "mtj.osdi"
    if not model.exists():
        raise RuntimeError(f"{model} is missing: run make first")
    folder = Path(tempfile.mkdtemp())
    shutil.copytree(ROOT / "benches", folder / "benches")
    shutil.copytree(ROOT / "spice", folder / "spice")
    (folder / "benches" / ".spiceinit").write_text(f"osdi {model}\n")
    done = subprocess.run(["ngspice", "-b", "mtj.sp"], cwd=folder / "benches", capture_output=True, text=True,
                          timeout=300, env=os.environ | {"SPICE_USERINIT_DIR": str(folder / "benches")})
    figures = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode != 0 or len(figures) < 5:
        raise RuntimeError(f"the MTJ bench failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return figures


class MtjModelTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("running the MTJ testbench")
        cls.figures = run_bench()

    def test_flips_after_switching_time(self):
        print("checking the flip time in both directions")
        self.assertAlmostEqual(self.figures["flip_up"], 3.0, delta=0.3)
        self.assertAlmostEqual(self.figures["flip_down"], 3.0, delta=0.3)

    def test_holds_below_critical_current(self):
        print("checking that 60 uA does not set the MTJ")
        self.assertLess(self.figures["below_critical"], 0.1)

    def test_short_pulses_do_not_accumulate(self):
        print("checking twenty 1.5 ns pulses at 50 MHz")
        self.assertLess(self.figures["pulse_train"], 0.1)
        self.assertLess(self.figures["timer_peak"], 0.7)


if __name__ == "__main__":
    unittest.main()

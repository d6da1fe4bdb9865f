"""Tests of the powercycle deck generator and of its measurements."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_macro  # noqa: E402
import gen_powercycle  # noqa: E402

CASE = """
localparam int POWER_WORD = 3;
localparam int POWER_KEYS = 4;

function automatic string power_rule();
  return "1111_0000_1010_XXXX";
endfunction

function automatic string power_key(input int index);
  case (index)
    0: return "1111_0001_1010_XXXX";
    1: return "0000_1111_XXXX_0001";
    2: return "XXXX_XXXX_XXXX_XXXX";
    3: return "1111_0000_1010_0110";
    default: return "";
  endcase
endfunction
"""

WORD = 3
OLD = "0000_1111_XXXX_0000".replace("_", "") + "X"
NEW = "1111_0000_1010_XXXX".replace("_", "") + "X"


def write(text, suffix=".svh"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def pattern():
    return gen_macro.rules(ROOT / "tests" / "cases" / "power_pattern.svh", "power_table")


class CaseTest(unittest.TestCase):
    def test_case_is_read(self):
        print("checking the case reader")
        index, new, keys = gen_powercycle.case(write(CASE))
        self.assertEqual(index, WORD)
        self.assertEqual(new, NEW)
        self.assertEqual(keys[3], "1111000010100110")
        self.assertEqual(len(keys), 4)

    def test_committed_case_passes_its_checks(self):
        print("checking the committed case against its table")
        words = pattern()
        self.assertEqual(words[WORD], OLD)
        gen_powercycle.check_case(words, *gen_powercycle.case(ROOT / "tests" / "cases" / "power_pattern.svh"))

    def test_hits(self):
        print("checking the ternary match")
        self.assertTrue(gen_powercycle.hits("1X0", "100"))
        self.assertTrue(gen_powercycle.hits("110", "1X0"))
        self.assertFalse(gen_powercycle.hits("110", "100"))
        self.assertFalse(gen_powercycle.hits("010", "1XX"))

    def test_key_that_hits_a_rule_is_refused(self):
        print("checking that a check key matching the old or the new rule is refused")
        words = pattern()
        for key in ("0000_1111_XXXX_0000", "1111_0000_1010_0000"):
            index, new, keys = gen_powercycle.case(write(CASE.replace("0000_1111_XXXX_0001", key)))
            with self.assertRaises(ValueError):
                gen_powercycle.check_case(words, index, new, keys)

    def test_garbled_case_fails(self):
        print("checking that a garbled case is refused")
        broken = [CASE.replace("POWER_WORD = 3", "POWER_WORD = 9"),
                  CASE.replace("localparam int POWER_WORD = 3;", ""),
                  CASE.replace("1111_0000_1010_XXXX", "1111_0000_1010"),
                  CASE.replace('    3: return "1111_0000_1010_0110";\n', ""),
                  CASE.replace("0000_1111_XXXX_0001", "0000_1111_XXXX_00Z1"),
                  "nothing here"]
        for text in broken:
            with self.assertRaises(ValueError):
                gen_powercycle.case(write(text))


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.words = pattern()
        self.deck = gen_powercycle.powercycle_deck(self.words, WORD, NEW, "build/power_host.vvp")

    def test_start_states_hold_the_pattern(self):
        print("checking the start states")
        text = gen_powercycle.start_states(self.words)
        self.assertTrue(text.startswith(gen_powercycle.HEADER))
        self.assertIn(".param mtj_3_15_1=0 mtj_3_15_2=1", text)  # bit 15 of word 3 holds 0
        self.assertIn(".param mtj_3_8_1=1 mtj_3_8_2=0", text)  # bit 8 of word 3 holds 1
        self.assertIn(".param mtj_3_4_1=1 mtj_3_4_2=1", text)  # bit 4 of word 3 is X
        for index in range(8):
            self.assertIn(f".param mtj_{index}_16_1=1 mtj_{index}_16_2=1", text)  # every word valid

    def test_new_rule_vector(self):
        print("checking the MTJ vector of the new rule")
        line = re.search(r"compose new values ([^\n]*(?:\n\+[^\n]*)*)", self.deck)[1]
        values = [int(value) for value in line.replace("+", " ").split()]
        self.assertEqual(len(values), 34)
        self.assertEqual(values[0:2], [1, 1])  # bit 0 is X
        self.assertEqual(values[8:10], [0, 1])  # bit 4 holds 0
        self.assertEqual(values[10:12], [1, 0])  # bit 5 holds 1
        self.assertEqual(values[30:32], [1, 0])  # bit 15 holds 1
        self.assertEqual(values[32:34], [1, 1])  # valid

    def test_deck_structure(self):
        print("checking the supply, the bridges and the rounds")
        self.assertTrue(self.deck.startswith("NVTCAM powercycle testbench\n"))
        self.assertIn('sim_args=["$ROOT/build/power_host.vvp"]', self.deck)
        self.assertIn("adc_bridge(in_low=0.6 in_high=0.6", self.deck)
        self.assertIn("t_rise=20n t_fall={vdd*1e-6}", self.deck)
        self.assertIn("BVDD VDD 0 V={vdd} * v(POWER_A)", self.deck)
        self.assertEqual(len(re.findall(r"^XO\w+ \w+_DRV \w+ VDD VSS output_stage$", self.deck, re.M)), 48)
        for number in range(1, 8):
            self.assertIn(f"meas tran t_w{number} when v(mark)=0.6 cross={number}", self.deck)
        self.assertNotIn(" m=", self.deck)
        self.assertIn("set num_threads=1", self.deck)


def fake_deck(changes, marks, done, counters):
    """A deck whose MTJ states, MARK, DONE and host counters are sources with known values."""
    flags = gen_macro.mtj_flags(pattern())
    lines = ["powercycle measurement test", ""]
    for (index, column, mtj), high in sorted(flags.items()):
        points = [(0, high)]
        for time, value in changes.get((index, column, mtj), []):
            points += [(time, points[-1][1]), (time + 0.1, value)]
        text = " ".join(f"{time}n {value}" for time, value in points)
        lines.append(f"VS_{index}_{column}_{mtj} s_{index}_{column}_{mtj} 0 pwl({text})")
    level = 0
    points = ["0 0"]
    for time in marks:
        points += [f"{time}n {level}", f"{time + 0.1}n {1.2 - level}"]
        level = 1.2 - level
    lines.append(f"VMARK mark 0 pwl({' '.join(points)})")
    lines.append(f"VDONE done 0 pwl(0 0 {done}n 0 {done + 0.1}n 1.2)" if done else "VDONE done 0 0")
    for prefix, bits in (("round", 4), ("bad", 4), ("rerr", 8)):
        for bit in range(bits):
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {1.2 * ((counters[prefix] >> bit) & 1)}")
    lines += gen_powercycle.control(pattern(), WORD, NEW, node=lambda w, c, b: f"v(s_{w}_{c}_{b})",
                                    probes=[], stop="200n")
    lines += [".end", ""]
    return "\n".join(lines)


def run(deck):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    return figures


def both(column):
    return [(column, 1), (column, 2)]


class MeasurementTest(unittest.TestCase):
    COUNTERS = {"round": 7, "bad": 2, "rerr": 5}

    def states(self):
        start = gen_macro.mtj_flags(pattern())
        changes = {}

        def put(column, mtj, *points):
            changes.setdefault((WORD, column, mtj), []).extend(points)

        # another word: one lasting flip and one that comes back
        changes[(0, 2, 1)] = [(50, 1 - start[0, 2, 1])]
        changes[(7, 16, 2)] = [(65, 0), (75, 1)]
        # round 1 (20 ns): one MTJ of the word under test off its old rule, put back at 30 ns
        put(9, 2, (15, 1 - start[WORD, 9, 2]), (30, start[WORD, 9, 2]))
        # round 3 (60 ns): valid with all data X, which misses the new rule in its 12 cared bits
        for column in range(16):
            for mtj in (1, 2):
                put(column, mtj, (55, 1))
        # round 4 (80 ns): invalid with all data X
        put(16, 1, (70, 0))
        # round 5 (100 ns) and round 7 (140 ns): the new rule, valid
        new = gen_macro.mtj_flags([NEW] * 8)
        for column in range(16):
            for mtj in (1, 2):
                put(column, mtj, (90, new[0, column, mtj]))
        put(16, 1, (90, 1))
        # round 6 (120 ns): invalid with one data MTJ low, so not all X
        for column in range(16):
            for mtj in (1, 2):
                put(column, mtj, (105, 1))
        put(16, 1, (105, 0))
        put(0, 1, (106, 0))
        for column in range(16):
            for mtj in (1, 2):
                put(column, mtj, (130, new[0, column, mtj]))
        put(16, 1, (130, 1))
        return changes

    def test_known_answer(self):
        print("running the measurements on known MTJ states (ngspice)")
        figures = run(fake_deck(self.states(), [20, 40, 60, 80, 100, 120, 140], 150, self.COUNTERS))
        print(f"  {figures}")
        self.assertEqual(figures.get("flipped_mtjs"), 14)
        self.assertEqual(figures.get("invalid_x_starts"), 1)
        self.assertEqual(figures.get("rounds"), 7)
        self.assertEqual(figures.get("bad_words"), 2)
        self.assertEqual(figures.get("response_errors"), 5)

    def test_run_that_stopped_early(self):
        print("running the measurements on a run without marks or DONE (ngspice)")
        flipped = 1 - gen_macro.mtj_flags(pattern())[0, 2, 1]
        figures = run(fake_deck({(0, 2, 1): [(50, flipped)]}, [], None, {"round": 0, "bad": 0, "rerr": 0}))
        print(f"  {figures}")
        self.assertEqual(figures.get("rounds"), 0)
        self.assertEqual(figures.get("flipped_mtjs"), 1)
        self.assertAlmostEqual(figures.get("end_us"), 0.2, places=3)


if __name__ == "__main__":
    unittest.main()

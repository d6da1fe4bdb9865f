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
HOST = ROOT / "benches" / "cosim" / "power_host.sv"


def write(text, suffix=".svh"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def pattern():
    return gen_macro.rules(ROOT / "tests" / "cases" / "power_pattern.svh", "power_table")


def joined(deck):
    """Deck text with continuation lines joined to their element."""
    return re.sub(r"\n\+ ", " ", deck)


def element(deck, name):
    found = re.search(rf"^{name} (.*)$", joined(deck), re.M)
    if not found:
        raise AssertionError(f"{name} is missing")
    return found[1]


def ports(deck, name):
    """Bracketed port lists of an XSPICE instance."""
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", element(deck, name))]


def host_widths():
    """Bits of power_host's input vector and of its output vectors."""
    text = HOST.read_text()
    inputs = [int(high) + 1 for high in re.findall(r"input\s+logic\s+\[(\d+):0\]", text)]
    outputs = [int(high) + 1 for high in re.findall(r"output\s+logic\s+\[(\d+):0\]", text)]
    return sum(inputs), sum(outputs)


def ramp_points(deck, vdd=1.2):
    """VDD's points in the ramp deck as (seconds, volts), with the corner's supply at vdd."""
    start, floor = re.search(r"^\.param ramp_start=(\S+) ramp_floor=(\S+)$", deck, re.M).groups()
    text = re.search(r"pwl\((.*)\)", element(deck, "VDD VDD 0"))[1]
    values = text.split()
    points = []
    for time, value in zip(values[0::2], values[1::2]):
        value = value.strip("{}").replace("ramp_start", start).replace("ramp_floor", floor).replace("vdd", str(vdd))
        if not re.fullmatch(r"[-+*/().0-9e]+", value):
            raise AssertionError(f"cannot evaluate the ramp point {value}")
        points.append((float(time.replace("n", "e-9")), eval(value)))
    return points


def interpolate(points, time):
    for (first, low), (last, high) in zip(points, points[1:]):
        if first <= time <= last:
            return low + (high - low) * (time - first) / (last - first)
    raise ValueError(f"{time} is outside the ramp")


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
        self.ramp = gen_powercycle.powercycle_deck(self.words, "build/power_host.vvp")
        self.cut = gen_powercycle.powercut_deck(self.words, WORD, NEW, "build/powercut_host.vvp")
        self.decks = {"ramp": self.ramp, "cut": self.cut}

    def test_start_states_hold_the_pattern(self):
        print("checking the start states")
        text = gen_powercycle.start_states(self.words)
        self.assertTrue(text.startswith(gen_powercycle.HEADER))
        self.assertIn(".param mtj_3_15_1=0 mtj_3_15_2=1", text)  # bit 15 of word 3 holds 0
        self.assertIn(".param mtj_3_8_1=1 mtj_3_8_2=0", text)  # bit 8 of word 3 holds 1
        self.assertIn(".param mtj_3_4_1=1 mtj_3_4_2=1", text)  # bit 4 of word 3 is X
        for index in range(8):
            self.assertIn(f".param mtj_{index}_16_1=1 mtj_{index}_16_2=1", text)  # every word valid

    def test_titles_and_images(self):
        print("checking the titles and the controller images")
        self.assertTrue(self.ramp.startswith("NVTCAM powercycle testbench\n"))
        self.assertTrue(self.cut.startswith("NVTCAM powercut testbench\n"))
        self.assertIn('sim_args=["$ROOT/build/power_host.vvp"]', self.ramp)
        self.assertIn('sim_args=["$ROOT/build/powercut_host.vvp"]', self.cut)

    def test_start_at_the_corner_supply(self):
        print("checking that VDD starts at the corner's supply and settles before the ramp")
        self.assertRegex(element(self.ramp, "VDD VDD 0"), r"^pwl\(0 \{vdd\} ")
        begin = gen_powercycle.RAMP_BEGIN_NS * 1e-9
        for vdd in (1.08, 1.2, 1.32):
            with self.subTest(vdd=vdd):
                points = ramp_points(self.ramp, vdd)
                self.assertAlmostEqual(points[0][1], vdd)
                self.assertAlmostEqual(interpolate(points, gen_powercycle.SETTLE_NS * 1e-9), 1.04)
                self.assertAlmostEqual(interpolate(points, begin), 1.04)
                self.assertLess(gen_powercycle.SETTLE_NS * 1e-9, begin)
                volts = [value for _, value in points]
                self.assertTrue(all(later <= earlier for earlier, later in zip(volts, volts[1:])),
                                "VDD must never rise")

    def test_ramp(self):
        print("checking the supply ramp")
        points = ramp_points(self.ramp)
        times = [time for time, _ in points]
        volts = [value for _, value in points]
        self.assertEqual(times[0], 0)
        self.assertEqual(times, sorted(times))
        self.assertAlmostEqual(volts[-1], 0.7)
        self.assertTrue(all(later <= earlier for earlier, later in zip(volts, volts[1:])), "VDD must never rise")
        ramp = [(time, value) for time, value in points if time >= gen_powercycle.RAMP_BEGIN_NS * 1e-9]
        self.assertAlmostEqual(ramp[0][1], 1.04)
        slopes = [(high - low) / (last - first) for (first, high), (last, low) in zip(ramp, ramp[1:])]
        self.assertTrue(all(abs(slope / 1e6 - 1) < 1e-6 for slope in slopes if slope > 0), "the ramp must be straight")
        self.assertAlmostEqual(max(slopes) / 1e6, 1.0, places=3)
        inside = [time for time, value in points if 0.85 - 1e-6 <= value <= 1.0 + 1e-6]
        self.assertAlmostEqual(interpolate(points, inside[0]), 1.0, places=6)
        self.assertAlmostEqual(interpolate(points, inside[-1]), 0.85, delta=0.5e-3)
        self.assertLessEqual(max(later - earlier for earlier, later in zip(inside, inside[1:])), 0.5001e-9,
                             "the steps must stay short over the trip range")
        self.assertGreaterEqual(interpolate(points, 45e-9), 1.03, "the first search must find VDD near its start")
        stop = re.search(r"^tran 200p (\d+)n 0 1n$", self.ramp, re.M)
        end = re.search(r"^let t_end = (\S+) \+ 0 \* t_done$", self.ramp, re.M)
        self.assertIsNotNone(stop)
        self.assertIsNotNone(end)
        self.assertLess(times[-1], float(end[1]))
        self.assertLess(float(end[1]), float(stop[1]) * 1e-9)

    def test_cut(self):
        print("checking the supply cut")
        self.assertIn(".param cut_pulse=0 cut_floor=0.7", self.cut)
        self.assertIn("dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=3n t_fall=3n)", self.cut)
        self.assertEqual(ports(self.cut, "ACUT"), [["d_cut"], ["CUT_A"]])
        self.assertEqual(element(self.cut, "ECUT"), "VDD LEVEL CUT_A 0 {cut_floor-vdd}")
        self.assertEqual(element(self.cut, "VLEVEL"), "LEVEL 0 {vdd}")
        self.assertEqual(element(self.cut, "VPULSE"), "PULSE_LEVEL 0 {cut_pulse}")
        self.assertIn(".csparam cut_stop={200e-9+20e-9*cut_pulse}", self.cut)
        self.assertIn("\ntran 200p $&cut_stop 0 1n\n", self.cut)
        self.assertNotIn("VDD VDD 0", self.cut)
        for level in range(3):
            self.assertIn(f"APULSE{level} [PULSE_LEVEL] [d_pulse{level}] pulse_above_{level}", self.cut)
            self.assertIn(f".model pulse_above_{level} adc_bridge(in_low={level + 0.5} in_high={level + 0.5} ",
                          self.cut)

    def test_bridges(self):
        print("checking the bridges against the host's ports")
        inputs, outputs = host_widths()
        for name, deck in self.decks.items():
            with self.subTest(deck=name):
                digital_in, digital_out = ports(deck, "ACTRL")
                self.assertEqual(len(digital_in), inputs)
                self.assertEqual(len(digital_out), outputs)
                self.assertEqual(digital_in[-3:], ["d_pulse2", "d_pulse1", "d_pulse0"])
                analog_in, digital = ports(deck, "AADC")
                self.assertEqual(digital, digital_in[:-3])
                self.assertEqual([f"d_{node.lower()}" for node in analog_in], digital)
                self.assertEqual(analog_in[-1], "GOOD")
                digital, analog_out = ports(deck, "ADAC")
                self.assertEqual(digital, [node for node in digital_out if node != "d_cut"])
                self.assertEqual(analog_out, [node[2:].upper() + "_DRV" for node in digital])
                for low, high in re.findall(r"adc_bridge\(in_low=(\S+) in_high=(\S+) ", deck):
                    self.assertEqual(low, high)
                self.assertIn("adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)", deck)
                stages = re.findall(r"^XO(\w+) (\w+)_DRV (\w+) VDD VSS output_stage$", deck, re.M)
                self.assertEqual(len(stages), 47)
                self.assertTrue(all(first == second == third for first, second, third in stages))
                for node in ("DONE", "ERR0", "LATE3", "COUNT7"):
                    self.assertIn(f"R{node} {node}_DRV {node} 1k", deck)

    def test_rails_and_probes(self):
        print("checking the rails, the saved nodes and the solver settings")
        for name, deck in self.decks.items():
            with self.subTest(deck=name):
                self.assertIn("XRES VPP VNN VDD VSS wl_reservoir", deck)
                self.assertIn("XM SLEEP SUPPLY_OK VDD VSS supply_monitor", deck)
                self.assertIn(".include states/powercycle.inc", deck)
                saved = " ".join(re.findall(r"^save (.*)$", joined(deck), re.M))
                for word in range(8):
                    for column in range(17):
                        for mtj in (1, 2):
                            self.assertIn(f"v(n.xcore.xa.nb{mtj}_{word}_{column}#s)", saved)
                self.assertIn("\nset num_threads=1\n", deck)
                self.assertIn("\nset xtrtol=7\n", deck)
                self.assertRegex(deck, r"\noption sparse\n(\*.*\n)*option pivtol=1e-18 pivrel=1e-8\ntran ")
                self.assertNotIn(" m=", deck)
                self.assertIn(".ic v(vpp)=1.55 v(vnn)={vdd-1.55}", deck)

    def test_figures(self):
        print("checking the printed figures")
        self.assertIn("\nprint flipped_mtjs search_errors searches trip_v\n", self.ramp)
        printed = re.search(r"^print (.*)$", self.cut, re.M)[1].split()
        for name in ("flipped_mtjs", "bad_words", "search_errors", "late_cuts", "word_state", "good_low_ns"):
            self.assertIn(name, printed)
        self.assertEqual(len(re.findall(r"^print ", self.ramp + self.cut, re.M)), 2)


def state(word, column, mtj):
    return f"v(s_{word}_{column}_{mtj})"


def counter_sources(**values):
    """Host counter bits at 1.2 V for the given counts."""
    sources = {}
    for name, bits in gen_powercycle.COUNTERS.items():
        for bit in range(bits):
            sources[f"{name.lower()}{bit}"] = str(1.2 * ((values.get(name.lower(), 0) >> bit) & 1))
    return sources


def edge(time, start, end):
    """A step from start to end at time ns, 0.1 ns long."""
    return f"pwl(0 {start} {time}n {start} {time + 0.1}n {end})"


def fake_deck(control, changes=None, sources=None, supply=()):
    """A deck whose MTJ states and host outputs are sources with known values.

    changes maps (word, column, mtj) to a list of (ns, level); sources maps a node to its
    source value. Every other saved node is held at 0 V.
    """
    flags = gen_macro.mtj_flags(pattern())
    lines = ["powercycle measurement test", ""]
    for (index, column, mtj), high in sorted(flags.items()):
        points = [(0, high)]
        for time, value in (changes or {}).get((index, column, mtj), []):
            points += [(time, points[-1][1]), (time + 0.1, value)]
        text = " ".join(f"{time}n {value}" for time, value in points)
        lines.append(f"VS_{index}_{column}_{mtj} s_{index}_{column}_{mtj} 0 pwl({text})")
    lines += list(supply)
    defined = {line.split()[1].lower() for line in supply if line.startswith(("V", "E"))}
    for node, value in (sources or {}).items():
        lines.append(f"V_{node} {node} 0 {value}")
        defined.add(node.lower())
    saved = re.findall(r"v\(([\w.#]+)\)", " ".join(line for line in control if line.startswith(("save", "+"))))
    for node in dict.fromkeys(saved):
        if node.lower() not in defined and not node.startswith("s_"):
            lines.append(f"V_{node} {node} 0 0")
            defined.add(node.lower())
    lines += control
    lines += [".end", ""]
    return "\n".join(lines)


def run(deck):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    print(f"  {figures}")
    return figures


class MeasurementTest(unittest.TestCase):
    RAMP = ["flipped_mtjs", "search_errors", "searches", "trip_v"]
    CUT = ["flipped_mtjs", "bad_words", "search_errors", "late_cuts", "checks", "word_state", "cut_pulse",
           "good_low_ns", "vdd_min"]

    def ramp(self, changes, sources, stop=f"{gen_powercycle.RAMP_STOP_NS}n"):
        control = gen_powercycle.ramp_control(pattern(), node=state, stop=stop)
        return run(fake_deck(control, changes, sources, [".param vdd=1.2"] + gen_powercycle.ramp_supply()))

    def cut(self, changes, sources):
        control = gen_powercycle.cut_control(pattern(), WORD, NEW, node=state, stop="200n")
        supply = ["VDD VDD 0 pwl(0 1.2 55n 1.2 58n 0.7 100n 0.7 103n 1.2)"]
        return run(fake_deck(control, changes, sources, supply))

    def assertNoFigures(self, figures, names):
        for name in names:
            self.assertNotIn(name, figures)

    def test_ramp_known_answer(self):
        print("running the ramp measurements on known MTJ states and counters (ngspice)")
        start = gen_macro.mtj_flags(pattern())
        changes = {(0, 2, 1): [(200, 1 - start[0, 2, 1])],
                   (7, 16, 2): [(300, 0)],
                   (3, 5, 1): [(250, 1 - start[3, 5, 1]), (300, start[3, 5, 1])],
                   (5, 9, 1): [(389, 1 - start[5, 9, 1])]}
        sources = {"good": edge(150, 1.2, 0), "done": edge(160, 0, 1.2), **counter_sources(err=3, count=137)}
        figures = self.ramp(changes, sources)
        self.assertEqual(figures.get("flipped_mtjs"), 2)
        self.assertEqual(figures.get("search_errors"), 3)
        self.assertEqual(figures.get("searches"), 137)
        points = ramp_points(gen_powercycle.powercycle_deck(pattern(), "build/power_host.vvp"))
        self.assertAlmostEqual(figures.get("trip_v"), interpolate(points, 150.07e-9), delta=1e-3)

    def test_ramp_clean(self):
        print("running the ramp measurements on a clean run (ngspice)")
        sources = {"good": edge(120, 1.2, 0), "done": edge(130, 0, 1.2), **counter_sources(count=4)}
        figures = self.ramp({}, sources)
        self.assertEqual(figures.get("flipped_mtjs"), 0)
        self.assertEqual(figures.get("search_errors"), 0)
        self.assertEqual(figures.get("searches"), 4)

    def test_ramp_without_trip(self):
        print("running the ramp measurements on a run in which GOOD never fell (ngspice)")
        figures = self.ramp({}, {"good": "1.2", **counter_sources(count=200)})
        self.assertNoFigures(figures, self.RAMP)

    def test_ramp_stopped_early(self):
        print("running the ramp measurements on a run that stopped 90 ns early (ngspice)")
        sources = {"good": edge(150, 1.2, 0), "done": edge(160, 0, 1.2), **counter_sources(count=4)}
        figures = self.ramp({}, sources, stop=f"{gen_powercycle.RAMP_STOP_NS - 90}n")
        self.assertNoFigures(figures, self.RAMP)

    def cut_sources(self, pulse, **counts):
        return {"good": "pwl(0 1.2 60n 1.2 60.1n 0 100n 0 100.1n 1.2)", "done": edge(150, 0, 1.2),
                "pulse_level": str(pulse), **counter_sources(**counts)}

    def rewrite(self, rule, time=80, columns=range(17)):
        """Changes that give word WORD the MTJ states of rule in the given columns."""
        flags = gen_macro.mtj_flags([rule])
        return {(WORD, column, mtj): [(time, flags[0, column, mtj])] for column in columns for mtj in (1, 2)}

    def test_cut_keeps_old_rule(self):
        print("running the cut measurements on a word that kept its old rule (ngspice)")
        figures = self.cut({}, self.cut_sources(0, count=1))
        self.assertEqual(figures.get("flipped_mtjs"), 0)
        self.assertEqual(figures.get("bad_words"), 0)
        self.assertEqual(figures.get("search_errors"), 0)
        self.assertEqual(figures.get("late_cuts"), 0)
        self.assertEqual(figures.get("checks"), 1)
        self.assertEqual(figures.get("word_state"), 1)
        self.assertEqual(figures.get("cut_pulse"), 0)
        self.assertAlmostEqual(figures.get("good_low_ns"), 40, delta=0.1)
        self.assertAlmostEqual(figures.get("vdd_min"), 0.7, places=3)

    def test_cut_new_rule(self):
        print("running the cut measurements on a word that took its new rule (ngspice)")
        figures = self.cut(self.rewrite(NEW), self.cut_sources(2, count=1))
        self.assertEqual(figures.get("word_state"), 2)
        self.assertEqual(figures.get("bad_words"), 0)
        self.assertEqual(figures.get("flipped_mtjs"), 0)
        self.assertEqual(figures.get("cut_pulse"), 2)

    def test_cut_invalid_word(self):
        print("running the cut measurements on a word left invalid (ngspice)")
        changes = self.rewrite("X" * 16 + "0")
        changes[WORD, 3, 1] = [(80, 0)]
        figures = self.cut(changes, self.cut_sources(1, count=1))
        self.assertEqual(figures.get("word_state"), 0)
        self.assertEqual(figures.get("bad_words"), 0)

    def test_cut_corrupted(self):
        print("running the cut measurements on a valid word with neither rule and a flip elsewhere (ngspice)")
        start = gen_macro.mtj_flags(pattern())
        changes = self.rewrite(NEW, columns=range(8))
        changes[6, 4, 2] = [(90, 1 - start[6, 4, 2])]
        changes[0, 11, 1] = [(90, 1 - start[0, 11, 1]), (95, start[0, 11, 1])]
        changes[1, 16, 1] = [(170, 0)]
        figures = self.cut(changes, self.cut_sources(3, err=2, late=1, count=1))
        self.assertEqual(figures.get("bad_words"), 1)
        self.assertEqual(figures.get("word_state"), 3)
        self.assertEqual(figures.get("flipped_mtjs"), 1)
        self.assertEqual(figures.get("search_errors"), 2)
        self.assertEqual(figures.get("late_cuts"), 1)
        self.assertEqual(figures.get("cut_pulse"), 3)

    def test_cut_without_check(self):
        print("running the cut measurements on a run whose check never ended (ngspice)")
        sources = self.cut_sources(0, count=1)
        sources["done"] = "0"
        figures = self.cut({}, sources)
        self.assertNoFigures(figures, self.CUT)


if __name__ == "__main__":
    unittest.main()

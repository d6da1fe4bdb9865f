"""Netlist and deck generator tests"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_macro  # noqa: E402
import gen_states  # noqa: E402


class StatesTest(unittest.TestCase):
    def test_stored_values_map_to_mtj_pairs(self):
        print("checking the MTJ pairs of 0, 1 and X")
        text = gen_states.word_states(["0000000000000001" + "X"])
        self.assertIn(".param mtj_0_0_1=1 mtj_0_0_2=0", text)  # bit 0 holds 1: (high, low)
        self.assertIn(".param mtj_0_15_1=0 mtj_0_15_2=1", text)  # bit 15 holds 0: (low, high)
        self.assertIn(".param mtj_0_16_1=1 mtj_0_16_2=1", text)  # valid cell holds X

    def test_bit_order_is_not_reversed(self):
        print("checking that bit 15 comes first in the text")
        low = gen_states.word_states(["1000000000000000X"])
        self.assertIn(".param mtj_0_15_1=1 mtj_0_15_2=0", low)
        self.assertIn(".param mtj_0_0_1=0 mtj_0_0_2=1", low)

    def test_garbled_word_fails(self):
        print("checking that a garbled word is refused")
        for text in ("0101", "010101010101010Z1", "01010101010101010X"):
            with self.assertRaises(ValueError):
                gen_states.word_states([text])


class MacroTest(unittest.TestCase):
    PATTERN = """
function automatic string macro_rule(input int word);
  case (word)
    0: return "1010_0101_1100_0011";
    1: return "0101_1010_0011_1100";
    2: return "1111_0000_XXXX_1111";
    3: return "0000_1111_XXXX_0000";
    4: return "1100_1100_1100_XXXX";
    5: return "XXXX_XXXX_1010_1010";
    6: return "1010_0101_1100_001X";
    7: return "0110_X001_0110_1X01";
    default: return "";
  endcase
endfunction
"""

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".svh", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_rules_are_read_with_the_valid_cell(self):
        print("checking the pattern file reader")
        words = gen_macro.rules(self.write(self.PATTERN))
        self.assertEqual(words[0], "1010010111000011X")
        self.assertEqual(words[7], "0110X00101101X01X")

    def test_empty_word_is_invalid_with_x_data(self):
        print("checking that an EMPTY word reads invalid with every data cell X")
        words = gen_macro.rules(self.write(self.PATTERN.replace('"0110_X001_0110_1X01"', '"EMPTY"')))
        self.assertEqual(words[7], "X" * 16 + "0")
        flags = gen_macro.mtj_flags(words)
        self.assertEqual((flags[7, 16, 1], flags[7, 16, 2]), (0, 1))

    def test_wake_starts_in_the_written_state(self):
        print("checking that the wake bench starts with the table written")
        words = gen_macro.rules(self.write(self.PATTERN))
        text = gen_macro.start_states(words, opposite=False)
        for (index, column, mtj), high in gen_macro.mtj_flags(words).items():
            self.assertIn(f".param mtj_{index}_{column}_{mtj}={high}\n", text)

    def test_wake_runs_the_real_supply_from_sleep(self):
        print("checking that the wake bench runs the word-line supply with only VPP held")
        words = gen_macro.rules(self.write(self.PATTERN))
        text = gen_macro.macro_deck(words, "build/wake_host.vvp", wake=True)
        lines = text.split("\n")
        self.assertIn("XWL SUPPLY_OK READY VPP VNN VDD VSSA VSS wordline_supply", lines)
        for block in gen_macro.BLOCKS:
            self.assertIn(f".include ../spice/{block}.sp", lines)
        self.assertEqual([line for line in lines if line.startswith((".ic", "RRDY", "XRES"))], [".ic v(vpp)={vdd}"])
        self.assertIn("stop when v(done_late) gt 0.6", lines)
        self.assertIn("XOSLEEP SLEEP_HELD SLEEP VDD VSS output_stage", lines)

    def test_update_rewrites_one_word_and_invalidates_another(self):
        print("checking the table after the update run")
        text = self.PATTERN + """
localparam int UPDATE_WORD = 4;
localparam int INVALIDATE_WORD = 0;
function automatic string update_rule();
  return "0110_1001_XX11_0000";
endfunction
"""
        path = self.write(text)
        words = gen_macro.updated(path, gen_macro.rules(path))
        self.assertEqual(words[4], "01101001XX110000X")
        self.assertEqual(words[0], "10100101110000110")
        self.assertEqual(words[1], "0101101000111100X")
        with self.assertRaises(ValueError):
            gen_macro.updated(self.write(self.PATTERN), words)

    def test_every_mtj_starts_opposite(self):
        print("checking that every MTJ starts opposite to its written state")
        words = gen_macro.rules(self.write(self.PATTERN))
        flags = gen_macro.mtj_flags(words)
        self.assertEqual(len(flags), 8 * 17 * 2)
        text = gen_macro.start_states(words)
        for (index, column, mtj), high in flags.items():
            self.assertIn(f".param mtj_{index}_{column}_{mtj}={1 - high}\n", text)

    def test_missing_or_short_rule_fails(self):
        print("checking that a missing or short rule is refused")
        with self.assertRaises(ValueError):
            gen_macro.rules(self.write(self.PATTERN.replace('    7: return "0110_X001_0110_1X01";\n', "")))
        with self.assertRaises(ValueError):
            gen_macro.rules(self.write(self.PATTERN.replace("0110_X001_0110_1X01", "0110_X001_0110")))
        with self.assertRaises(ValueError):
            gen_macro.rules(self.write("nothing here"))


class HierarchyTest(unittest.TestCase):
    def read(self, name):
        return (ROOT / "spice" / f"{name}.sp").read_text()

    def test_word_has_seventeen_cells_and_one_sense(self):
        print("checking the word netlist")
        lines = self.read("word").split("\n")
        self.assertEqual(sum(line.endswith(" cell") for line in lines), 17)
        self.assertEqual(sum(line.endswith(" match_sense") for line in lines), 1)

    def test_array_has_every_mtj_once(self):
        print("checking that the array holds 272 MTJs")
        names = [line.split()[0] for line in self.read("array").split("\n") if line.startswith("NB")]
        self.assertEqual(len(names), 272)
        self.assertEqual(len(set(names)), 272)

    def test_no_multiplier_on_own_subcircuits(self):
        print("checking that no instance carries m=")
        for name in ("word", "array", "core"):
            self.assertNotIn(" m=", self.read(name))


if __name__ == "__main__":
    unittest.main()

// Powercycle bench case

// The array starts with the table below, every word valid. Word 3
// (0000_1111_XXXX_0000) is rewritten with a rule that differs from it in every
// bit, so every MTJ of its data cells must switch. Word 5 is the only rule that
// the search train (every key bit 1) matches, with twelve don't-cares.
localparam int POWER_WORD = 3;
localparam int POWER_KEYS = 2;

function automatic string power_table(input int word);
  case (word)
    0: return "1010_0101_1100_0011";
    1: return "0101_1010_0011_1100";
    2: return "1111_0000_XXXX_1111";
    3: return "0000_1111_XXXX_0000";
    4: return "1100_1100_1100_XXXX";
    5: return "XXXX_XXXX_1X1X_1X1X";
    6: return "1010_0101_1100_001X";
    7: return "0110_X001_0110_1X01";
    default: return "";
  endcase
endfunction

function automatic string power_rule();
  return "1111_0000_1010_XXXX";
endfunction

// The check keys miss both the old and the new rule by one bit, so a word that
// matches either is valid with some other rule. Key 1 follows a cut in the first
// pulse, which can only leave the old rule or an invalid word, and key 0 every
// later cut. Key 0 flips a 0 of the new rule, which a clear that lowers both
// MTJs of a cell leaves as X, and it also matches word 5.
function automatic string power_key(input int index);
  case (index)
    0: return "1111_0001_1010_XXXX"; // new rule, bit 8 flipped
    1: return "0000_1111_XXXX_0001"; // old rule, bit 0 flipped
    default: return "";
  endcase
endfunction

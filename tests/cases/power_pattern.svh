// Powercycle bench case

// The array starts with the macro bench's pattern, every word valid. Word 3
// (0000_1111_XXXX_0000) is rewritten with a rule that differs from it in every
// bit, so every MTJ of its data cells must switch.
localparam int POWER_WORD = 3;
localparam int POWER_KEYS = 4;

function automatic string power_rule();
  return "1111_0000_1010_XXXX";
endfunction

// Keys 0 and 1 miss both the old and the new rule by one bit, so a word that
// matches either is valid with some other rule. Key 0 flips a 0 of the new
// rule, which a clear that lowers both MTJs of a cell leaves as X, and it also
// matches word 5.
function automatic string power_key(input int index);
  case (index)
    0: return "1111_0001_1010_XXXX"; // new rule, bit 8 flipped
    1: return "0000_1111_XXXX_0001"; // old rule, bit 0 flipped
    2: return "XXXX_XXXX_XXXX_XXXX"; // every valid word
    3: return "1111_0000_1010_0110"; // the new rule
    default: return "";
  endcase
endfunction

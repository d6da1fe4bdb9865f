// Macro bench pattern

// Rules and keys are written most significant bit first. An X is a
// don't-care in a rule and a masked bit in a key.
localparam int MACRO_RULES = 8;
localparam int MACRO_KEYS = 11;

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

// Key 0 is searched in the first cycle allowed after the wake
function automatic string macro_key(input int index);
  case (index)
    0:  return "1010_0101_1100_0011"; // words 0 and 6, exact and through X
    1:  return "0101_1010_0011_1100"; // word 1 alone
    2:  return "0101_1010_0011_1101"; // word 1 misses, key 1 on a stored 0
    3:  return "1010_0101_1100_0010"; // word 0 misses, key 0 on a stored 1, word 6 matches
    4:  return "1111_0000_0110_1111"; // word 2 through its X nibble
    5:  return "0011_1100_1010_1010"; // word 5 through eight X
    6:  return "1111_0000_XXXX_XXXX"; // words 2 and 5, masked key
    7:  return "XX00_11XX_XXXX_0000"; // words 3 and 4
    8:  return "0110_1001_0110_1101"; // word 7 through two X
    9:  return "0000_0000_0000_0000"; // no match
    10: return "XXXX_XXXX_XXXX_XXXX"; // every valid word
    default: return "";
  endcase
endfunction

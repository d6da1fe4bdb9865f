// Macro bench pattern

// Rules and keys are written most significant bit first. An X is a
// don't-care in a rule and a masked bit in a key. EMPTY loads the word
// invalid: its data cells stay X and its valid cell 0.
localparam int MACRO_RULES = 8;
localparam int MACRO_KEYS = 5;

function automatic string macro_rule(input int word);
  case (word)
    0: return "1010_0101_1100_0011";
    1: return "1010_0101_1100_0010"; // word 0 with bit 0 flipped
    2: return "0010_0101_1100_0011"; // word 0 with bit 15 flipped
    3: return "1010_XXXX_1100_0011";
    4: return "0101_1010_0011_1100";
    5: return "XXXX_XXXX_1010_1010";
    6: return "1111_0000_XXXX_1111";
    7: return "EMPTY";
    default: return "";
  endcase
endfunction

// Key 0 is searched in the first cycle after the load
function automatic string macro_key(input int index);
  case (index)
    0: return "1010_0101_1100_0011"; // words 0 and 3; 1 and 2 miss by key 1 on a stored 0 at bits 0 and 15
    1: return "0010_0101_1100_0010"; // no match; 1 and 2 miss by key 0 on a stored 1 at bits 15 and 0
    2: return "XXXX_XXXX_XXXX_XXXX"; // every valid word, never the empty word 7
    3: return "0011_1100_1010_1010"; // word 5 through eight X
    4: return "1111_0000_0110_1111"; // word 6 through its X nibble
    default: return "";
  endcase
endfunction

// Update run: the table above is stored, word UPDATE_WORD is rewritten with
// update_rule(), word INVALIDATE_WORD is invalidated, then update_key() is searched
localparam int UPDATE_WORD = 4;
localparam int INVALIDATE_WORD = 0;
localparam int UPDATE_KEYS = 3;

function automatic string update_rule();
  return "0110_1001_XX11_0000";
endfunction

function automatic string update_key(input int index);
  case (index)
    0: return "0110_1001_0011_0000"; // word 4 through its new X pair
    1: return "0101_1010_0011_1100"; // word 4's old rule, no match
    2: return "1010_0101_1100_0011"; // word 3 alone, word 0 invalid
    default: return "";
  endcase
endfunction

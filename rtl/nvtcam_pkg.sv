// NVTCAM controller definitions
`timescale 1ns/1ps

package nvtcam_pkg;

  localparam int WORDS = 8;
  localparam int BITS = 16;
  localparam int COLUMNS = BITS + 1;
  localparam int VALID_COLUMN = BITS;

  // Host opcodes
  typedef enum logic [2:0] {
    OP_SEARCH     = 3'd0,
    OP_WRITE      = 3'd1,
    OP_INVALIDATE = 3'd2,
    OP_INIT       = 3'd3,
    OP_SLEEP      = 3'd4,
    OP_WAKE       = 3'd5,
    OP_LOAD       = 3'd6,
    OP_LOAD_EMPTY = 3'd7
  } op_t;

  // Write pulse kinds
  typedef enum logic [1:0] {
    PULSE_CLEAR_VALID,
    PULSE_SET_DATA,
    PULSE_CLEAR_DATA,
    PULSE_SET_VALID
  } pulse_t;

endpackage

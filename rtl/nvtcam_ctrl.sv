// NVTCAM controller
`timescale 1ns/1ps

// The chip's power-on reset must hold rst_n low and the core's RST high together
// until GOOD is high, and must release rst_n synchronously to clk.
module nvtcam_ctrl
  import nvtcam_pkg::*;
#(
  // 208 ns footer ramp at ss, with margin, at 100 MHz
  parameter int WAKE_CYCLES = 26,
  parameter int RESET_CYCLES = 3,
  // Leave reset with both footers off, for a system that wakes the macro when it needs it
  parameter bit START_ASLEEP = 1'b0
) (
  input  logic               clk,
  input  logic               rst_n,

  // host commands
  input  logic               cmd_valid,
  output logic               cmd_ready,
  input  logic [2:0]         cmd_op,
  input  logic [2:0]         cmd_addr,
  input  logic [BITS-1:0]    cmd_key,
  input  logic [BITS-1:0]    cmd_mask,

  // responses
  output logic               resp_valid,
  output logic               resp_hit,
  output logic [2:0]         resp_index,
  output logic [WORDS-1:0]   resp_match,
  output logic               resp_error,

  // footer of the main controller
  output logic               ctrl_sleep,

  // analog core
  output logic               core_sleep,
  output logic               core_act,
  output logic               core_srch,
  output logic               core_set,
  output logic               core_clr,
  output logic [WORDS-1:0]   core_sel,
  output logic [COLUMNS-1:0] core_d1,
  output logic [COLUMNS-1:0] core_d0,
  input  logic [WORDS-1:0]   core_match,
  input  logic               core_good
);

  logic main_rst_n;
  logic waking;
  logic next_ready;
  logic next_response;
  logic next_error;
  logic enter_sleep;

  nvtcam_ctrl_aon #(.RESET_CYCLES(RESET_CYCLES), .START_ASLEEP(START_ASLEEP)) always_on (
    .clk           (clk),
    .rst_n         (rst_n),
    .cmd_valid     (cmd_valid),
    .cmd_op        (cmd_op),
    .cmd_ready     (cmd_ready),
    .resp_valid    (resp_valid),
    .resp_error    (resp_error),
    .core_sleep    (core_sleep),
    .ctrl_sleep    (ctrl_sleep),
    .main_rst_n    (main_rst_n),
    .waking        (waking),
    .next_ready    (next_ready),
    .next_response (next_response),
    .next_error    (next_error),
    .enter_sleep   (enter_sleep)
  );

  // Behind the controller's own footer; the always-on part holds it in reset in sleep
  nvtcam_ctrl_main #(.WAKE_CYCLES(WAKE_CYCLES), .RESET_CYCLES(RESET_CYCLES)) main (
    .clk           (clk),
    .rst_n         (main_rst_n),
    .waking        (waking),
    .cmd_valid     (cmd_valid),
    .cmd_ready     (cmd_ready),
    .cmd_op        (cmd_op),
    .cmd_addr      (cmd_addr),
    .cmd_key       (cmd_key),
    .cmd_mask      (cmd_mask),
    .next_ready    (next_ready),
    .next_response (next_response),
    .next_error    (next_error),
    .enter_sleep   (enter_sleep),
    .resp_hit      (resp_hit),
    .resp_index    (resp_index),
    .resp_match    (resp_match),
    .core_act      (core_act),
    .core_srch     (core_srch),
    .core_set      (core_set),
    .core_clr      (core_clr),
    .core_sel      (core_sel),
    .core_d1       (core_d1),
    .core_d0       (core_d0),
    .core_match    (core_match),
    .core_good     (core_good)
  );

endmodule

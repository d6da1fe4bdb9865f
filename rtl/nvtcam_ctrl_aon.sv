// NVTCAM always-on controller part
`timescale 1ns/1ps

// Stays powered while the main controller's footer is off. One flip-flop drives both
// core_sleep and ctrl_sleep, because the two footers switch on the same edges.
module nvtcam_ctrl_aon
  import nvtcam_pkg::*;
#(
  parameter int RESET_CYCLES = 3,
  parameter bit START_ASLEEP = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,

  // host commands
  input  logic       cmd_valid,
  input  logic [2:0] cmd_op,
  output logic       cmd_ready,
  output logic       resp_valid,
  output logic       resp_error,

  // footers
  output logic       core_sleep,
  output logic       ctrl_sleep,

  // main controller
  output logic       main_rst_n,
  output logic       waking,
  input  logic       next_ready,
  input  logic       next_response,
  input  logic       next_error,
  input  logic       enter_sleep
);

  logic                    asleep;
  logic [RESET_CYCLES-1:0] settle;
  logic                    running;
  logic                    accept;

  assign accept  = cmd_valid && cmd_ready;
  assign running = settle[RESET_CYCLES-1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      asleep     <= START_ASLEEP;
      settle     <= START_ASLEEP ? '0 : '1;
      waking     <= 1'b0;
      cmd_ready  <= 1'b0;
      resp_valid <= 1'b0;
      resp_error <= 1'b0;
    end else begin
      // Release the main reset once its footer has settled
      settle <= (settle << 1) | RESET_CYCLES'(1);

      if (asleep) begin
        // Refuse everything but a wake
        settle     <= '0;
        cmd_ready  <= 1'b1;
        resp_valid <= accept;
        resp_error <= accept;
        if (accept && cmd_op == OP_WAKE) begin
          asleep     <= 1'b0;
          waking     <= 1'b1;
          cmd_ready  <= 1'b0;
          resp_valid <= 1'b0;
          resp_error <= 1'b0;
        end
      end else if (running) begin
        // Follow the main controller
        cmd_ready  <= next_ready;
        resp_valid <= next_response;
        resp_error <= next_error;
        if (next_response) waking <= 1'b0;

        // Reset the main controller on the edge that answers the sleep
        if (enter_sleep) begin
          asleep    <= 1'b1;
          settle    <= '0;
          cmd_ready <= 1'b1;
        end
      end else begin
        cmd_ready  <= 1'b0;
        resp_valid <= 1'b0;
        resp_error <= 1'b0;
      end
    end
  end

  assign core_sleep = asleep;
  assign ctrl_sleep = asleep;
  // The power-on reset reaches the main controller directly, because its footer is
  // already on, so only a wake waits for the footer to settle
  assign main_rst_n = rst_n && running;

endmodule

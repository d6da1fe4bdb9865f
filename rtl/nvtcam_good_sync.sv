// Supply good synchronizer
`timescale 1ns/1ps

// GOOD low clears both stages at once, so a dip shorter than a clock period
// is still seen at the next edge and held for two edges after GOOD returns.
// Only the release is synchronized.
module nvtcam_good_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic good,
  output logic good_ok
);

  logic       clear_n;
  logic [1:0] stages;

  assign clear_n = rst_n & good;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) stages <= 2'b00;
    else          stages <= {stages[0], 1'b1};
  end

  assign good_ok = stages[1];

endmodule

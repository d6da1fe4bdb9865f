// Lowest matching word
`timescale 1ns/1ps

module nvtcam_first_match #(
  parameter int WORDS = 8
) (
  input  logic [WORDS-1:0]         match,
  output logic                     hit,
  output logic [$clog2(WORDS)-1:0] index
);

  localparam int INDEX_BITS = $clog2(WORDS);

  always_comb begin
    hit = 1'b0;
    index = '0;
    for (int word = WORDS - 1; word >= 0; word--) begin
      if (match[word]) begin
        hit = 1'b1;
        index = INDEX_BITS'(word);
      end
    end
  end

endmodule

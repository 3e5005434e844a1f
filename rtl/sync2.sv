// sync2: two-flop level synchroniser into the clock `clk`.
// Crossing scheme: a single slow level (a flag held for many destination cycles) sampled by two
// back-to-back flops; the first may go metastable and has one full cycle to resolve. Used for every
// one-bit crossing of pll_ctrl (window flag ref -> fb, busy flag fb -> ref).
module sync2 #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,     // asynchronous, active low, of the destination domain
  input  logic d,         // level from the other domain
  output logic q          // the level, two destination edges later
);
  logic meta;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule

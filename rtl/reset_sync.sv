// reset_sync: reset of one clock domain.
// Crossing scheme: asynchronous assertion, synchronous release. rst_in_n low clears both flops at once
// (no clock needed); its release reaches rst_out_n two `clk` edges later, so every flop of the domain
// leaves reset on the same edge. If the domain's clock is stopped (fb with the divider in reset), the
// domain stays in reset, which is what the logic relies on.
module reset_sync (
  input  logic clk,
  input  logic rst_in_n,   // asynchronous, active low
  output logic rst_out_n   // asserted asynchronously, released synchronously to clk
);
  logic stage;
  always_ff @(posedge clk or negedge rst_in_n) begin
    if (!rst_in_n) begin
      stage     <= 1'b0;
      rst_out_n <= 1'b0;
    end else begin
      stage     <= 1'b1;
      rst_out_n <= stage;
    end
  end
endmodule

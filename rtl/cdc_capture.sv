// cdc_capture: takes a multi-bit value from another clock domain into `clk`.
// Crossing scheme: qualified capture. The source holds `d` still while its own busy flag is low; the
// destination loads `d` only on `load`, which it raises after it has seen that busy flag (through sync2)
// rise and fall again. So `d` has been still for at least one source cycle plus the two destination
// flops of the synchroniser when it is loaded, and no bit is sampled while it moves.
module cdc_capture #(
  parameter int WIDTH = 11
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             load,    // destination-domain qualifier (from the synchronised busy flag)
  input  logic             clear,   // load zero in place of d (time-out)
  input  logic [WIDTH-1:0] d,       // source-domain value, still while load can be high
  output logic [WIDTH-1:0] q
);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)     q <= '0;
    else if (clear) q <= '0;
    else if (load)  q <= d;
  end
endmodule

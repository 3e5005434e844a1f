// pump_code: the two pump codes at the top's ports (DR-3, R-5, RR-1).
// icode: from the counter ratio M and the band in use, from the generated table (x1 N C_B(band)
//        constant; rtl/pump_code_table.svh, scripts/gen_pump_code.py), unless overridden by register.
// pcode: fixed at PCODE (the crossover already tracks: band and N cancel in it), unless overridden.
// Both registered: they change one reference cycle after M or the band, while the PFD is still off.
module pump_code #(
  parameter logic [5:0] PCODE = 6'd58   // proportional code in use (I2 = 58 I_D/1024, spice/pll.spice)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] m,
  input  logic [2:0] band,
  input  logic       icode_ovr_en,
  input  logic [5:0] icode_ovr,
  input  logic       pcode_ovr_en,
  input  logic [5:0] pcode_ovr,
  output logic [5:0] icode,
  output logic [5:0] pcode
);
  `include "pump_code_table.svh"

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      icode <= 6'd0;
      pcode <= 6'd0;
    end else begin
      icode <= icode_ovr_en ? icode_ovr : pump_icode_table(m, band);
      pcode <= pcode_ovr_en ? pcode_ovr : PCODE;
    end
  end
endmodule

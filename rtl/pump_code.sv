// pump_code: the two pump codes at the top's ports.
// icode: from the counter ratio M and the band in use, from the generated table (x1 N C_B(band)
//        constant; rtl/pump_code_table.svh, scripts/gen_pump_code.py), unless overridden by register.
// pcode: by band, PCODE_B0 in band 0 and PCODE in bands 1..7 (band and N cancel in the crossover, but
//        band 0 locks only at the slow corner's top of the range, at the lowest I_D, where the
//        proportional current, a fixed code of I_D, is smallest), unless overridden by register
//        (pcode_ovr sets the code in every band).
// Both registered: they change one reference cycle after M or the band, while the PFD is still off.
module pump_code #(
  parameter logic [5:0] PCODE    = 6'd58,  // proportional code, bands 1..7 (I2 = 58 I_D/1024)
  parameter logic [5:0] PCODE_B0 = 6'd63   // proportional code, band 0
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
      pcode <= pcode_ovr_en ? pcode_ovr : (band == 3'd0) ? PCODE_B0 : PCODE;
    end
  end
endmodule

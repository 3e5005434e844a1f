`timescale 1ns/1fs
// tb_reset: the Icarus reset test of pll_ctrl. rst_n is asserted from time zero with every input at a
// known level (ref running, fb low, register port idle); every output bit is sampled while reset is held
// (after 3 reference cycles) and again 3 cycles after its release, with the register read data at each of
// the eight addresses. Any bit that is x or z counts. Prints one line per unknown bit and, last,
// "RESULT case=reset x_outputs=N bits_sampled=B".
module tb_reset;
  logic       ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic [2:0] band;
  logic [5:0] icode, pcode;
  logic [3:0] m;
  logic       preset_n, pfd_en, div_rst_n, lock, loss, error;
  int         x_bits = 0, bits = 0;

  pll_ctrl u_dut (.ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
                  .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .band(band), .icode(icode), .pcode(pcode),
                  .m(m), .preset_n(preset_n), .pfd_en(pfd_en), .div_rst_n(div_rst_n), .lock(lock),
                  .loss(loss), .error(error));

  always #10.0 ref_clk = ~ref_clk;

  task automatic look(input string when, input string name, input logic [7:0] v, input int width);
    for (int i = 0; i < width; i++) begin
      bits++;
      if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
        x_bits++;
        $display("X %s: %s[%0d] = %b", when, name, i, v[i]);
      end
    end
  endtask

  task automatic sample(input string when);
    look(when, "band", {5'd0, band}, 3);
    look(when, "icode", {2'd0, icode}, 6);
    look(when, "pcode", {2'd0, pcode}, 6);
    look(when, "m", {4'd0, m}, 4);
    look(when, "preset_n", {7'd0, preset_n}, 1);
    look(when, "pfd_en", {7'd0, pfd_en}, 1);
    look(when, "div_rst_n", {7'd0, div_rst_n}, 1);
    look(when, "lock", {7'd0, lock}, 1);
    look(when, "loss", {7'd0, loss}, 1);
    look(when, "error", {7'd0, error}, 1);
    for (int a = 0; a < 8; a++) begin
      reg_addr = a[2:0];
      #(0.1);
      look(when, $sformatf("reg_rdata@%0d", a), reg_rdata, 8);
    end
    reg_addr = 3'd0;
  endtask

  initial begin
    repeat (3) @(posedge ref_clk);
    #(5.0);
    sample("in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #(5.0);
    sample("after release");
    $display("RESULT case=reset x_outputs=%0d bits_sampled=%0d", x_bits, bits);
    $finish;
  end
endmodule

`timescale 1ns/1fs
// tb_step: the model alone, no logic: band, codes and M fixed, vctrl starting at +vctrl0, the divider's
// first fb edge at +fb_first_ns (set so that it lies +phase_err after a reference edge), the PFD enabled
// (+pfd_en=0 leaves it off: the ring runs free). Logs every rising edge of ref and fb to +out=FILE as
// "ref T_NS" / "fb T_NS", then "end ASSERTS". Used by model/run_model.py (step_response, free run).
module tb_step;
  logic       ref_clk = 1'b0;
  logic [2:0] band;
  logic [5:0] icode, pcode;
  logic [3:0] m;
  logic       preset_n = 1'b1, pfd_en, div_rst_n = 1'b1;
  logic       fb;
  int         b, ic, pc, mm, en, fd;
  real        t_ref0, t_run, half;
  string      out;

  pll_model u_model (.ref_clk(ref_clk), .band(band), .icode(icode), .pcode(pcode), .m(m),
                     .preset_n(preset_n), .pfd_en(pfd_en), .div_rst_n(div_rst_n), .fb(fb));

  initial begin
    if (!$value$plusargs("band=%d", b))    $fatal(1, "tb_step: +band missing");
    if (!$value$plusargs("icode=%d", ic))  $fatal(1, "tb_step: +icode missing");
    if (!$value$plusargs("pcode=%d", pc))  $fatal(1, "tb_step: +pcode missing");
    if (!$value$plusargs("m=%d", mm))      $fatal(1, "tb_step: +m missing");
    if (!$value$plusargs("t_ref0_ns=%f", t_ref0)) $fatal(1, "tb_step: +t_ref0_ns missing");
    if (!$value$plusargs("t_run_ns=%f", t_run))   $fatal(1, "tb_step: +t_run_ns missing");
    if (!$value$plusargs("out=%s", out))   $fatal(1, "tb_step: +out missing");
    if (!$value$plusargs("pfd_en=%d", en)) en = 1;
    band = b[2:0]; icode = ic[5:0]; pcode = pc[5:0]; m = mm[3:0]; pfd_en = (en != 0);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_step: cannot write %s", out);
    #(1e-6);
    half = 0.5e9 / u_model.f_ref;
    #(t_ref0 - 1e-6);
    forever begin
      ref_clk = 1'b1; #(half);
      ref_clk = 1'b0; #(half);
    end
  end

  always @(posedge ref_clk) if (fd != 0) $fdisplay(fd, "ref %0.6f", $realtime);
  always @(posedge fb)      if (fd != 0) $fdisplay(fd, "fb %0.6f", $realtime);

  initial begin
    #(1e-6);
    #(t_run - 1e-6);
    $fdisplay(fd, "end %0d", u_model.n_assert_fail);
    $fclose(fd);
    fd = 0;
    $display("tb_step: done, model assertions failed = %0d", u_model.n_assert_fail);
    $finish;
  end
endmodule

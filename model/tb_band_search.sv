`timescale 1ns/1ps
// tb_band_search: band_search alone (pll_ctrl's W = 32, SETTLE = 25) against set counts, self-checking.
// Each band's count is a plusarg (+c0=N .. +c7=N: what fb_count reads over W cycles in that band); the
// bench answers every count request with the count of the band under trial after a few cycles, as
// fb_count does. Expected outcome: +band=B +error=E (0 or 1).
// Checks: done once within the time limit; the chosen band and error as expected; four counts; the trials
// those of the rule (MSB first, trial = r | bit kept when its count >= W), the fourth count at r; each band
// held steady from its request to its answer; band and error held after done.
// Prints "TRIALS b b b b", "CHECK PASS|FAIL band_search: what" and, last,
// "RESULT case=band_search failures=N checks=M band=B error=E".
module tb_band_search;
  localparam int W = 32;
  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, abort = 1'b0, cnt_done = 1'b0;
  logic [10:0] cnt = 11'd0;
  logic [2:0]  band;
  logic        done, error, cnt_req;

  band_search #(.W(W), .SETTLE(25)) u_dut (.clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .band(band),
                                           .done(done), .error(error), .cnt_req(cnt_req), .cnt_done(cnt_done),
                                           .cnt(cnt));

  always #10 clk = ~clk;

  int counts [0:7];
  int exp_band, exp_error;
  int failures = 0, checks = 0;
  int trials [0:7];
  int n_trials = 0, n_done = 0, n_band_moved = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("CHECK %s band_search: %s", ok ? "PASS" : "FAIL", what);
  endtask

  // fb_count's stand-in: the count of the band under trial, three cycles after the request
  always @(posedge clk) begin
    if (cnt_req === 1'b1) begin
      int b;
      b = int'(band);
      if (n_trials < 8) trials[n_trials] = b;
      n_trials++;
      repeat (3) begin
        @(posedge clk);
        if (int'(band) != b) n_band_moved++;
      end
      #1;
      cnt = 11'(counts[b]);
      cnt_done = 1'b1;
      @(posedge clk);
      #1;
      cnt_done = 1'b0;
    end
  end
  always @(posedge clk) if (done === 1'b1) n_done++;

  initial begin
    string name;
    int r, t, bit_, waited;
    int want [0:3];
    logic [2:0] band_at_done;
    logic       error_at_done;
    for (int b = 0; b < 8; b++) begin
      int v;
      name = $sformatf("c%0d=%%d", b);
      if (!$value$plusargs(name, v)) $fatal(1, "tb_band_search: +c%0d missing", b);
      if (v < 0 || v > 2047) $fatal(1, "tb_band_search: +c%0d=%0d outside 0..2047", b, v);
      counts[b] = v;
    end
    if (!$value$plusargs("band=%d", exp_band)) $fatal(1, "tb_band_search: +band missing");
    if (!$value$plusargs("error=%d", exp_error)) $fatal(1, "tb_band_search: +error missing");
    // the trials the rule makes on these counts
    r = 0;
    bit_ = 4;
    for (int k = 0; k < 3; k++) begin
      t = r | bit_;
      want[k] = t;
      if (counts[t] >= W) r = t;
      bit_ = bit_ >> 1;
    end
    want[3] = r;

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    waited = 0;
    while (done !== 1'b1 && waited < 2000) begin
      @(negedge clk);
      waited++;
    end
    band_at_done = band;
    error_at_done = error;
    check(done === 1'b1, $sformatf("done within 2000 cycles (%0d)", waited));
    repeat (20) @(posedge clk);
    $display("TRIALS %0d %0d %0d %0d", trials[0], trials[1], trials[2], trials[3]);
    check(n_trials == 4, $sformatf("four counts (%0d)", n_trials));
    check(trials[0] == want[0] && trials[1] == want[1] && trials[2] == want[2],
          $sformatf("trials %0d %0d %0d, the rule's %0d %0d %0d", trials[0], trials[1], trials[2], want[0], want[1],
                    want[2]));
    check(trials[3] == want[3], $sformatf("fourth count at r = %0d (%0d)", want[3], trials[3]));
    check(n_band_moved == 0, "band held from each request to its answer");
    check(int'(band_at_done) == exp_band, $sformatf("band %0d chosen, expected %0d", band_at_done, exp_band));
    check(int'(error_at_done) == exp_error, $sformatf("error %0d, expected %0d", error_at_done, exp_error));
    check(n_done == 1 && band == band_at_done && error == error_at_done,
          $sformatf("done once (%0d), band and error held after it", n_done));
    $display("RESULT case=band_search failures=%0d checks=%0d band=%0d error=%0d", failures, checks, band_at_done,
             error_at_done);
    $finish;
  end
endmodule

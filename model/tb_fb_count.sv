`timescale 1ns/1fs
// tb_fb_count: fb_count alone against a clock the bench makes for fb (DR-2, C-1). The reference is
// 50 MHz; for each case fb runs at a set frequency and phase, and each window's count must equal the
// number of fb rising edges that fell while the window flag was high (+-1 for the synchronisers), and
// also the ideal W f_fb / f_ref (+-1):
//   fb = 0.8, 1.0, 1.2 x f_ref at an arbitrary phase; fb = f_ref in phase with ref (edges together:
//   exactly W at W = 32, 64, 256); fb 35 MHz (0.7 GHz / 20: the late count of C-1); fb 4.6 MHz (slower
//   than the slowest fb the search can see: still read, not timed out); fb stopped (zero, timed out);
//   fb back after the stop (no stale count); fb stopping inside a window (zero, timed out).
// Prints "CHECK PASS|FAIL fb_count: what" and "RESULT case=fb_count failures=N".
module tb_fb_count;
  localparam real T_REF = 20.0;
  logic        ref_clk = 1'b0, rst_n = 1'b0, fb = 1'b0, req = 1'b0, abort = 1'b0;
  logic [8:0]  len;
  logic        done, timed_out;
  logic [10:0] count;
  int          failures = 0, checks = 0;

  fb_count u_dut (.ref_clk(ref_clk), .rst_n(rst_n), .rst_async_n(rst_n), .fb(fb), .abort(abort), .req(req),
                  .len(len), .done(done), .count(count), .timed_out(timed_out));

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  // fb source: period fb_period (0: stopped), first edge at fb_start
  real fb_period = 0.0;
  real fb_start = 0.0;
  int  fb_gen = 0;
  task automatic fb_run(input real period, input real start_at);
    fb_gen++;
    fb_period = period;
    fb_start  = start_at;
  endtask
  always begin
    int my_gen;
    wait (fb_period > 0.0);
    my_gen = fb_gen;
    if ($realtime < fb_start) #(fb_start - $realtime);
    while (fb_period > 0.0 && my_gen == fb_gen) begin
      fb = 1'b1; #(fb_period / 2.0);
      fb = 1'b0; #(fb_period / 2.0);
    end
  end

  int n_in_win = 0, n_snap = 0;
  always @(posedge fb) if (u_dut.win === 1'b1) n_in_win++;
  always @(posedge u_dut.win) n_in_win = 0;
  always @(negedge u_dut.win) n_snap = n_in_win;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("CHECK %s fb_count: %s", ok ? "PASS" : "FAIL", what);
  endtask

  task automatic count_once(input int w, output int c, output bit tmo, output real t_after_close_ns);
    real t_close;
    @(negedge ref_clk);
    len = w[8:0]; req = 1'b1;
    @(negedge ref_clk);
    req = 1'b0;
    @(negedge u_dut.win);
    t_close = $realtime;
    while (done !== 1'b1) @(posedge ref_clk);
    #(1.0);
    c = int'(count); tmo = timed_out;
    t_after_close_ns = $realtime - t_close;
  endtask

  task automatic case_rate(input string name, input real ratio, input real phase_ns, input int w);
    int c; bit tmo; real dt, ideal;
    fb_run(T_REF / ratio, $realtime + phase_ns);
    repeat (6) @(posedge ref_clk);
    count_once(w, c, tmo, dt);
    ideal = w * ratio;
    check(!tmo && (c - n_snap <= 1) && (n_snap - c <= 1) && (c - ideal < 1.0 + 1e-9) && (ideal - c < 1.0 + 1e-9),
          $sformatf("%s: W %0d, read %0d, edges in the window %0d, ideal %.2f, read %.0f ns after close",
                    name, w, c, n_snap, ideal, dt));
  endtask

  initial begin
    int c; bit tmo; real dt, t0;
    len = 9'd32;
    #(33.0);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    case_rate("fb 0.8 x f_ref", 0.8, 3.7, 32);
    case_rate("fb 1.0 x f_ref, 3.7 ns after ref", 1.0, 3.7, 32);
    case_rate("fb 1.2 x f_ref", 1.2, 3.7, 32);
    case_rate("fb 1.2 x f_ref, W 256", 1.2, 11.1, 256);
    // in phase: fb's rising edges on ref's rising edges
    @(posedge ref_clk);
    fb_run(T_REF, $realtime + T_REF);
    for (int i = 0; i < 3; i++) begin
      int w;
      w = (i == 0) ? 32 : (i == 1) ? 64 : 256;
      repeat (4) @(posedge ref_clk);
      count_once(w, c, tmo, dt);
      check(!tmo && c == w, $sformatf("fb in phase with ref: W %0d reads %0d (exactly W)", w, c));
    end
    case_rate("fb 35 MHz (0.7 GHz / 20, late last edge)", 35.0 / 50.0, 5.0, 32);
    case_rate("fb 4.6 MHz (below the slowest search fb)", 4.6 / 50.0, 5.0, 32);
    // stopped
    fb_run(0.0, 0.0);
    repeat (4) @(posedge ref_clk);
    count_once(32, c, tmo, dt);
    check(tmo && c == 0, $sformatf("fb stopped: reads %0d, timed out %0d", c, tmo));
    count_once(64, c, tmo, dt);
    check(tmo && c == 0, $sformatf("fb stopped, next window: reads %0d, timed out %0d", c, tmo));
    // back: no stale count
    case_rate("fb back at 1.0 x f_ref after the stop", 1.0, 7.0, 64);
    // stopping inside a window
    @(negedge ref_clk);
    len = 9'd64; req = 1'b1;
    @(negedge ref_clk);
    req = 1'b0;
    repeat (20) @(posedge ref_clk);
    fb_run(0.0, 0.0);
    while (done !== 1'b1) @(posedge ref_clk);
    #(1.0);
    check(timed_out && count == 0, $sformatf("fb stops inside the window: reads %0d, timed out %0d", count,
                                             timed_out));
    case_rate("fb back at 0.8 x f_ref after a stop inside a window", 0.8, 2.0, 32);
    $display("RESULT case=fb_count failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule

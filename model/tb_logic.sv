`timescale 1ns/1fs
// tb_logic: pll_ctrl closed around pll_model, self-checking. One case a run (+case=NAME), on the model
// parameter file +params=PATH, starting at the counter ratio +m=M (written through the register port
// after reset when it is not 10).
//
// Cases:
//   cold      reset -> lock: the outcome the table implies (lock, or error when no band fits at the
//             preset), the chosen band, lock within +t_limit_us, the model's edge error at the lock flag
//             within 150 ps (printed in the LOCK line; +judge_edge=0 prints it without judging it, for
//             model/run_model.py's cold_start), lock held, the ring at N f_ref.
//   mwrite    lock at M, then a valid M write (+m2): lock clears at once, the divider is held in reset
//             while M changes, the search restarts, lock at the new N at the right frequency (C-3).
//   mrefuse   lock, then writes of M = 5, 11, 15: refused (STATUS.m_refused), M, lock and state unchanged.
//   fbstop    lock, then fb held low for 6 us: count zero, loss of lock (sticky), search restarts; then
//             fb back: lock again.
//   nofit     a table where no band fits: error must rise, lock never.
//   override  band, icode and pcode from the registers (+m2 is the band here), then start: no search,
//             the outputs carry the register values, lock; CODES and RESULT read them back.
//   late      cold, on a table whose first trial band runs at 0.70 GHz: at N = 20 the first count (fb at
//             35 MHz, its last edge late after the window, C-1) reads 22 or 23 and is not timed out.
// Monitors in every case: each fb count against the fb edges the window really held (C-1); M changes
// only while the divider is held reset; the PFD runs only with preset released and divider running;
// the model's assertions. Prints "CHECK PASS|FAIL case: what" lines and, last,
// "RESULT case=NAME failures=N cold_start_us=T edge_error_ps=E".
module tb_logic;
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb_model, fb_ctl, fb_stop = 1'b0;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic [2:0] band;
  logic [5:0] icode, pcode;
  logic [3:0] m;
  logic       preset_n, pfd_en, div_rst_n, lock, loss, error;

  // the bench's own fault: fb held low (the divider's output stopped)
  assign fb_ctl = fb_stop ? 1'b0 : fb_model;

  pll_ctrl u_ctrl (.ref_clk(ref_clk), .fb(fb_ctl), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
                   .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .band(band), .icode(icode), .pcode(pcode),
                   .m(m), .preset_n(preset_n), .pfd_en(pfd_en), .div_rst_n(div_rst_n), .lock(lock),
                   .loss(loss), .error(error));

  pll_model u_model (.ref_clk(ref_clk), .band(band), .icode(icode), .pcode(pcode), .m(m),
                     .preset_n(preset_n), .pfd_en(pfd_en), .div_rst_n(div_rst_n), .fb(fb_model));

  int    failures = 0, checks = 0;
  string case_name;
  real   t_ref_ns, t_release, t_lock_us = -1.0, edge_err_ps = 1e9, t_limit_us;
  int    m0, m2;
  int    judge_edge = 1;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("CHECK %s %s: %s", ok ? "PASS" : "FAIL", case_name, what);
  endtask

  // ---------------- reference clock ----------------
  initial begin
    #(1e-6);
    t_ref_ns = 1e9 / u_model.f_ref;
    #(7.0);
    forever begin
      ref_clk = 1'b1; #(t_ref_ns / 2.0);
      ref_clk = 1'b0; #(t_ref_ns / 2.0);
    end
  end

  // ---------------- register port (synchronous to ref) ----------------
  task automatic reg_write(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    #(1.0);
    d = reg_rdata;
  endtask

  // ---------------- edge error: each fb rising edge against its nearest reference edge ----------------
  // With +trace=PATH every fb edge is written as `fb T_NS E_PS`, and the release of reset, the sequencer's
  // entry into ACQUIRE and the lock flag as `reset T_NS`, `acquire T_NS` and `lock T_NS`.
  real t_ref_last = -1e9, e_last_ps = 1e9;
  int  trace_fd = 0;
  string trace_path;
  initial if ($value$plusargs("trace=%s", trace_path)) begin
    trace_fd = $fopen(trace_path, "w");
    if (trace_fd == 0) $fatal(1, "tb_logic: cannot open trace file '%s'", trace_path);
  end
  always @(posedge ref_clk) t_ref_last = $realtime;
  always @(posedge fb_model) begin
    real d;
    d = $realtime - t_ref_last;
    if (d > t_ref_ns / 2.0) d = d - t_ref_ns;
    e_last_ps = d * 1e3;
    if (trace_fd != 0) $fdisplay(trace_fd, "fb %.3f %.2f", $realtime, e_last_ps);
  end
  always @(u_ctrl.u_startup.state)
    if (trace_fd != 0 && u_ctrl.u_startup.state == 3'd3) $fdisplay(trace_fd, "acquire %.3f", $realtime);
  always @(posedge lock) if (trace_fd != 0) $fdisplay(trace_fd, "lock %.3f", $realtime);

  // ---------------- monitor: every count against the fb edges inside its window (C-1) ----------------
  int n_in_win = 0, n_win_snap = 0, n_counts = 0, n_count_bad = 0, n_timeouts = 0;
  int first_count = -1, first_timed_out = -1;
  always @(posedge fb_ctl) if (u_ctrl.u_count.win === 1'b1) n_in_win++;
  always @(posedge u_ctrl.u_count.win) n_in_win = 0;
  always @(negedge u_ctrl.u_count.win) n_win_snap = n_in_win;
  always @(posedge ref_clk) begin
    if (u_ctrl.u_count.done === 1'b1) begin
      int c;
      c = int'(u_ctrl.u_count.count);
      n_counts++;
      if (u_ctrl.u_count.timed_out === 1'b1) n_timeouts++;
      if (first_count < 0) begin first_count = c; first_timed_out = int'(u_ctrl.u_count.timed_out); end
      if (u_ctrl.u_count.timed_out === 1'b1) begin
        if (c != 0) begin
          n_count_bad++;
          $display("COUNT BAD %s at %0.1f ns: timed out but count %0d", case_name, $realtime, c);
        end
      end else if (c - n_win_snap > 1 || n_win_snap - c > 1) begin
        n_count_bad++;
        $display("COUNT BAD %s at %0.1f ns: read %0d, fb edges in the window %0d", case_name, $realtime, c,
                 n_win_snap);
      end
    end
  end

  // ---------------- monitor: M changes only with the divider held; PFD only with the loop free ----------------
  int n_m_unheld = 0, n_pfd_bad = 0;
  always @(m) if ($realtime > 1.0 && div_rst_n !== 1'b0) n_m_unheld++;
  always @(posedge ref_clk) if (pfd_en === 1'b1 && (preset_n !== 1'b1 || div_rst_n !== 1'b1)) n_pfd_bad++;

  // ---------------- helpers ----------------
  task automatic do_reset();
    rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #(3.3);
    rst_n = 1'b1;
    t_release = $realtime;
    if (trace_fd != 0) $fdisplay(trace_fd, "reset %.3f", $realtime);
    repeat (3) @(posedge ref_clk);   // the reference domain leaves reset two edges after rst_n (reset_sync)
  endtask

  // wait for lock (returns 1) or error or the limit (0)
  task automatic wait_lock(input real limit_us, output bit got);
    real t_end;
    t_end = $realtime + limit_us * 1e3;
    got = 1'b0;
    while ($realtime < t_end && !got && error !== 1'b1) begin
      @(posedge ref_clk);
      if (lock === 1'b1) got = 1'b1;
    end
  endtask

  // the band the search should choose: nearest to the target in ln F at the preset; `fits` is 0 when even
  // the end band misses by more than half its step to its neighbour
  task automatic expected_band(input real target, output int b_best, output bit fits, output real margin);
    real lf [0:7];
    real best;
    for (int b = 0; b < 8; b++) lf[b] = $ln(u_model.ring_f(b, u_model.v_preset) / target);
    best = 1e9; b_best = 0;
    for (int b = 0; b < 8; b++)
      if ((lf[b] < 0 ? -lf[b] : lf[b]) < best) begin best = (lf[b] < 0 ? -lf[b] : lf[b]); b_best = b; end
    fits = 1'b1;
    if (lf[0] < 0.0 && -lf[0] > (lf[0] - lf[1]) / 2.0) fits = 1'b0;
    if (lf[7] > 0.0 && lf[7] > (lf[6] - lf[7]) / 2.0) fits = 1'b0;
    // margin: how far the second-nearest band is from a tie (a count resolves ~1/32 in ln F)
    margin = 1e9;
    for (int b = 0; b < 8; b++)
      if (b != b_best && ((lf[b] < 0 ? -lf[b] : lf[b]) - best) < margin) margin = (lf[b] < 0 ? -lf[b] : lf[b]) - best;
  endtask

  // lock, then the checks every locked case makes
  task automatic cold_lock(input int m_start, output bit locked);
    bit  fits, got;
    int  b_exp;
    real margin, target;
    do_reset();
    if (m_start != 10) reg_write(3'd1, 8'(m_start));
    target = 2.0 * m_start * u_model.f_ref;
    #(1e-3);
    expected_band(target, b_exp, fits, margin);
    wait_lock(t_limit_us, got);
    locked = got;
    if (!fits) begin
      check(!got && error === 1'b1, $sformatf("N = %0d: no band fits at the preset (nearest %0d): error, no lock",
                                              2 * m_start, b_exp));
      $display("NOFIT %s N=%0d: no band fits at the preset %.3f V; error=%b lock=%b", case_name, 2 * m_start,
               u_model.v_preset, error, lock);
      return;
    end
    check(got, $sformatf("N = %0d: lock within %.0f us of reset (error=%b)", 2 * m_start, t_limit_us, error));
    if (!got) return;
    t_lock_us = ($realtime - t_release) * 1e-3;
    check(band == b_exp || margin < 2.0 / 32.0,
          $sformatf("N = %0d: band %0d chosen, nearest at the preset %0d (tie margin %.3f)", 2 * m_start, band,
                    b_exp, margin));
    check(m == m_start[3:0], $sformatf("M at the divider is %0d", m));
    // pcode by band: PCODE_B0 in band 0, PCODE in bands 1..7 (pll_ctrl's parameters)
    check(icode == u_ctrl.u_codes.pump_icode_table(m, band) &&
          pcode == ((band == 3'd0) ? u_ctrl.PCODE_B0 : u_ctrl.PCODE),
          $sformatf("codes from the table: icode %0d, pcode %0d in band %0d", icode, pcode, band));
    // edge error at the lock flag: the next fb edge against its reference edge
    @(posedge fb_model);
    #(1e-3);
    edge_err_ps = e_last_ps;
    // the acquire slot (pll_ctrl T_ACQ) holds the lock windows off while the slow mode settles, so the
    // flag comes with the edge error within the cold-start figure's 150 ps (+judge_edge=0: printed only,
    // for model/run_model.py, whose cold_start_us judges it with its own message)
    if (judge_edge != 0)
      check(edge_err_ps <= 150.0 && edge_err_ps >= -150.0,
            $sformatf("N = %0d: edge error at the lock flag %.1f ps, within 150 ps", 2 * m_start, edge_err_ps));
    $display("LOCK %s N=%0d band=%0d icode=%0d t_lock_us=%.3f edge_error_ps=%.1f vctrl=%.4f", case_name,
             2 * m_start, band, icode, t_lock_us, edge_err_ps, u_model.vctrl);
  endtask

  task automatic hold_lock(input real us, input string what);
    real t_end;
    bit  held;
    t_end = $realtime + us * 1e3;
    held = 1'b1;
    while ($realtime < t_end) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) held = 1'b0;
    end
    check(held && loss !== 1'b1, $sformatf("lock held for %.0f us %s", us, what));
  endtask

  // ---------------- the cases ----------------
  initial begin
    bit locked, got;
    logic [7:0] d;
    real f_before;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: +case missing");
    if (!$value$plusargs("m=%d", m0)) m0 = 10;
    if (!$value$plusargs("m2=%d", m2)) m2 = 6;
    if (!$value$plusargs("t_limit_us=%f", t_limit_us)) t_limit_us = 25.0;
    if (!$value$plusargs("judge_edge=%d", judge_edge)) judge_edge = 1;
    #(1e-6);
    @(posedge ref_clk);

    if (case_name == "cold") begin
      cold_lock(m0, locked);
      if (locked) begin
        hold_lock(15.0, "after the lock flag");
        check((u_model.f_ring / (2.0 * m0 * u_model.f_ref) - 1.0) < 1e-3 &&
              (1.0 - u_model.f_ring / (2.0 * m0 * u_model.f_ref)) < 1e-3,
              $sformatf("ring at N f_ref within 0.1%%: %.6f GHz", u_model.f_ring * 1e-9));
      end

    end else if (case_name == "late") begin
      // C-1: the search's first trial (band 4) runs at 0.70 GHz at the preset; at N = 20 fb is 35 MHz and
      // its count (22.4 expected in 32 cycles) arrives late after the window: it must be read, not timed out
      cold_lock(m0, locked);
      check(first_count >= 22 && first_count <= 23 && first_timed_out == 0,
            $sformatf("first search count at 35 MHz reads %0d (22 or 23), timed out %0d", first_count,
                      first_timed_out));

    end else if (case_name == "override") begin
      // band and both codes from the registers: no search, the outputs carry the register values, lock
      bit searched;
      do_reset();
      if (m0 != 10) reg_write(3'd1, 8'(m0));
      reg_write(3'd2, 8'(m2));          // BAND (m2 carries the band for this case)
      reg_write(3'd3, 8'd10);           // ICODE
      reg_write(3'd4, 8'd40);           // PCODE
      reg_write(3'd0, 8'h0f);           // band_ovr, icode_ovr, pcode_ovr, start
      searched = 1'b0;
      t_release = $realtime;
      begin : watch_search
        real t_end;
        t_end = $realtime + t_limit_us * 1e3;
        got = 1'b0;
        while ($realtime < t_end && !got) begin
          @(posedge ref_clk);
          if (u_ctrl.u_startup.state == 3'd1) searched = 1'b1;
          if (lock === 1'b1) got = 1'b1;
        end
      end
      check(!searched, "no band search with band_ovr set");
      check(band == m2[2:0] && icode == 6'd10 && pcode == 6'd40,
            $sformatf("band %0d, icode %0d, pcode %0d from the registers", band, icode, pcode));
      check(got, $sformatf("lock with the overrides (band %0d, N = %0d)", m2, 2 * m0));
      reg_read(3'd7, d);
      check(d[5:0] == 6'd10, "CODES reads the icode in use");
      reg_read(3'd6, d);
      check(d[2:0] == m2[2:0], "RESULT reads the band in use");

    end else if (case_name == "mwrite") begin
      cold_lock(m0, locked);
      check(locked, "locked before the M write");
      if (locked) begin
        reg_write(3'd1, 8'(m2));
        repeat (2) @(posedge ref_clk);
        #(1.0);
        check(lock === 1'b0, "lock low within two reference cycles of the M write");
        check(div_rst_n === 1'b0 && preset_n === 1'b0 && pfd_en === 1'b0,
              "divider held reset, preset on, PFD off after the M write");
        repeat (2) @(posedge ref_clk);
        #(1.0);
        check(m == m2[3:0], $sformatf("M at the divider is the new %0d", m));
        t_release = $realtime;
        wait_lock(t_limit_us, got);
        check(got, $sformatf("lock again at N = %0d within %.0f us", 2 * m2, t_limit_us));
        if (got) begin
          t_lock_us = ($realtime - t_release) * 1e-3;
          hold_lock(10.0, "at the new N");
          check((u_model.f_ring / (2.0 * m2 * u_model.f_ref) - 1.0) < 1e-3 &&
                (1.0 - u_model.f_ring / (2.0 * m2 * u_model.f_ref)) < 1e-3,
                $sformatf("ring at the new N f_ref within 0.1%%: %.6f GHz", u_model.f_ring * 1e-9));
        end
      end

    end else if (case_name == "mrefuse") begin
      cold_lock(m0, locked);
      check(locked, "locked before the refused writes");
      if (locked) begin
        for (int i = 0; i < 4; i++) begin
          int bad;
          bad = (i == 0) ? 5 : (i == 1) ? 11 : (i == 2) ? 15 : 0;
          reg_write(3'd1, 8'(bad));
          repeat (3) @(posedge ref_clk);
          reg_read(3'd5, d);
          check(d[3] === 1'b1, $sformatf("M = %0d refused: STATUS.m_refused set", bad));
          check(m == m0[3:0] && lock === 1'b1 && div_rst_n === 1'b1 && d[6:4] == 3'd4,
                $sformatf("M = %0d refused: M %0d, lock, divider and state (%0d) unchanged", bad, m, d[6:4]));
          reg_read(3'd1, d);
          check(d[3:0] == m0[3:0], $sformatf("MDIV still reads %0d", d[3:0]));
          reg_write(3'd5, 8'h08);   // clear m_refused
          reg_read(3'd5, d);
          check(d[3] === 1'b0, "m_refused cleared by writing 1");
        end
        hold_lock(10.0, "after the refused writes");
      end

    end else if (case_name == "fbstop") begin
      cold_lock(m0, locked);
      check(locked, "locked before fb stops");
      if (locked) begin
        hold_lock(6.0, "before fb stops");
        fb_stop = 1'b1;
        got = 1'b0;
        repeat (350) begin
          @(posedge ref_clk);
          if (loss === 1'b1) got = 1'b1;
        end
        check(got && lock === 1'b0, "fb stopped: loss of lock within 7 us, lock low");
        check(n_timeouts >= 1, $sformatf("fb stopped: %0d counts timed out and read zero", n_timeouts));
        check(u_ctrl.u_startup.state != 3'd4, "fb stopped: the sequencer has left WATCH (restart)");
        repeat (200) @(posedge ref_clk);
        fb_stop = 1'b0;
        reg_read(3'd5, d);
        check(d[1] === 1'b1, "STATUS.loss sticky after the loss");
        reg_write(3'd5, 8'h02);
        t_release = $realtime;
        wait_lock(t_limit_us + 30.0, got);
        check(got, "lock again after fb returns");
        reg_read(3'd5, d);
        check(d[1] === 1'b0 && d[0] === 1'b1, "STATUS: loss cleared by writing 1, lock high");
      end

    end else if (case_name == "nofit") begin
      do_reset();
      if (m0 != 10) reg_write(3'd1, 8'(m0));
      wait_lock(t_limit_us, got);
      check(!got, "no lock with no band fitting");
      check(error === 1'b1, "error raised when no band fits");
      reg_read(3'd6, d);
      check(d[7] === 1'b1, "RESULT.search_error set");
      check(preset_n === 1'b0 && pfd_en === 1'b0, "parked: preset on, PFD off");
      reg_write(3'd0, 8'h01);   // CTRL.start: restart from the error
      repeat (2) @(posedge ref_clk);
      #(1.0);
      check(error === 1'b0 && u_ctrl.u_startup.state == 3'd0, "CTRL.start clears error and restarts from PRESET");

    end else begin
      $fatal(1, "tb_logic: unknown case '%s'", case_name);
    end

    // the monitors' verdicts
    check(n_count_bad == 0, $sformatf("%0d of %0d counts equal the fb edges in their window (+-1)",
                                      n_counts - n_count_bad, n_counts));
    check(n_m_unheld == 0, $sformatf("M changed only with the divider held reset (%0d changes unheld)", n_m_unheld));
    check(n_pfd_bad == 0, "PFD enabled only with the preset released and the divider running");
    check(u_model.n_assert_fail == 0, $sformatf("model assertions: %0d failed", u_model.n_assert_fail));
    $display("RESULT case=%s failures=%0d checks=%0d cold_start_us=%.3f edge_error_ps=%.1f outside_window=%0d",
             case_name, failures, checks, t_lock_us, edge_err_ps, u_model.n_outside_window);
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end
endmodule

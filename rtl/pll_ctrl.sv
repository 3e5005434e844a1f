// pll_ctrl: the logic of bioclockring. Start-up, band search, pump codes, lock detector and registers,
// in the reference domain (ref_clk, 50 MHz) plus a small fb domain inside fb_count.
//
// Ports to the analog top `pll` (spice/pll.spice): band[2:0], icode[5:0], pcode[5:0], m[3:0], preset_n,
// pfd_en, div_rst_n; from it: fb. The top's `ref` is ref_clk here (`ref` is a SystemVerilog keyword).
//
// Clock domains and their crossings (each through a named synchroniser module):
//   rst_n -> ref_clk   reset_sync (asynchronous assertion, synchronous release)
//   rst_n -> fb        reset_sync inside fb_count (the fb domain stays reset while fb is stopped)
//   ref -> fb          window flag: sync2 in fb_count (a level held >= 32 reference cycles)
//   fb -> ref          busy flag: sync2 in fb_count; the count bus: cdc_capture, loaded on that flag
// The register port is synchronous to ref_clk.
module pll_ctrl #(
  parameter int         T_PRESET    = 72,     // preset slot, reference cycles (1.44 us)
  parameter int         W_SEARCH    = 32,     // reference cycles a search count
  parameter int         SETTLE      = 25,     // reference cycles after a band change (0.5 us, the plan's budget)
  parameter int         T_ACQ       = 34,     // acquire slot before the lock windows, reference cycles
                                              // (0.68 us): the slow mode's settling from the preset to the
                                              // lock point to 100 ps, worst over the drawn vco's band
                                              // tables and M = 6..10, less two windows (make pump-code)
  parameter int         W_ACQ       = 64,     // lock windows (lock_detect)
  parameter int         W_TRK       = 256,
  parameter int         ACQ_WINDOWS = 12,     // acquire time-out after the slot, in acquire windows (~16 us)
  parameter int         T_OUT       = 48,     // fb count time-out after the window (fb_count)
  parameter logic [5:0] PCODE       = 6'd58,  // proportional code, bands 1..7 (bench model: crossover over
                                              // the corners, bw_n12 and bw_n20 within 3.5 MHz at tt and fast)
  parameter logic [5:0] PCODE_B0    = 6'd63,  // proportional code, band 0: it locks only at the slow corner's
                                              // top (N = 18, 20), at the lowest I_D, where code 58 leaves
                                              // bw_n20 at 2.65 MHz and rj over 12 ps
  parameter logic [3:0] M_RESET     = 4'd10   // N = 20 after reset
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,          // asynchronous, active low
  // register port (synchronous to ref_clk)
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  // to the analog top
  output logic [2:0] band,
  output logic [5:0] icode,
  output logic [5:0] pcode,
  output logic [3:0] m,
  output logic       preset_n,
  output logic       pfd_en,
  output logic       div_rst_n,
  // status pins
  output logic       lock,
  output logic       loss,
  output logic       error
);
  logic rst_ref_n;
  reset_sync u_rst_ref (.clk(ref_clk), .rst_in_n(rst_n), .rst_out_n(rst_ref_n));

  // registers
  logic       restart, band_ovr_en, icode_ovr_en, pcode_ovr_en;
  logic [3:0] m_new;
  logic [2:0] band_ovr, state_code;
  logic [5:0] icode_ovr, pcode_ovr;

  // sequencer, search, lock detector, counter
  logic       search_start, search_abort, search_done, search_error, search_failed;
  logic [2:0] search_band;
  logic       ld_run, ld_lock, ld_loss, ld_acq_fail;
  logic       pfd_en_q;
  logic       bs_req, ld_req, cnt_req, cnt_done;
  logic [8:0] ld_len, cnt_len;
  logic [10:0] cnt;

  regs #(.M_RESET(M_RESET)) u_regs (
    .clk(ref_clk), .rst_n(rst_ref_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .restart(restart), .m_new(m_new), .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
    .icode_ovr_en(icode_ovr_en), .icode_ovr(icode_ovr), .pcode_ovr_en(pcode_ovr_en), .pcode_ovr(pcode_ovr),
    .lock(lock), .loss_pulse(ld_loss), .error(error), .search_error(search_failed), .state(state_code),
    .band(band), .icode(icode), .loss(loss), .m_refused());  // m_refused is read through STATUS

  startup #(.T_PRESET(T_PRESET), .T_ACQ(T_ACQ)) u_startup (
    .clk(ref_clk), .rst_n(rst_ref_n), .restart(restart), .m_new(m_new),
    .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
    .search_start(search_start), .search_abort(search_abort), .search_done(search_done),
    .search_error(search_error), .search_band(search_band),
    .ld_run(ld_run), .ld_lock(ld_lock), .ld_loss(ld_loss), .ld_acq_fail(ld_acq_fail),
    .band(band), .m(m), .preset_n(preset_n), .pfd_en_q(pfd_en_q), .div_rst_n(div_rst_n),
    .lock(lock), .error(error), .search_failed(search_failed), .state_code(state_code));

  band_search #(.W(W_SEARCH), .SETTLE(SETTLE)) u_search (
    .clk(ref_clk), .rst_n(rst_ref_n), .start(search_start), .abort(search_abort),
    .band(search_band), .done(search_done), .error(search_error),
    .cnt_req(bs_req), .cnt_done(cnt_done), .cnt(cnt));

  lock_detect #(.W_ACQ(W_ACQ), .W_TRK(W_TRK), .ACQ_WINDOWS(ACQ_WINDOWS)) u_lock (
    .clk(ref_clk), .rst_n(rst_ref_n), .run(ld_run), .lock(ld_lock), .loss(ld_loss), .acq_fail(ld_acq_fail),
    .cnt_req(ld_req), .cnt_len(ld_len), .cnt_done(cnt_done), .cnt(cnt));

  // one counter, used by the search (SEARCH) or the lock detector (ACQUIRE, WATCH), never both
  assign cnt_req = ld_run ? ld_req : bs_req;
  assign cnt_len = ld_run ? ld_len : W_SEARCH[8:0];

  fb_count #(.T_OUT(T_OUT)) u_count (
    .ref_clk(ref_clk), .rst_n(rst_ref_n), .rst_async_n(rst_n), .fb(fb), .abort(search_abort),
    .req(cnt_req), .len(cnt_len), .done(cnt_done), .count(cnt), .timed_out());  // a timed-out count reads zero

  pump_code #(.PCODE(PCODE), .PCODE_B0(PCODE_B0)) u_codes (
    .clk(ref_clk), .rst_n(rst_ref_n), .m(m), .band(band),
    .icode_ovr_en(icode_ovr_en), .icode_ovr(icode_ovr), .pcode_ovr_en(pcode_ovr_en), .pcode_ovr(pcode_ovr),
    .icode(icode), .pcode(pcode));

  // pfd_en retimed to ref's falling edge: it rises half a reference cycle after the divider's release,
  // so the PFD's first edges are a whole ref edge and the first fb edge, never a race with either.
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) pfd_en <= 1'b0;
    else            pfd_en <= pfd_en_q;
  end
endmodule

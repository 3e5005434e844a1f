// fb_count: counts fb edges over a window of `len` reference cycles.
//
// ref side (this module's FSM, clocked by ref_clk):
//   IDLE -> (req) WAIT_IDLE: wait until the fb domain shows not busy (a window of a stopped fb must not
//   run on into the next one) -> OPEN: window flag high for exactly `len` reference cycles, launched
//   from a flop on ref's falling edge so that it changes half a cycle away from fb's edges in lock ->
//   CLOSE: wait for the fb domain's busy flag, seen high, to fall (count frozen) -> load the count.
// If busy does not come back within T_OUT reference cycles (in WAIT_IDLE or CLOSE), the count reads
// zero and `timed_out` is set: fb stopped, or too slow to be counted; a count is never reused.
//
// T_OUT = 48 cycles (0.96 us): after the window flag falls the fb domain needs two fb edges (sync2) and
// one more (busy), the ref side two more reference edges. The slowest fb the search can see is the
// slowest band at the preset level with N = 20: slow corner, -40 C, band 7 at 0.52 V, ~0.10 GHz at the
// ring (log-linear between the ring bench's window ends, docs/runs/ring_slow.txt), so fb ~5.1 MHz,
// 196 ns a period. Four such periods plus the synchroniser: 4 x 196 ns + 3 x 20 ns = 0.84 us < 0.96 us.
// A count of that band reads 3 in 32 cycles, well below the target of 32, so it is judged rightly either way.
module fb_count #(
  parameter int WIDTH = 11,
  parameter int T_OUT = 48
) (
  input  logic             ref_clk,
  input  logic             rst_n,       // ref-domain reset (released synchronously)
  input  logic             rst_async_n, // the chip's reset, for the fb domain's own reset_sync
  input  logic             fb,
  input  logic             abort,       // drop the window under way (the caller restarts)
  input  logic             req,         // pulse: count one window
  input  logic [8:0]       len,         // window length in reference cycles (32, 64 or 256)
  output logic             done,        // pulse: count and timed_out valid
  output logic [WIDTH-1:0] count,
  output logic             timed_out
);
  typedef enum logic [1:0] {C_IDLE, C_WAIT_IDLE, C_OPEN, C_CLOSE} cstate_t;
  cstate_t state;

  logic [8:0]       len_q, cyc;
  logic [5:0]       tmo;
  logic             win_req, win;     // window request (posedge) and the launched flag (negedge)
  logic             seen_busy;
  logic             busy_r;           // fb domain's busy, synchronised into ref
  logic             load, clear;

  // fb domain
  logic             rst_fb_n, win_s, busy_f;
  logic [WIDTH-1:0] cnt_f;

  // Reset of the fb domain: asynchronous assertion, release synchronised to fb (reset_sync).
  reset_sync u_rst_fb (.clk(fb), .rst_in_n(rst_async_n), .rst_out_n(rst_fb_n));

  // Crossing ref -> fb: the window flag, a level held >= 32 reference cycles, through two fb flops (sync2).
  sync2 u_win_sync (.clk(fb), .rst_n(rst_fb_n), .d(win), .q(win_s));

  fb_window_counter #(.WIDTH(WIDTH)) u_cnt (
    .fb(fb), .rst_fb_n(rst_fb_n), .win_s(win_s), .cnt(cnt_f), .busy(busy_f));

  // Crossing fb -> ref: the busy level through two reference flops (sync2).
  sync2 u_busy_sync (.clk(ref_clk), .rst_n(rst_n), .d(busy_f), .q(busy_r));

  // Crossing fb -> ref of the count bus: qualified capture (cdc_capture), loaded only once busy_r has
  // been seen high and then low, i.e. when the fb domain has frozen the count.
  cdc_capture #(.WIDTH(WIDTH)) u_cap (
    .clk(ref_clk), .rst_n(rst_n), .load(load), .clear(clear), .d(cnt_f), .q(count));

  // The window flag launched on ref's falling edge, half a cycle after the request.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) win <= 1'b0;
    else        win <= win_req;
  end

  // load: the fb domain was seen busy in this window and is not any more (count frozen).
  // clear: no such answer within T_OUT cycles; the count reads zero.
  assign load  = !abort && (state == C_CLOSE) && seen_busy && !busy_r;
  assign clear = !abort && (((state == C_CLOSE) && !load && (tmo == T_OUT[5:0])) ||
                            ((state == C_WAIT_IDLE) && busy_r && (tmo == T_OUT[5:0])));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= C_IDLE;
      len_q     <= 9'd0;
      cyc       <= 9'd0;
      tmo       <= 6'd0;
      win_req   <= 1'b0;
      seen_busy <= 1'b0;
      done      <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        win_req <= 1'b0;
        state   <= C_IDLE;
      end else
      case (state)
        C_IDLE: begin
          if (req) begin
            len_q <= len;
            tmo   <= 6'd0;
            state <= C_WAIT_IDLE;
          end
        end
        C_WAIT_IDLE: begin
          if (!busy_r) begin
            win_req   <= 1'b1;
            cyc       <= 9'd1;
            seen_busy <= 1'b0;
            state     <= C_OPEN;
          end else if (tmo == T_OUT[5:0]) begin
            timed_out <= 1'b1;
            done      <= 1'b1;
            state     <= C_IDLE;
          end else begin
            tmo <= tmo + 6'd1;
          end
        end
        C_OPEN: begin
          seen_busy <= seen_busy | busy_r;
          if (cyc == len_q) begin
            win_req <= 1'b0;
            tmo     <= 6'd0;
            state   <= C_CLOSE;
          end else begin
            cyc <= cyc + 9'd1;
          end
        end
        C_CLOSE: begin
          seen_busy <= seen_busy | busy_r;
          if (load) begin
            timed_out <= 1'b0;
            done      <= 1'b1;
            state     <= C_IDLE;
          end else if (tmo == T_OUT[5:0]) begin
            timed_out <= 1'b1;
            done      <= 1'b1;
            state     <= C_IDLE;
          end else begin
            tmo <= tmo + 6'd1;
          end
        end
        default: state <= C_IDLE;
      endcase
    end
  end
endmodule

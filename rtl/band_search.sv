// band_search: binary search of the ring's band with vctrl held at the preset.
//
// Band 0 is the fastest, 7 the slowest. A count of fb over W reference cycles reads W when the ring runs
// at N f_ref (fb = f_ref), whatever N is, so the target count is W itself.
//   Trials, MSB first: trial = result | bit; count c(trial) after SETTLE cycles; c >= W (ring at or above
//   the target) keeps the bit (a slower band still reaches it). The result r is then the slowest band
//   with c >= W, and r + 1 (if r < 7) always was a trial that failed: its count is kept (c_next).
//   A fourth count at r itself (c_r) decides:
//   - nearest: r + 1 when c_r * c_next > W^2 (the target is nearer r + 1 in log frequency), else r; the
//     target then sits within half a band step of the chosen band's preset frequency, which keeps the
//     lock point near the preset and away from the window's ends;
//   - end bands: r = 0 with c_r < W (even the fastest band is slow) or r = 7 with c_r > W (even the
//     slowest is fast): `error` when the target lies more than half the band's step to its neighbour
//     beyond it in log frequency, the same nearest rule as between bands: W^2 c_next > c_r^3 at band 0,
//     W^2 c_prev < c_r^3 at band 7 (c_next: band 1's count; c_prev: the kept trial before r, band 6's or
//     a faster one's).
module band_search #(
  parameter int W      = 32,   // reference cycles a count
  parameter int SETTLE = 25    // reference cycles after a band change before its count: 0.5 us, the plan's
                               // settle budget for the bank and bias (the model itself settles at once)
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,       // pulse: begin a search (the divider runs, vctrl at the preset)
  input  logic        abort,       // restart request: back to idle at once
  output logic [2:0]  band,        // band under trial, then the chosen band
  output logic        done,        // pulse: band chosen (error valid)
  output logic        error,       // with done: no band fits
  // to fb_count
  output logic        cnt_req,
  input  logic        cnt_done,
  input  logic [10:0] cnt
);
  typedef enum logic [2:0] {B_IDLE, B_SETTLE, B_COUNT, B_FINAL_SETTLE, B_FINAL_COUNT, B_DECIDE} bstate_t;
  bstate_t state;

  logic [2:0]  result, bitmask;
  logic [7:0]  settle_cnt;
  logic [10:0] c_next, c_prev, c_res, c_r;   // counts of r + 1, of the kept trial before r, of r, fresh r
  logic        c_next_valid;

  localparam logic [10:0] W_CNT = W[10:0];
  localparam logic [15:0] W_SQ  = 16'(W * W);

  logic [2:0]  trial;
  assign trial = result | bitmask;

  // decision terms (B_DECIDE)
  logic [15:0] prod;
  logic [7:0]  c_r8, c_next8;   // counts saturated at 255 for the product: a search count above 255 means a
                                // ring over 8x its target, where the choice does not hang on the product
  logic [7:0]  c_prev8;
  logic [15:0] sq_r;
  logic [23:0] cube_r, w2_next, w2_prev;   // c_r^3 and W^2 times the neighbour's count (counts <= 255)
  logic        nearer_next, fast_end_miss, slow_end_miss;
  assign c_r8        = (c_r    > 11'd255) ? 8'd255 : c_r[7:0];
  assign c_next8     = (c_next > 11'd255) ? 8'd255 : c_next[7:0];
  assign c_prev8     = (c_prev > 11'd255) ? 8'd255 : c_prev[7:0];
  assign prod        = c_r8 * c_next8;
  assign nearer_next = c_next_valid && (result != 3'd7) && (prod > W_SQ);
  assign sq_r        = c_r8 * c_r8;
  assign cube_r      = 24'(sq_r) * 24'(c_r8);
  assign w2_next     = 24'(W_SQ) * 24'(c_next8);
  assign w2_prev     = 24'(W_SQ) * 24'(c_prev8);
  assign fast_end_miss = (result == 3'd0) && (c_r < W_CNT) &&
                         (!c_next_valid || (c_next >= c_r) || (w2_next > cube_r));
  assign slow_end_miss = (result == 3'd7) && (c_r > W_CNT) && ((c_prev <= c_r) || (w2_prev < cube_r));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= B_IDLE;
      result       <= 3'd0;
      bitmask      <= 3'b100;
      band         <= 3'b100;
      settle_cnt   <= 8'd0;
      c_next       <= 11'd0;
      c_prev       <= 11'd0;
      c_res        <= 11'd0;
      c_r          <= 11'd0;
      c_next_valid <= 1'b0;
      cnt_req      <= 1'b0;
      done         <= 1'b0;
      error        <= 1'b0;
    end else begin
      cnt_req <= 1'b0;
      done    <= 1'b0;
      if (abort) begin
        state   <= B_IDLE;
        bitmask <= 3'b100;
        result  <= 3'd0;
        band    <= 3'b100;
      end else begin
        case (state)
          B_IDLE: begin
            if (start) begin
              result       <= 3'd0;
              bitmask      <= 3'b100;
              band         <= 3'b100;
              c_next_valid <= 1'b0;
              c_prev       <= 11'h7ff;
              c_res        <= 11'h7ff;
              error        <= 1'b0;
              settle_cnt   <= 8'd0;
              state        <= B_SETTLE;
            end
          end
          B_SETTLE: begin
            if (settle_cnt == SETTLE[7:0]) begin
              cnt_req <= 1'b1;
              state   <= B_COUNT;
            end else begin
              settle_cnt <= settle_cnt + 8'd1;
            end
          end
          B_COUNT: begin
            if (cnt_done) begin
              if (cnt >= W_CNT) begin
                // ring at or above the target in this band: keep the bit (go slower)
                result <= trial;
                c_prev <= c_res;
                c_res  <= cnt;
              end else begin
                // ring below the target: this band is r + 1 unless a lower bit passes later
                c_next       <= cnt;
                c_next_valid <= 1'b1;
              end
              settle_cnt <= 8'd0;
              if (bitmask == 3'b001) begin
                band  <= (cnt >= W_CNT) ? trial : result;
                state <= B_FINAL_SETTLE;
              end else begin
                bitmask <= bitmask >> 1;
                band    <= ((cnt >= W_CNT) ? trial : result) | (bitmask >> 1);
                state   <= B_SETTLE;
              end
            end
          end
          B_FINAL_SETTLE: begin
            if (settle_cnt == SETTLE[7:0]) begin
              cnt_req <= 1'b1;
              state   <= B_FINAL_COUNT;
            end else begin
              settle_cnt <= settle_cnt + 8'd1;
            end
          end
          B_FINAL_COUNT: begin
            if (cnt_done) begin
              c_r   <= cnt;
              state <= B_DECIDE;
            end
          end
          B_DECIDE: begin
            error <= fast_end_miss || slow_end_miss;
            band  <= nearer_next ? (result + 3'd1) : result;
            done  <= 1'b1;
            state <= B_IDLE;
          end
          default: state <= B_IDLE;
        endcase
      end
    end
  end
endmodule

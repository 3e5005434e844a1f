// fb_window_counter: the fb domain of fb_count. Counts rising edges of fb itself while the window flag
// (already synchronised into fb by sync2) is high, and shows by `busy` when the count may move.
//
//   edge k   : win_s = 1, win_d = 0  -> cnt = 1 (first edge of a new window), busy rises
//   edge k+i : win_s = 1             -> cnt = cnt + 1 (saturating)
//   edge j+1 : win_s = 0             -> cnt held; busy falls one fb edge after cnt's last change
//
// So cnt is still whenever busy is low (the qualifier that cdc_capture relies on). fb is never sampled
// by ref: this block is clocked by fb.
module fb_window_counter #(
  parameter int WIDTH = 11
) (
  input  logic             fb,
  input  logic             rst_fb_n,   // fb-domain reset (reset_sync on fb)
  input  logic             win_s,      // window flag, synchronised into fb
  output logic [WIDTH-1:0] cnt,
  output logic             busy
);
  localparam logic [WIDTH-1:0] CNT_MAX = '1;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      cnt  <= '0;
      busy <= 1'b0;
    end else begin
      busy <= win_s;
      if (win_s && !busy)      cnt <= {{(WIDTH-1){1'b0}}, 1'b1};
      else if (win_s && cnt != CNT_MAX) cnt <= cnt + 1'b1;
    end
  end
endmodule

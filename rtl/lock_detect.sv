// lock_detect: lock and loss of lock from fb counts over whole reference windows.
//
// Acquire: windows of W_ACQ reference cycles; a count within +-1 of W_ACQ is a good window; two good
// windows in a row declare lock. No lock after ACQ_WINDOWS windows: `acq_fail` (the caller raises error).
// Locked: windows of W_TRK cycles; a count 3 or more off W_TRK (or a timed-out count, read as zero, when
// fb stops) is loss of lock: `lock` falls, `loss` pulses, and the caller restarts the search.
// In lock the count is exact: fb's edges sit near ref's rising edges and the window's flag changes on
// ref's falling edges, half a cycle away (fb_count).
module lock_detect #(
  parameter int W_ACQ       = 64,
  parameter int W_TRK       = 256,
  parameter int ACQ_WINDOWS = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,        // high in acquire and watch; low clears everything but nothing sticky
  output logic        lock,
  output logic        loss,       // pulse
  output logic        acq_fail,   // pulse
  // to fb_count
  output logic        cnt_req,
  output logic [8:0]  cnt_len,
  input  logic        cnt_done,
  input  logic [10:0] cnt
);
  typedef enum logic [1:0] {L_IDLE, L_WAIT, L_FAILED} lstate_t;
  lstate_t state;

  logic [3:0]  windows;    // acquire windows counted
  logic        good_prev;  // the previous acquire window was good

  localparam logic [10:0] ACQ = W_ACQ[10:0];
  localparam logic [10:0] TRK = W_TRK[10:0];

  logic good_acq, bad_trk;
  assign good_acq = (cnt >= ACQ - 11'd1) && (cnt <= ACQ + 11'd1);
  assign bad_trk  = (cnt <= TRK - 11'd3) || (cnt >= TRK + 11'd3);

  assign cnt_len = lock ? TRK[8:0] : ACQ[8:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= L_IDLE;
      lock      <= 1'b0;
      loss      <= 1'b0;
      acq_fail  <= 1'b0;
      cnt_req   <= 1'b0;
      windows   <= 4'd0;
      good_prev <= 1'b0;
    end else begin
      cnt_req  <= 1'b0;
      loss     <= 1'b0;
      acq_fail <= 1'b0;
      if (!run) begin
        state     <= L_IDLE;
        lock      <= 1'b0;
        windows   <= 4'd0;
        good_prev <= 1'b0;
      end else begin
        case (state)
          L_IDLE: begin
            cnt_req <= 1'b1;
            state   <= L_WAIT;
          end
          L_WAIT: begin
            if (cnt_done) begin
              if (!lock) begin
                if (good_acq && good_prev) begin
                  lock  <= 1'b1;
                  state <= L_IDLE;
                end else if (windows == ACQ_WINDOWS[3:0] - 4'd1) begin
                  acq_fail <= 1'b1;
                  state    <= L_FAILED;
                end else begin
                  state <= L_IDLE;
                end
                good_prev <= good_acq;
                windows   <= windows + 4'd1;
              end else if (bad_trk) begin
                lock  <= 1'b0;
                loss  <= 1'b1;
                state <= L_FAILED;
              end else begin
                state <= L_IDLE;
              end
            end
          end
          L_FAILED: ;  // wait for the caller to drop run
          default: state <= L_IDLE;
        endcase
      end
    end
  end
endmodule

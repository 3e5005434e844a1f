// regs: the register port of pll_ctrl, synchronous to ref_clk (the host drives it in that domain).
//
//   addr  name    access  bits
//   0     CTRL    rw      [0] start (write 1: restart from preset and band search; reads 0)
//                         [1] band_ovr  [2] icode_ovr  [3] pcode_ovr (use the values below)
//   1     MDIV    rw      [3:0] M, the counter ratio, N = 2 M. A write of 6..10 is taken: lock clears,
//                         the divider is held in reset while M changes, and the start-up runs again from
//                         preset and band search. Any other value is refused: M, lock and the loop
//                         are untouched and STATUS.m_refused is set.
//   2     BAND    rw      [2:0] band used when band_ovr is set (no search)
//   3     ICODE   rw      [5:0] integral code used when icode_ovr is set
//   4     PCODE   rw      [5:0] proportional code used when pcode_ovr is set
//   5     STATUS  r/w1c   [0] lock  [1] loss (sticky)  [2] error  [3] m_refused (sticky)  [6:4] state
//                         writing 1 to bit 1 or 3 clears that sticky bit
//   6     RESULT  r       [2:0] band in use  [7] search error (no band fits)
//   7     CODES   r       [5:0] icode in use
// Reads are combinational from registered values; writes take effect on the clock edge of `we`.
module regs #(
  parameter logic [3:0] M_RESET = 4'd10   // N = 20 after reset
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  // to the start-up sequencer
  output logic       restart,      // pulse: start written, or a valid M written
  output logic [3:0] m_new,        // M to apply (startup moves it to the divider while it is held reset)
  output logic       band_ovr_en,
  output logic [2:0] band_ovr,
  output logic       icode_ovr_en,
  output logic [5:0] icode_ovr,
  output logic       pcode_ovr_en,
  output logic [5:0] pcode_ovr,
  // status in
  input  logic       lock,
  input  logic       loss_pulse,
  input  logic       error,
  input  logic       search_error,
  input  logic [2:0] state,
  input  logic [2:0] band,
  input  logic [5:0] icode,
  output logic       loss,         // sticky
  output logic       m_refused     // sticky
);
  logic m_valid;
  assign m_valid = (wdata[3:0] >= 4'd6) && (wdata[3:0] <= 4'd10) && (wdata[7:4] == 4'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart      <= 1'b0;
      m_new        <= M_RESET;
      band_ovr_en  <= 1'b0;
      band_ovr     <= 3'd0;
      icode_ovr_en <= 1'b0;
      icode_ovr    <= 6'd0;
      pcode_ovr_en <= 1'b0;
      pcode_ovr    <= 6'd0;
      loss         <= 1'b0;
      m_refused    <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (loss_pulse) loss <= 1'b1;
      if (we) begin
        case (addr)
          3'd0: begin
            band_ovr_en  <= wdata[1];
            icode_ovr_en <= wdata[2];
            pcode_ovr_en <= wdata[3];
            if (wdata[0]) restart <= 1'b1;
          end
          3'd1: begin
            if (m_valid) begin
              m_new   <= wdata[3:0];
              restart <= 1'b1;
            end else begin
              m_refused <= 1'b1;
            end
          end
          3'd2: band_ovr  <= wdata[2:0];
          3'd3: icode_ovr <= wdata[5:0];
          3'd4: pcode_ovr <= wdata[5:0];
          3'd5: begin
            if (wdata[1] && !loss_pulse) loss <= 1'b0;
            if (wdata[3]) m_refused <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      3'd0: rdata = {4'd0, pcode_ovr_en, icode_ovr_en, band_ovr_en, 1'b0};
      3'd1: rdata = {4'd0, m_new};
      3'd2: rdata = {5'd0, band_ovr};
      3'd3: rdata = {2'd0, icode_ovr};
      3'd4: rdata = {2'd0, pcode_ovr};
      3'd5: rdata = {1'b0, state, m_refused, error, loss, lock};
      3'd6: rdata = {search_error, 4'd0, band};
      3'd7: rdata = {2'd0, icode};
      default: rdata = 8'd0;
    endcase
  end
endmodule

// startup: the start-up sequencer of pll_ctrl.
//
//   reset -> PRESET -> SEARCH -> ALIGN -> ACQUIRE -> WATCH
//              ^  (restart: start or a valid M written; loss of lock)   |
//              +------------------------------------------------------+
//   SEARCH (no band fits) or ACQUIRE (no lock in time) -> ERROR, parked until a restart.
//
// PRESET   T_PRESET cycles: vctrl pulled to the preset level (preset_n low), PFD and pumps off, divider
//          held reset (div_rst_n low); M moves to the divider in its second cycle, while it is held.
//          72 cycles = 1.44 us: the preset cell pulls in within 5 mV in 0.94-1.35 us.
// SEARCH   divider running, vctrl still preset, band_search steps the band (skipped with band_ovr).
// ALIGN    ALIGN_CYCLES with the divider reset at the chosen band, so that its release at a reference
//          rising edge starts fb about one ring cycle after ref.
// ACQUIRE  preset released, divider released, PFD enabled (pfd_en is retimed to ref's falling edge in
//          pll_ctrl, half a cycle after the release, away from both clocks' edges). For the first T_ACQ
//          cycles (the acquire slot) the loop settles and lock_detect is held off; then it runs. The slot
//          is the settling of the loop's slow mode from the preset to the lock point (scripts/acq_slot.py):
//          lock_detect counts frequency only and can't see the phase error that mode still holds.
// WATCH    locked; lock_detect's loss sends the sequencer back to PRESET.
// ERROR    vctrl preset, PFD off, divider reset; `error` high until a restart.
module startup #(
  parameter int T_PRESET     = 72,
  parameter int ALIGN_CYCLES = 2,
  parameter int T_ACQ        = 34     // acquire slot, reference cycles (< 1024; set in pll_ctrl)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,         // pulse from regs
  input  logic [3:0] m_new,
  input  logic       band_ovr_en,
  input  logic [2:0] band_ovr,
  // band_search
  output logic       search_start,
  output logic       search_abort,
  input  logic       search_done,
  input  logic       search_error,
  input  logic [2:0] search_band,
  // lock_detect
  output logic       ld_run,
  input  logic       ld_lock,
  input  logic       ld_loss,
  input  logic       ld_acq_fail,
  // to the analog top (registered)
  output logic [2:0] band,
  output logic [3:0] m,
  output logic       preset_n,
  output logic       pfd_en_q,        // retimed to ref's falling edge in pll_ctrl
  output logic       div_rst_n,
  // status
  output logic       lock,
  output logic       error,
  output logic       search_failed,   // the last search found no band
  output logic [2:0] state_code
);
  typedef enum logic [2:0] {ST_PRESET = 3'd0, ST_SEARCH = 3'd1, ST_ALIGN = 3'd2, ST_ACQUIRE = 3'd3,
                            ST_WATCH = 3'd4, ST_ERROR = 3'd5} sstate_t;
  sstate_t state;
  logic [7:0] cyc;
  logic [9:0] acq_cyc;     // cycles of the acquire slot
  logic       acq_done;    // the slot is over: lock_detect may run

  assign state_code = state;
  assign ld_run     = (state == ST_ACQUIRE && acq_done) || (state == ST_WATCH);
  assign lock       = ld_lock && (state == ST_WATCH);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= ST_PRESET;
      cyc           <= 8'd0;
      acq_cyc       <= 10'd0;
      acq_done      <= 1'b0;
      band          <= 3'b100;
      m             <= 4'd10;
      preset_n      <= 1'b0;
      pfd_en_q      <= 1'b0;
      div_rst_n     <= 1'b0;
      search_start  <= 1'b0;
      search_abort  <= 1'b0;
      error         <= 1'b0;
      search_failed <= 1'b0;
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      if (restart || (state == ST_WATCH && ld_loss)) begin
        // back to preset: divider into reset and PFD off at once; M follows in PRESET's second cycle
        state        <= ST_PRESET;
        cyc          <= 8'd0;
        acq_cyc      <= 10'd0;
        acq_done     <= 1'b0;
        preset_n     <= 1'b0;
        pfd_en_q     <= 1'b0;
        div_rst_n    <= 1'b0;
        search_abort <= 1'b1;
        error        <= 1'b0;
      end else begin
        case (state)
          ST_PRESET: begin
            preset_n  <= 1'b0;
            pfd_en_q  <= 1'b0;
            div_rst_n <= 1'b0;
            if (cyc == 8'd1) m <= m_new;
            band <= band_ovr_en ? band_ovr : 3'b100;
            if (cyc == T_PRESET[7:0] - 8'd1) begin
              cyc <= 8'd0;
              if (band_ovr_en) begin
                state <= ST_ALIGN;
              end else begin
                div_rst_n    <= 1'b1;
                search_start <= 1'b1;
                state        <= ST_SEARCH;
              end
            end else begin
              cyc <= cyc + 8'd1;
            end
          end
          ST_SEARCH: begin
            band <= search_band;
            if (search_done) begin
              search_failed <= search_error;
              if (search_error) begin
                div_rst_n <= 1'b0;
                error     <= 1'b1;
                state     <= ST_ERROR;
              end else begin
                div_rst_n <= 1'b0;
                cyc       <= 8'd0;
                state     <= ST_ALIGN;
              end
            end
          end
          ST_ALIGN: begin
            div_rst_n <= 1'b0;
            if (cyc == ALIGN_CYCLES[7:0] - 8'd1) begin
              preset_n  <= 1'b1;
              div_rst_n <= 1'b1;
              pfd_en_q  <= 1'b1;
              cyc       <= 8'd0;
              acq_cyc   <= 10'd0;
              acq_done  <= (T_ACQ == 0);
              state     <= ST_ACQUIRE;
            end else begin
              cyc <= cyc + 8'd1;
            end
          end
          ST_ACQUIRE: begin
            if (!acq_done) begin
              if (acq_cyc == T_ACQ[9:0] - 10'd1) acq_done <= 1'b1;
              acq_cyc <= acq_cyc + 10'd1;
            end
            if (ld_acq_fail) begin
              preset_n  <= 1'b0;
              pfd_en_q  <= 1'b0;
              div_rst_n <= 1'b0;
              error     <= 1'b1;
              state     <= ST_ERROR;
            end else if (ld_lock) begin
              state <= ST_WATCH;
            end
          end
          ST_WATCH: ;   // loss is handled above
          ST_ERROR: begin
            preset_n  <= 1'b0;
            pfd_en_q  <= 1'b0;
            div_rst_n <= 1'b0;
          end
          default: state <= ST_PRESET;
        endcase
      end
    end
  end
endmodule

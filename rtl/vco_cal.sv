`timescale 1ns / 1ps
// =============================================================================================
// vco_cal.sv  band search of the 4.9 GHz LC VCO
// =============================================================================================

module vco_cal #(
    parameter int START_CYC  = 3,    // with the reset synchroniser, >= 100 ns from EN to the
                                     // first window, the start-up rows' limit
    parameter int SETTLE_CYC = 4,
    parameter int WIN_CYC    = 32,   // 640 ns: count = f_LO x 40 ns
    parameter int ACK_CYC    = 3,    // handshake edges are seen 2 cycles after the gate's for
                                     // DIV16 above 150 MHz (count 100); DIV16 starting up to
                                     // ~13 ns late still passes (4 counts at 196)
    parameter int BEAT_CYC   = 4,    // REFCLK cycles without a heartbeat edge: a DIV16 gap of
                                     // ~75 ns or more
    parameter int TICK_CYC   = 15,   // DIV16 cycles without a REFCLK tick edge: a REFCLK
                                     // pause of ~35 ns or more; DIV16 up to 550 MHz runs clean
    parameter int RETRIES    = 2,    // repeats of an invalid window before DONE stays low
    parameter int TARGET     = 196,  // round(4.900 GHz x 40 ns)
    parameter int TOL        = 3     // DONE window TARGET +- TOL, with and without OVR
) (
    input  logic       clk_ref,      // REFCLK
    input  logic       en_async,     // EN
    input  logic       ovr,          // OVR
    input  logic [3:0] band_in,      // BIN3:0
    input  logic       clk_div,      // DIV16
    output logic [3:0] band,         // BAND3:0
    output logic       done,         // DONE
    output logic [7:0] count         // CNT7:0
);

  localparam logic [7:0] TGT8  = 8'(TARGET);
  localparam logic [8:0] TGT9X = 9'(2 * TARGET);
  localparam logic [7:0] TOL8  = 8'(TOL);

  //==== reset synchronisers ===================================================================
  // EN low asserts both resets at once; each domain releases on its own clock
  logic [1:0] rst_ref_q;
  always_ff @(posedge clk_ref or negedge en_async)
    if (!en_async) rst_ref_q <= 2'b00;
    else           rst_ref_q <= {rst_ref_q[0], 1'b1};
  wire rst_ref_n = rst_ref_q[1];

  logic [1:0] rst_div_q;
  always_ff @(posedge clk_div or negedge en_async)
    if (!en_async) rst_div_q <= 2'b00;
    else           rst_div_q <= {rst_div_q[0], 1'b1};
  wire rst_div_n = rst_div_q[1];

  //==== DIV16 domain ==========================================================================
  logic       gate_ref;              // counting window, REFCLK domain
  logic       tick_ref;              // REFCLK / 2, REFCLK domain
  logic       gate_s1, gate_s2, gate_s3;
  logic [7:0] cnt_div;
  logic [3:0] beat_div;              // free-running; bit 3 is the heartbeat to REFCLK
  logic       tick_s1, tick_s2, tick_s3;
  logic [3:0] tick_quiet;
  logic       cut_div;               // this window saw a REFCLK pause

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      gate_s1    <= 1'b0;
      gate_s2    <= 1'b0;
      gate_s3    <= 1'b0;
      cnt_div    <= 8'd0;
      beat_div   <= 4'd0;
      tick_s1    <= 1'b0;
      tick_s2    <= 1'b0;
      tick_s3    <= 1'b0;
      tick_quiet <= 4'd0;
      cut_div    <= 1'b0;
    end else begin
      gate_s1  <= gate_ref;
      gate_s2  <= gate_s1;
      gate_s3  <= gate_s2;
      beat_div <= beat_div + 4'd1;

      // REFCLK watch
      tick_s1 <= tick_ref;
      tick_s2 <= tick_s1;
      tick_s3 <= tick_s2;
      if (tick_s2 != tick_s3)                  tick_quiet <= 4'd0;
      else if (tick_quiet != 4'(TICK_CYC))     tick_quiet <= tick_quiet + 4'd1;

      // edge counter, frozen once gate_s2 falls
      if (gate_s2 && !gate_s3) begin
        cnt_div <= 8'd1;
        cut_div <= 1'b0;
      end else if (gate_s2) begin
        if (cnt_div != 8'hFF)                  cnt_div <= cnt_div + 8'd1;
        if (tick_quiet == 4'(TICK_CYC))        cut_div <= 1'b1;
      end
    end

  //==== state machine =========================================================================
  typedef enum logic [2:0] {
    S_INIT   = 3'd0,                 // register OVR and BIN
    S_LOAD   = 3'd1,                 // first code
    S_SETTLE = 3'd2,
    S_WIN    = 3'd3,
    S_DECIDE = 3'd4,                 // a valid window's count; sim/vco_cal_cosim.sv logs on it
    S_ACK    = 3'd5,
    S_PICK   = 3'd6,                 // c or c+1
    S_END    = 3'd7
  } state_t;

  typedef enum logic [2:0] {P_SAR, P_NBR, P_RC0, P_RC1, P_FINAL} phase_t;

  state_t     state;
  phase_t     phase;
  logic       ovr_q;
  logic [3:0] bin_q;
  logic [1:0] bitp;                  // SAR bit under trial
  logic [3:0] code_c;                // bits kept so far; after the SAR, c
  logic [7:0] n_c, n_c1;             // counts at c and c+1
  logic       v_c;
  logic [7:0] r_c, r_c1;             // recounts after a tie
  logic       recounted;
  logic [5:0] tmr;                   // START_CYC in 2..64, the other *_CYC in 1..64
  logic [1:0] retry;
  logic       ack_seen, win_bad;

  wire gate_open = (state == S_SETTLE) && (tmr == 6'd0);

  //==== crossings back to REFCLK ==============================================================
  // cnt_div and cut_div are read only after the handshake has fallen, by then frozen for a
  // DIV16 and a REFCLK cycle at least, so they cross without a synchroniser (a false path)
  logic       ack_s1, ack_s2, ack_s3;
  logic       beat_s1, beat_s2, beat_s3;
  logic [2:0] beat_quiet;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      tick_ref   <= 1'b0;
      ack_s1     <= 1'b0;
      ack_s2     <= 1'b0;
      ack_s3     <= 1'b0;
      beat_s1    <= 1'b0;
      beat_s2    <= 1'b0;
      beat_s3    <= 1'b0;
      beat_quiet <= 3'd0;
    end else begin
      tick_ref <= !tick_ref;
      ack_s1   <= gate_s3;
      ack_s2   <= ack_s1;
      ack_s3   <= ack_s2;
      beat_s1  <= beat_div[3];
      beat_s2  <= beat_s1;
      beat_s3  <= beat_s2;
      if (gate_open || beat_s2 != beat_s3)     beat_quiet <= 3'd0;
      else if (beat_quiet != 3'(BEAT_CYC))     beat_quiet <= beat_quiet + 3'd1;
    end

  wire ack_rise  = ack_s2 && !ack_s3;
  wire ack_fall  = !ack_s2 && ack_s3;
  wire beat_lost = (beat_quiet == 3'(BEAT_CYC));

  function automatic logic [7:0] dist_tgt(input logic [7:0] n);
    return (n > TGT8) ? n - TGT8 : TGT8 - n;
  endfunction

  function automatic logic [8:0] dist_pair(input logic [7:0] a, input logic [7:0] b);
    logic [8:0] s;
    s = {1'b0, a} + {1'b0, b};
    return (s > TGT9X) ? s - TGT9X : TGT9X - s;
  endfunction

  function automatic logic in_window(input logic [7:0] n);
    return dist_tgt(n) <= TOL8;
  endfunction

  // SAR step
  wire       hi     = count > TGT8;
  wire [3:0] bit_m  = 4'b0001 << bitp;
  wire [3:0] c_next = hi ? band : (band & ~bit_m);

  // c against c+1; after a recount the two readings of each code are summed, and a second tie
  // keeps c (up to half a step and a count off, as the budget allows)
  wire       c_top   = (code_c == 4'hF);
  wire       tie     = !c_top && (dist_tgt(n_c1) == dist_tgt(n_c));
  wire       pick_c1 = !c_top && (recounted ? dist_pair(n_c1, r_c1) < dist_pair(n_c, r_c)
                                            : dist_tgt(n_c1) < dist_tgt(n_c));
  wire [7:0] fin_c   = recounted ? r_c  : n_c;
  wire [7:0] fin_c1  = recounted ? r_c1 : n_c1;

  // a window is valid when its handshake rose within ACK_CYC cycles of the gate's rise, stayed
  // high until the gate fell and fell within ACK_CYC cycles of it, with DIV16 and REFCLK
  // running throughout
  wire win_ok = ack_seen && !win_bad && !beat_lost && !cut_div;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state     <= S_INIT;
      phase     <= P_SAR;
      ovr_q     <= 1'b0;
      bin_q     <= 4'd0;
      bitp      <= 2'd3;
      code_c    <= 4'd0;
      n_c       <= 8'd0;
      n_c1      <= 8'd0;
      v_c       <= 1'b0;
      r_c       <= 8'd0;
      r_c1      <= 8'd0;
      recounted <= 1'b0;
      tmr       <= 6'd0;
      retry     <= 2'd0;
      ack_seen  <= 1'b0;
      win_bad   <= 1'b0;
      gate_ref  <= 1'b0;
      band      <= 4'b1000;
      done      <= 1'b0;
      count     <= 8'd0;
    end else begin
      case (state)
        // the only flops that read OVR and BIN
        S_INIT: begin
          ovr_q <= ovr;
          bin_q <= band_in;
          tmr   <= 6'(START_CYC - 1);
          state <= S_LOAD;
        end

        S_LOAD: begin
          band  <= ovr_q ? bin_q : 4'b1000;
          if (ovr_q) phase <= P_FINAL;
          else       phase <= P_SAR;
          tmr   <= tmr - 6'd1;
          state <= S_SETTLE;
        end

        S_SETTLE:
          if (tmr == 6'd0) begin
            gate_ref <= 1'b1;
            ack_seen <= 1'b0;
            win_bad  <= 1'b0;
            tmr      <= 6'(WIN_CYC - 1);
            state    <= S_WIN;
          end else tmr <= tmr - 6'd1;

        S_WIN: begin
          if (ack_rise) begin
            ack_seen <= 1'b1;
            if (ack_seen || tmr < 6'(WIN_CYC - ACK_CYC)) win_bad <= 1'b1;
          end
          if (ack_fall || beat_lost) win_bad <= 1'b1;
          if (tmr == 6'd0) begin
            gate_ref <= 1'b0;
            tmr      <= 6'(ACK_CYC - 1);
            state    <= S_ACK;
          end else tmr <= tmr - 6'd1;
        end

        S_ACK:
          if (ack_fall && win_ok) begin
            count <= cnt_div;
            retry <= 2'd0;
            state <= S_DECIDE;
          end else if (ack_fall || tmr == 6'd0) begin
            // invalid window: repeat it at the same code, or end with DONE low
            if (retry == 2'(RETRIES)) state <= S_END;
            else begin
              retry <= retry + 2'd1;
              tmr   <= 6'(SETTLE_CYC - 1);
              state <= S_SETTLE;
            end
          end else begin
            if (ack_rise || beat_lost) win_bad <= 1'b1;
            tmr <= tmr - 6'd1;
          end

        S_DECIDE: begin
          tmr <= 6'(SETTLE_CYC - 1);
          case (phase)
            // c is the last kept trial and c+1 the last cleared one, so both counts are reused
            P_SAR: begin
              code_c <= c_next;
              if (hi) begin
                n_c <= count;
                v_c <= 1'b1;
              end else n_c1 <= count;
              if (bitp != 2'd0) begin
                band  <= c_next | (bit_m >> 1);
                bitp  <= bitp - 2'd1;
                state <= S_SETTLE;
              end else state <= S_PICK;
            end

            // c = 0000, never a trial
            P_NBR: begin
              n_c   <= count;
              v_c   <= 1'b1;
              state <= S_PICK;
            end

            P_RC0: begin
              r_c   <= count;
              band  <= code_c + 4'd1;
              phase <= P_RC1;
              state <= S_SETTLE;
            end

            P_RC1: begin
              r_c1      <= count;
              recounted <= 1'b1;
              state     <= S_PICK;
            end

            default: begin
              done  <= in_window(count);
              state <= S_END;
            end
          endcase
        end

        S_PICK: begin
          tmr <= 6'(SETTLE_CYC - 1);
          if (!v_c) begin
            band  <= code_c;
            phase <= P_NBR;
            state <= S_SETTLE;
          end else if (tie && !recounted) begin
            band  <= code_c;
            phase <= P_RC0;
            state <= S_SETTLE;
          end else begin
            // no window at the chosen code: its count is already the final count
            state <= S_END;
            if (pick_c1) begin
              band  <= code_c + 4'd1;
              count <= fin_c1;
              done  <= in_window(fin_c1);
            end else begin
              band  <= code_c;
              count <= fin_c;
              done  <= in_window(fin_c);
            end
          end
        end

        default: ;
      endcase
    end

endmodule

`timescale 1ns / 1ps
// vco_cal: band calibration of the 4.9 GHz LC VCO.
//
// Binary search of the 4-bit capacitor bank (code 1 = more capacitance = lower frequency),
// MSB first from 1000. Each step waits for the tank to settle, then counts DIV16 (f_LO / 16)
// rising edges over WIN_CYC = 32 REFCLK cycles (640 ns), so count = f_LO x 40 ns: 196 at
// 4.900 GHz, one count = 25 MHz. A bit is kept when count > TARGET (frequency too high).
// The search ends at c, the last code above target; then c and c+1 are compared and the one
// whose count is nearer TARGET is kept (DR-3; on a tie c is kept). A count already taken at
// that code during the search is reused: c is the last kept trial, and c+1 is the last cleared
// trial (every later bit was kept), so only c = 0000 is ever counted again. The chosen code's
// own count is the final count, so no window runs again there; DONE rises with the band's
// last change, and the tank settles within a few ns.
// With OVR high when EN rises: band = BIN and only the final count runs.
//
// DONE (DR-6) rises only when the final window's handshake came back from the DIV16 domain
// (so DIV16 edges were seen) and, without OVR, the final count is within TARGET +- TOL.
// A window whose handshake does not complete within ACK_CYC REFCLK cycles after the gate
// falls (no DIV16 edges: no oscillation) ends the run with DONE low.
// EN low resets both clock domains asynchronously; each releases through its own two-flop
// synchroniser. OVR and BIN are static pins, sampled once when the REFCLK reset releases.
//
// Clock domains: clk_ref (REFCLK, 50 MHz) runs the state machine; clk_div (DIV16, up to
// 350 MHz) runs only the gate synchroniser and the counter. Crossings:
//   gate_ref  -> clk_div : two-flop synchroniser (gate_s1, gate_s2); both gate edges take
//                           the same path, so the count is within one of f_LO x 40 ns.
//   gate_s3   -> clk_ref : two-flop synchroniser (ack_s1, ack_s2); gate_s3 is gate_s2 one
//                           DIV16 cycle later: it rises once edges are being counted and
//                           falls once the counter is frozen.
//   cnt_div   -> clk_ref : 8-bit bus, read only after ack_s2 has fallen, by then frozen for
//                           at least one DIV16 plus one REFCLK cycle (quasi-static, no
//                           synchroniser; a false path for timing).
module vco_cal #(
    parameter int START_CYC  = 3,    // REFCLK cycles after reset release before the first
                                     // window: with the reset synchroniser's two cycles the
                                     // window opens >= 100 ns after EN at any phase, the
                                     // start-up rows' limit (settled in <= 40 ns)
    parameter int SETTLE_CYC = 4,    // REFCLK cycles after each band change: 80 ns, the
                                     // bank switches settle in a few ns
    parameter int WIN_CYC    = 32,   // counting window, REFCLK cycles (640 ns)
    parameter int ACK_CYC    = 16,   // handshake timeout after the gate falls; the normal
                                     // return takes ~3 DIV16 + 2 REFCLK cycles
    parameter int TARGET     = 196,  // round(4.900 GHz x 40 ns)
    parameter int TOL        = 4     // DONE window without OVR: TARGET +- TOL
) (
    input  logic       clk_ref,      // REFCLK, 50 MHz
    input  logic       en_async,     // EN, asynchronous; low resets everything
    input  logic       ovr,          // OVR, static: preset band = band_in, final count only
    input  logic [3:0] band_in,      // BIN3:0, static
    input  logic       clk_div,      // DIV16 from the prescaler
    output logic [3:0] band,         // BAND3:0 to the capacitor bank drivers
    output logic       done,         // DONE: a valid final count
    output logic [7:0] count         // CNT7:0: the last count, at the end the chosen code's
);

  localparam logic [7:0] TGT8 = 8'(TARGET);
  localparam logic [7:0] TOL8 = 8'(TOL);

  // ---------------------------------------------------------------- reset synchronisers
  logic [1:0] rst_ref_q;             // asynchronous assert, synchronous release (REFCLK)
  always_ff @(posedge clk_ref or negedge en_async)
    if (!en_async) rst_ref_q <= 2'b00;
    else           rst_ref_q <= {rst_ref_q[0], 1'b1};
  wire rst_ref_n = rst_ref_q[1];

  logic [1:0] rst_div_q;             // same for DIV16; stays in reset while DIV16 is still
  always_ff @(posedge clk_div or negedge en_async)
    if (!en_async) rst_div_q <= 2'b00;
    else           rst_div_q <= {rst_div_q[0], 1'b1};
  wire rst_div_n = rst_div_q[1];

  // ---------------------------------------------------------------- DIV16 domain
  logic       gate_ref;              // counting window, made in the REFCLK domain
  logic       gate_s1, gate_s2;      // its two-flop synchroniser into DIV16
  logic       gate_s3;               // gate_s2 delayed: rise detect, and the ack back
  logic [7:0] cnt_div;               // edge counter, saturating at 255

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      gate_s1 <= 1'b0;
      gate_s2 <= 1'b0;
      gate_s3 <= 1'b0;
      cnt_div <= 8'd0;
    end else begin
      gate_s1 <= gate_ref;
      gate_s2 <= gate_s1;
      gate_s3 <= gate_s2;
      // count every DIV16 edge seen with the synchronised gate high; the first one
      // restarts the count at 1, and the count freezes when gate_s2 falls
      if (gate_s2 && !gate_s3)            cnt_div <= 8'd1;
      else if (gate_s2 && cnt_div != 8'hFF) cnt_div <= cnt_div + 8'd1;
    end

  // ---------------------------------------------------------------- REFCLK domain
  logic ack_s1, ack_s2;              // gate_s3 synchronised back
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ack_s1 <= 1'b0;
      ack_s2 <= 1'b0;
    end else begin
      ack_s1 <= gate_s3;
      ack_s2 <= ack_s1;
    end

  typedef enum logic [2:0] {
    S_INIT,                          // sample OVR and BIN, set the first code
    S_SETTLE,                        // wait for the tank (and at first, start-up)
    S_WIN,                           // gate high for WIN_CYC cycles
    S_ACK,                           // gate low, wait for the handshake or time out
    S_DECIDE,                        // use the count just read
    S_PICK,                          // after the search: c or c+1
    S_END                            // run over; DONE holds until EN falls
  } state_t;

  typedef enum logic [1:0] {P_SAR, P_NBR, P_FINAL} phase_t;

  state_t     state;
  phase_t     phase;
  logic       ovr_q;                 // OVR as sampled at EN rise
  logic [1:0] bitp;                  // SAR bit under trial, 3 down to 0
  logic [3:0] code_c;                // SAR bits kept so far; at the end, c
  logic [7:0] n_c, n_c1;             // counts at c and at c+1
  logic       v_c, v_c1;             // ... and whether they were taken
  logic [5:0] tmr;                   // settle, window and timeout counter (each
                                     // *_CYC parameter must lie in 1..64)
  logic       seen_ack;              // the handshake rose during this window

  // distance of a count from the target
  function automatic logic [7:0] dist_tgt(input logic [7:0] n);
    return (n > TGT8) ? n - TGT8 : TGT8 - n;
  endfunction

  wire       hi      = count > TGT8;               // frequency above target
  wire [3:0] bit_m   = 4'b0001 << bitp;            // the trial bit
  wire [3:0] c_next  = hi ? band : (band & ~bit_m); // keep or clear it
  wire       c_top   = (code_c == 4'hF);           // c has no neighbour c+1
  wire       pick_c1 = !c_top && (dist_tgt(n_c1) < dist_tgt(n_c));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state    <= S_INIT;
      phase    <= P_SAR;
      ovr_q    <= 1'b0;
      bitp     <= 2'd3;
      code_c   <= 4'd0;
      n_c      <= 8'd0;
      n_c1     <= 8'd0;
      v_c      <= 1'b0;
      v_c1     <= 1'b0;
      tmr      <= 6'd0;
      seen_ack <= 1'b0;
      gate_ref <= 1'b0;
      band     <= 4'b1000;
      done     <= 1'b0;
      count    <= 8'd0;
    end else begin
      case (state)
        S_INIT: begin
          ovr_q <= ovr;
          band  <= ovr ? band_in : 4'b1000;
          if (ovr) phase <= P_FINAL;
          else     phase <= P_SAR;
          bitp  <= 2'd3;
          tmr   <= 6'(START_CYC - 1);
          state <= S_SETTLE;
        end

        S_SETTLE:
          if (tmr == 6'd0) begin
            gate_ref <= 1'b1;
            seen_ack <= 1'b0;
            tmr      <= 6'(WIN_CYC - 1);
            state    <= S_WIN;
          end else tmr <= tmr - 6'd1;

        S_WIN: begin
          if (ack_s2) seen_ack <= 1'b1;
          if (tmr == 6'd0) begin
            gate_ref <= 1'b0;        // high for exactly WIN_CYC REFCLK cycles
            tmr      <= 6'(ACK_CYC - 1);
            state    <= S_ACK;
          end else tmr <= tmr - 6'd1;
        end

        S_ACK:
          if (seen_ack && !ack_s2) begin
            count <= cnt_div;        // frozen since gate_s2 fell
            state <= S_DECIDE;
          end else if (tmr == 6'd0) begin
            state <= S_END;          // no DIV16 edges: end with DONE low
          end else begin
            if (ack_s2) seen_ack <= 1'b1;
            tmr <= tmr - 6'd1;
          end

        S_DECIDE: begin
          tmr <= 6'(SETTLE_CYC - 1);
          case (phase)
            P_SAR: begin
              code_c <= c_next;
              if (hi) begin                // trial kept: it is the new c
                n_c <= count;
                v_c <= 1'b1;
              end else begin               // cleared: c+1 unless a later trial clears
                n_c1 <= count;
                v_c1 <= 1'b1;
              end
              if (bitp != 2'd0) begin
                band  <= c_next | (bit_m >> 1);
                bitp  <= bitp - 2'd1;
                state <= S_SETTLE;
              end else begin
                phase <= P_NBR;
                state <= S_PICK;
              end
            end
            P_NBR: begin                   // a count taken at c or at c+1
              if (band == code_c) begin
                n_c <= count;
                v_c <= 1'b1;
              end else begin
                n_c1 <= count;
                v_c1 <= 1'b1;
              end
              state <= S_PICK;
            end
            default: begin                 // P_FINAL
              done  <= ovr_q || (dist_tgt(count) <= TOL8);
              state <= S_END;
            end
          endcase
        end

        S_PICK: begin
          tmr   <= 6'(SETTLE_CYC - 1);
          state <= S_SETTLE;
          if (!v_c) band <= code_c;                    // c = 0000 was never a trial
          else if (!c_top && !v_c1) band <= code_c + 4'd1;
          else begin                                   // both counted: reuse, no window
            state <= S_END;
            if (pick_c1) begin
              band  <= code_c + 4'd1;
              count <= n_c1;
              done  <= dist_tgt(n_c1) <= TOL8;
            end else begin
              band  <= code_c;
              count <= n_c;
              done  <= dist_tgt(n_c) <= TOL8;
            end
          end
        end

        default: ;                                     // S_END: hold
      endcase
    end

endmodule

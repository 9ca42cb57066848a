`timescale 1ns / 1ps
// =============================================================================================
// tb_fsm_reset.sv  power-up with EN low, then one search
// =============================================================================================

module tb_fsm_reset;

  localparam int    RUN_CYC   = 2000;   // bound of the search, REFCLK cycles
  localparam int    HOLD_CYC  = 50;     // after DONE
  localparam real   F_CODE8   = 4.91e9;
  localparam real   F_STEP    = 50.0e6;
  localparam real   DIV_START = 30.0;   // ns from EN to the first DIV16 edge

  logic       clk_ref;
  logic       en;
  logic       ovr;
  logic [3:0] band_in;
  logic       clk_div;
  logic [3:0] band;
  logic       done;
  logic [7:0] count;

  vco_cal u_dut (
      .clk_ref (clk_ref),
      .en_async(en),
      .ovr     (ovr),
      .band_in (band_in),
      .clk_div (clk_div),
      .band    (band),
      .done    (done),
      .count   (count)
  );

  //==== pins ==================================================================================
  // EN, OVR and BIN are driven low from time zero, as while VDD rises; no flop is preset
  initial begin
    en      = 1'b0;
    ovr     = 1'b0;
    band_in = 4'd0;
  end

  initial begin
    clk_ref = 1'b0;
    forever #10 clk_ref = !clk_ref;
  end

  //==== DIV16 =================================================================================
  // f_LO falls by F_STEP a code; the period follows the band at every half-cycle
  real t_half;
  initial begin
    clk_div = 1'b0;
    wait (en === 1'b1);
    #(DIV_START);
    forever begin
      if (en !== 1'b1) begin
        clk_div = 1'b0;
        wait (en === 1'b1);
        #(DIV_START);
      end
      if (^band === 1'bx) t_half = 8.0e9 / F_CODE8;
      else t_half = 8.0e9 / (F_CODE8 + (8.0 - band) * F_STEP);
      #(t_half);
      clk_div = !clk_div;
    end
  end

  //==== output watch ==========================================================================
  int samples = 0;
  int unknown = 0;
  bit watching = 1'b0;

  initial begin
    @(posedge clk_ref);
    watching = 1'b1;
  end

  always #1 if (watching) begin
    samples++;
    if (^{band, done, count} === 1'bx) begin
      unknown++;
      if (unknown <= 10)
        $display("fsm_reset: t = %0.1f ns  unknown output  band %b done %b count %b", $realtime,
                 band, done, count);
    end
  end

  //==== sequence ==============================================================================
  int cyc;
  initial begin
    repeat (20) @(posedge clk_ref);
    #7 en = 1'b1;
    for (cyc = 0; cyc < RUN_CYC && done !== 1'b1; cyc++) @(posedge clk_ref);
    if (done === 1'b1) begin
      repeat (HOLD_CYC) @(posedge clk_ref);
      $display("fsm_reset: DONE after %0d REFCLK cycles  band %b  count %0d", cyc, band, count);
    end else $display("fsm_reset: no DONE within %0d REFCLK cycles", RUN_CYC);

    // EN low again: outputs reset at once
    #3 en = 1'b0;
    repeat (5) @(posedge clk_ref);
    $display("fsm_reset: after EN fell  band %b  done %b  count %0d", band, done, count);
    $display("fsm_reset: samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

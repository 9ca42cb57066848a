`timescale 1ns / 1ps
// vco_cal_cosim: vco_cal with one input vector and one output vector, for ngspice's d_cosim
// (Icarus through ivlng, or Verilator, whose vlnggen reorders separate ports).
// d_cosim maps a vector's bits to the instance's node list MSB first, so in a deck:
//   a_cal [div16 bin3 bin2 bin1 bin0 ovr en refclk]
//   +     [cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 done band3 band2 band1 band0] m_cal
//   din  = {clk_div, band_in[3:0], ovr, en_async, clk_ref}   din[0] = clk_ref
//   dout = {count[7:0], done, band[3:0]}                      dout[0] = band[0]
module vco_cal_cosim (
    input  logic [7:0]  din,
    output logic [12:0] dout
);
  vco_cal u_cal (
      .clk_ref (din[0]),
      .en_async(din[1]),
      .ovr     (din[2]),
      .band_in (din[6:3]),
      .clk_div (din[7]),
      .band    (dout[3:0]),
      .done    (dout[4]),
      .count   (dout[12:5])
  );

  // Simulation log for recorded runs (make search): one line a completed counting window (the
  // state machine's DECIDE state, REFCLK = din[0]), and one when DONE rises. Not synthesised.
  logic [2:0] state_q = 3'd0;
  always @(posedge din[0]) begin
    if (u_cal.state == 3'd4 && state_q != 3'd4)
      $display("vco_cal: t = %0.1f ns  window at band %b  count %0d", $realtime, dout[3:0],
               dout[12:5]);
    state_q <= u_cal.state;
  end
  // $strobe: band and count change on the same edge as DONE when a search count is reused
  always @(posedge dout[4])
    $strobe("vco_cal: t = %0.1f ns  DONE  band %b  count %0d", $realtime, dout[3:0], dout[12:5]);
endmodule

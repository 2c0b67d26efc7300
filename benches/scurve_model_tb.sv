// S-curve of the real-number model: hits counted over many detector charges near the threshold

`timescale 1ns / 1ps
`include "olecs_model_fit.svh"

module scurve_model_tb;

  parameter real FIRST_FC = 2.4;
  parameter real LAST_FC = 3.6;
  parameter int POINTS = 25;
  parameter int EVENTS = 150;

  localparam real VTH_MV = 50.0;
  // The shaped pulse's negative tail lasts about 20 us at ss_hot, and a charge that lands on
  // it needs more to cross, so the charges are 25 us apart.
  localparam int SPACING_NS = 25000;

  logic hit;
  int   rises = 0;

  olecs_model `OLECS_MODEL_FIT channel (
      .strobe(1'b0), .step_v(0.0), .leak_na(5.0), .vth_mv(VTH_MV), .noise_on(1'b1),
      .shout_mv(), .hit
  );

  always @(posedge hit) rises++;

  initial begin
    real charge;
    int earlier, counted;

    // bias and noise settle first
    #(SPACING_NS);

    for (int point = 0; point < POINTS; point++) begin
      charge = FIRST_FC + (LAST_FC - FIRST_FC) * point / (POINTS - 1);
      counted = 0;
      repeat (EVENTS) begin
        earlier = rises;
        channel.deposit(charge);
        #(SPACING_NS);
        if (rises > earlier) counted++;
      end
      $display("point charge_fc = %.4f events = %0d hits = %0d", charge, EVENTS, counted);
    end
    $display("s-curve finished");
    $finish;
  end

endmodule

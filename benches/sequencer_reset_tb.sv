// Reset test of the test-mode sequencer: no output bit may be unknown or floating after reset

`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        write = 1'b0;
  logic [1:0]  address = 2'd0;
  logic [15:0] write_data = '0;
  logic        hit = 1'b0;
  wire  [15:0] read_data;
  wire         strobe, busy, done;

  int          unknown = 0;

  olecs_sequencer sequencer (
      .clk, .rst_n, .write, .address, .write_data, .read_data,
      .hit, .strobe, .busy, .done
  );

  // every output bit at every register address
  task automatic count_unknown(input string when);
    int found;
    found = 0;
    for (int where = 0; where < 4; where++) begin
      address = 2'(where);
      #1;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if ($isunknown(read_data[bit_index])) found++;
    end
    if ($isunknown(strobe)) found++;
    if ($isunknown(busy)) found++;
    if ($isunknown(done)) found++;
    $display("%s: %0d unknown output bits", when, found);
    unknown += found;
  endtask

  initial begin
    // reset with no clock edge at all, from the simulator's unknown state
    #5 rst_n = 1'b0;
    #5 count_unknown("asynchronous reset, no clock");

    // clock running with reset held, and an unknown hit
    hit = 1'bx;
    repeat (4) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
    count_unknown("reset held over four clocks");

    // released, clock running, inputs idle
    hit = 1'b0;
    rst_n = 1'b1;
    repeat (8) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
    count_unknown("after release");

    $display("unknown_outputs = %0d", unknown);
    $display("reset test finished");
    $finish;
  end

endmodule

// Production tester around the test-mode sequencer, run inside ngspice by d_cosim

`timescale 1ns / 1ps

module testmode_tester #(
    parameter logic [15:0] STROBES = 16'd4,
    parameter logic [15:0] PERIOD = 16'd2000  // 40 us, the shortest the sequencer takes
) (
    input  logic [0:0]  channel,  // hit from the channel's output buffer
    output logic [14:0] tester    // strobe, busy, done, finished, refused, hit count
);

  localparam logic [1:0] CONTROL = 2'd0, STROBE_COUNT = 2'd1, STROBE_PERIOD = 2'd2, HITS = 2'd3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        write = 1'b0;
  logic [1:0]  address = CONTROL;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;
  logic        strobe, busy, done;

  logic        finished = 1'b0;
  logic        refused = 1'b0;
  logic [9:0]  count = '0;

  assign tester = {strobe, busy, done, finished, refused, count};

  // 50 MHz clock, kept inside the wrapper so that its edges never reach ngspice
  always #10 clk = ~clk;

  olecs_sequencer sequencer (
      .clk,
      .rst_n,
      .write,
      .address,
      .write_data,
      .read_data,
      .hit(channel[0]),
      .strobe,
      .busy,
      .done
  );

  // one register write, set up on the falling edge and taken on the next rising edge
  task automatic put(input logic [1:0] where, input logic [15:0] value);
    @(negedge clk);
    address    = where;
    write_data = value;
    write      = 1'b1;
    @(negedge clk);
    write      = 1'b0;
    address    = CONTROL;
    write_data = '0;
  endtask

  initial begin
    // reset for five cycles
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // program and start the strobe train, and see whether the sequencer took it
    put(STROBE_COUNT, STROBES);
    put(STROBE_PERIOD, PERIOD);
    put(CONTROL, 16'd1);
    #1 refused = read_data[2];

    // read the hit count once the train is done
    @(posedge done);
    @(negedge clk);
    address = HITS;
    #1 count = read_data[9:0];
    address = CONTROL;
    finished = 1'b1;
  end

endmodule

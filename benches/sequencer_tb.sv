// Self-checking testbench of the test-mode sequencer around the real-number model of the channel

`timescale 1ns / 1ps

module sequencer_tb;

  localparam logic [1:0] CONTROL = 2'd0, STROBES = 2'd1, PERIOD = 2'd2, HITS = 2'd3;
  localparam int SHORT_PERIOD = 2000;
  localparam real VTH_MV = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        write = 1'b0;
  logic [1:0]  address = HITS;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;
  logic        strobe, busy, done, hit;

  real         step_v = 0.0;
  real         leak_na = 5.0;
  int          failures = 0;

  // rising strobe edges, and hits of the model outside the strobe window
  int          strobes_seen = 0;
  int          hits_outside = 0;

  // cycle count since time zero
  longint      cycle = 0;

  always #10 clk = ~clk;
  always @(posedge clk) cycle++;

  olecs_sequencer sequencer (
      .clk, .rst_n, .write, .address, .write_data, .read_data,
      .hit, .strobe, .busy, .done
  );

  olecs_model channel (
      .strobe, .step_v, .leak_na, .vth_mv(VTH_MV), .noise_on(1'b1),
      .shout_mv(), .hit
  );

  always @(posedge strobe) strobes_seen++;
  always @(posedge hit) if (!strobe) hits_outside++;

  // register access
  task automatic write_register(input logic [1:0] where, input logic [15:0] value);
    @(negedge clk);
    write = 1'b1;
    address = where;
    write_data = value;
    @(negedge clk);
    write = 1'b0;
    address = HITS;
  endtask

  task automatic read_register(input logic [1:0] where, output logic [15:0] value);
    @(negedge clk);
    address = where;
    #1 value = read_data;
    address = HITS;
  endtask

  task automatic check(input string what, input longint got, input longint expected);
    if (got !== expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", what, got, expected);
    end else begin
      $display("ok   %s: %0d", what, got);
    end
  endtask

  // charge per strobe edge, through the model's injection capacitor
  function automatic real step_for(input real charge_fc);
    return charge_fc / channel.CINJ_FF;
  endfunction

  task automatic start_run(input int strobes, input int period);
    write_register(STROBES, 16'(strobes));
    write_register(PERIOD, 16'(period));
    strobes_seen = 0;
    hits_outside = 0;
    write_register(CONTROL, 16'd1);
  endtask

  // waits for done, at most the first low period, every strobe period and one more
  task automatic wait_done(input int strobes, input int period, output bit finished);
    longint cycles;
    finished = 1'b0;
    cycles = 0;
    while (!done && cycles < longint'(strobes + 2) * period) begin
      @(posedge clk);
      cycles++;
    end
    finished = done;
  endtask

  task automatic run_train(input string name, input real charge_fc, input int strobes,
                           input int expected_hits);
    logic [15:0] value;
    bit finished;
    step_v = step_for(charge_fc);
    start_run(strobes, SHORT_PERIOD);
    wait_done(strobes == 0 ? 1024 : strobes, SHORT_PERIOD, finished);
    check({name, ": done"}, finished, 1);
    check({name, ": strobes fired"}, strobes_seen, strobes == 0 ? 1024 : strobes);
    read_register(HITS, value);
    check({name, ": hits counted"}, value, expected_hits);
    step_v = 0.0;
    repeat (SHORT_PERIOD) @(posedge clk);
  endtask

  // strobe timing of one period: lead-in, high half and low half
  task automatic check_timing();
    longint start_cycle, rise, fall, next_rise;
    bit finished;
    write_register(STROBES, 16'd2);
    write_register(PERIOD, 16'd2001);
    @(negedge clk);
    write = 1'b1;
    address = CONTROL;
    write_data = 16'd1;
    @(negedge clk);
    start_cycle = cycle;
    write = 1'b0;
    @(posedge strobe);
    rise = cycle;
    @(negedge strobe);
    fall = cycle;
    @(posedge strobe);
    next_rise = cycle;
    check("timing: strobe low for a whole period after the start", rise - start_cycle, 2001);
    check("timing: high half", fall - rise, 1000);
    check("timing: period", next_rise - rise, 2001);
    wait_done(2, 2001, finished);
    check("timing: done", finished, 1);
  endtask

  initial begin
    logic [15:0] value;
    bit finished;
    int fired;

    // reset values
    #95 rst_n = 1'b1;
    read_register(PERIOD, value);
    check("reset: period register", value, 2500);
    read_register(CONTROL, value);
    check("reset: status", value, 0);
    check("reset: strobe low", strobe, 0);

    // the model's bias settles before the first train
    repeat (50000) @(posedge clk);

    check_timing();

    // charges below and above the threshold of about 2.5 fC
    run_train("1 fC", 1.0, 4, 0);
    run_train("5 fC", 5.0, 4, 4);

    // 20 fC: the falling edge's opposite lobe must not count a second hit
    run_train("20 fC", 20.0, 4, 4);
    $display("note 20 fC: %0d model hits outside the strobe window", hits_outside);

    // detector charges outside the window, and two inside one strobe
    step_v = 0.0;
    start_run(2, SHORT_PERIOD);
    @(negedge strobe);
    repeat (200) @(posedge clk);
    channel.deposit(5.0);
    @(posedge strobe);
    repeat (100) @(posedge clk);
    channel.deposit(5.0);
    repeat (400) @(posedge clk);
    channel.deposit(5.0);
    wait_done(2, SHORT_PERIOD, finished);
    read_register(HITS, value);
    check("charges outside and doubled: hits counted", value, 1);
    repeat (SHORT_PERIOD) @(posedge clk);

    // a start while busy is ignored, and so are register writes
    step_v = step_for(5.0);
    start_run(3, SHORT_PERIOD);
    repeat (3 * SHORT_PERIOD) @(posedge clk);
    write_register(STROBES, 16'd9);
    write_register(PERIOD, 16'd4000);
    write_register(CONTROL, 16'd1);
    wait_done(3, SHORT_PERIOD, finished);
    check("start while busy: done", finished, 1);
    check("start while busy: strobes fired", strobes_seen, 3);
    read_register(HITS, value);
    check("start while busy: hits counted", value, 3);
    read_register(STROBES, value);
    check("start while busy: strobe count kept", value, 3);
    repeat (2 * SHORT_PERIOD) @(posedge clk);
    check("start while busy: no strobe after done", strobes_seen, 3);
    step_v = 0.0;

    // a low half under 20 us is refused, 20 us exactly is taken
    start_run(2, 1998);
    fired = 0;
    repeat (3 * SHORT_PERIOD) begin
      @(posedge clk);
      if (busy || strobe) fired++;
    end
    check("refused period: cycles busy or strobed", fired, 0);
    read_register(CONTROL, value);
    check("refused period: status refused, not done", value, 3'b100);
    start_run(1, 1999);
    @(posedge clk);
    @(posedge clk);
    check("shortest period: busy", busy, 1);
    wait_done(1, 1999, finished);
    check("shortest period: done", finished, 1);
    read_register(CONTROL, value);
    check("shortest period: status done", value, 3'b010);

    // reset in the middle of a run
    step_v = step_for(5.0);
    start_run(8, SHORT_PERIOD);
    repeat (4 * SHORT_PERIOD + SHORT_PERIOD / 4) @(posedge clk);
    check("reset mid-run: strobe high before reset", strobe, 1);
    #3 rst_n = 1'b0;
    #1;
    check("reset mid-run: strobe low at once", strobe, 0);
    check("reset mid-run: busy low at once", busy, 0);
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    read_register(HITS, value);
    check("reset mid-run: hits cleared", value, 0);
    read_register(STROBES, value);
    check("reset mid-run: strobe count back to its reset value", value, 4);
    read_register(PERIOD, value);
    check("reset mid-run: period back to its reset value", value, 2500);
    run_train("after reset, 5 fC", 5.0, 4, 4);

    // a count of zero fires 1024 strobes, and the 10-bit hit count stops at 1023
    run_train("1024 strobes at 5 fC", 5.0, 0, 1023);

    $display("failures = %0d", failures);
    $display("sequencer bench finished");
    $finish;
  end

endmodule

// OLECS test-mode sequencer: fires a programmed number of strobes and counts hits.
//
// After a start the strobe stays low for one whole period, then goes high for the first half of
// each period. A hit is counted at most once per strobe, on the rising edge of the synchronised
// comparator output while strobe is high, because the falling edge injects the opposite charge
// and its shaped pulse has a positive lobe a few microseconds later. A period whose low half is
// shorter than MIN_LOW_CYCLES is refused, a start while busy is ignored, and the hit count
// saturates at its largest value. Reset is asserted at once and released on the second clock
// edge after rst_n rises, so an unclocked power-on reset can drive rst_n.

`timescale 1ns / 1ps

module olecs_sequencer #(
    parameter logic [15:0] MIN_LOW_CYCLES = 16'd1000,  // 20 us at 50 MHz
    parameter logic [15:0] PERIOD_RESET = 16'd2500  // 50 us
) (
    input  logic        clk,
    input  logic        rst_n,

    // register port
    input  logic        write,
    input  logic [1:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // channel
    input  logic        hit,
    output logic        strobe,

    output logic        busy,
    output logic        done
);

  localparam logic [1:0] CONTROL = 2'd0, STROBES = 2'd1, PERIOD = 2'd2, HITS = 2'd3;

  typedef enum logic [1:0] {IDLE, LEAD, HIGH, LOW} phase_t;

  logic [9:0]  strobes;
  logic [15:0] period;
  logic [9:0]  hits;
  logic        refused;

  phase_t      phase;
  logic [15:0] timer;
  logic [10:0] remaining;
  logic        counted;

  logic [2:0]  hit_sync;
  logic        hit_rise;

  logic [1:0]  reset_sync;
  logic        reset_n;

  logic [15:0] high_cycles, low_cycles;
  logic        start;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  assign high_cycles = period >> 1;
  assign low_cycles  = period - high_cycles;
  assign start       = write && address == CONTROL && write_data[0];

  // hit synchroniser, two flops and an edge detector
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) hit_sync <= '0;
    else        hit_sync <= {hit_sync[1:0], hit};

  assign hit_rise = hit_sync[1] && !hit_sync[2];

  // strobe count and period
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      strobes <= 10'd4;
      period  <= PERIOD_RESET;
    end else if (write && !busy) begin
      if (address == STROBES) strobes <= write_data[9:0];
      if (address == PERIOD)  period  <= write_data;
    end

  // strobe train
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase     <= IDLE;
      timer     <= '0;
      remaining <= '0;
      strobe    <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      refused   <= 1'b0;
      hits      <= '0;
      counted   <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          if (start) begin
            if (low_cycles < MIN_LOW_CYCLES || high_cycles == '0) begin
              refused <= 1'b1;
              done    <= 1'b0;
            end else begin
              refused   <= 1'b0;
              done      <= 1'b0;
              busy      <= 1'b1;
              hits      <= '0;
              // a count of zero programs 1024 strobes
              remaining <= strobes == '0 ? 11'd1024 : {1'b0, strobes};
              timer     <= period - 16'd1;
              phase     <= LEAD;
            end
          end

        LEAD:
          if (timer == '0) begin
            strobe  <= 1'b1;
            counted <= 1'b0;
            timer   <= high_cycles - 16'd1;
            phase   <= HIGH;
          end else begin
            timer <= timer - 16'd1;
          end

        HIGH: begin
          if (hit_rise && !counted) begin
            counted <= 1'b1;
            if (hits != '1) hits <= hits + 10'd1;
          end
          if (timer == '0) begin
            strobe    <= 1'b0;
            remaining <= remaining - 11'd1;
            timer     <= low_cycles - 16'd1;
            phase     <= LOW;
          end else begin
            timer <= timer - 16'd1;
          end
        end

        LOW:
          if (timer != '0) begin
            timer <= timer - 16'd1;
          end else if (remaining == '0) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            phase <= IDLE;
          end else begin
            strobe  <= 1'b1;
            counted <= 1'b0;
            timer   <= high_cycles - 16'd1;
            phase   <= HIGH;
          end

        default: phase <= IDLE;
      endcase
    end

  // register read
  always_comb
    case (address)
      CONTROL: read_data = {13'd0, refused, done, busy};
      STROBES: read_data = {6'd0, strobes};
      PERIOD:  read_data = period;
      HITS:    read_data = {6'd0, hits};
      default: read_data = '0;
    endcase

endmodule

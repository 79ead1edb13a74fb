// Decimator phase sequencer
`timescale 1ns / 1ps

module sequencer
  import sequencer_map::*;
(
    input  logic [2:0]  pins,            // clk, en, fast
    output logic [31:0] phase_high,      // awake and phases 59 to 32, three unused bits on top
    output logic [31:0] phase_low        // phases 31 to 0
);
  logic clk, en, fast;
  assign {clk, en, fast} = pins;

  // synchronise enable and range
  logic [1:0] en_sync, fast_sync;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_sync   <= 2'b00;
      fast_sync <= 2'b00;
    end else begin
      en_sync   <= {en_sync[0], 1'b1};
      fast_sync <= {fast_sync[0], fast};
    end
  end

  // count master periods from frame 0
  logic [4:0] period;                    // position in the rotation of tap copies
  logic [4:0] elapsed;                   // saturates once the first hold has passed
  logic       running, range;
  logic       restart;
  assign restart = !en_sync[1] || (running && fast_sync[1] != range);

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      period  <= '0;
      elapsed <= '0;
      running <= 1'b0;
      range   <= 1'b0;
    end else if (restart) begin
      period  <= '0;
      elapsed <= '0;
      running <= 1'b0;
    end else if (!running) begin
      running <= 1'b1;
      range   <= fast_sync[1];
    end else begin
      period  <= (period == ROTATION_PERIODS - 1) ? '0 : period + 1'b1;
      elapsed <= (elapsed == 5'd31) ? elapsed : elapsed + 1'b1;
    end
  end

  // slot that each edge opens
  logic [4:0] period_next, elapsed_next;
  always_comb begin
    if (restart || !running) begin
      period_next  = '0;
      elapsed_next = '0;
    end else begin
      period_next  = (period == ROTATION_PERIODS - 1) ? '0 : period + 1'b1;
      elapsed_next = (elapsed == 5'd31) ? elapsed : elapsed + 1'b1;
    end
  end

  // launch each bit on its own edge
  localparam logic [WIDTH-1:0] RISING     = rising_mask();
  localparam logic [WIDTH-1:0] ACTIVE_LOW = active_low_mask();
  localparam logic [WIDTH-1:0] HOLD_BIT   = WIDTH'(1) << HOLD;
  logic [WIDTH-1:0] launched_rising, launched_falling, rising_next;
  assign rising_next = pattern(2 * period_next, elapsed_next);

  always_ff @(posedge clk or negedge en) begin
    if (!en) launched_rising <= '0;
    else if (restart) launched_rising <= '0;
    else launched_rising <= rising_next & RISING & ~HOLD_BIT;
  end

  // Let a hold pulse run to its end when en falls inside it, since the next stage takes its sample at the
  // fall of hold. The bias and the phase driver's clock stay on for half a period after that fall.
  logic hold_launched, hold_tail, awake;
  always_ff @(posedge clk) hold_launched <= !restart && rising_next[HOLD];
  always_ff @(negedge clk) hold_tail <= hold_launched;
  assign awake = en || hold_launched || hold_tail;

  always_ff @(negedge clk or negedge en) begin
    if (!en) launched_falling <= '0;
    else if (restart || !running) launched_falling <= '0;
    else launched_falling <= pattern(2 * period + 1, elapsed) & ~RISING;
  end

  // Split the phases into two 32-bit ports: ngspice 45's Icarus bridge passes only the low word of a wider port.
  logic [WIDTH-1:0] phases;
  assign phases     = (launched_rising | launched_falling | (hold_launched ? HOLD_BIT : '0)) ^ ACTIVE_LOW;
  assign phase_low  = phases[31:0];
  assign phase_high = {{(63 - WIDTH){1'b0}}, awake, phases[WIDTH-1:32]};
endmodule

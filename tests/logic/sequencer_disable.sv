// Sequencer power-down at every phase of the frame
`timescale 1ns / 1ps

module sequencer_disable;
  import sequencer_map::*;
  localparam real HALF = 5.0;

  logic clk = 1'b0, en = 1'b0, fast = 1'b1;
  logic [31:0] phase_high, phase_low;
  sequencer dut (.pins({clk, en, fast}), .phase_high(phase_high), .phase_low(phase_low));

  logic hold, awake;
  assign hold  = phase_high[HOLD - 32];
  assign awake = phase_high[WIDTH - 32];

  always #(HALF) clk = ~clk;

  // print every edge of hold and awake
  always @(hold) $display("hold %b %.3f", hold, $realtime);
  always @(awake) $display("awake %b %.3f", awake, $realtime);

  // en falls this many master periods after a hold pulse rises; negative values fall before the next one
  real offsets [10] = '{0.0, 0.03, 0.17, 0.30, 0.50, 0.70, 0.97, 1.50, 2.50, -0.03};

  initial begin
    foreach (offsets[index]) begin
      #(23);
      en = 1'b1;
      repeat (25) @(posedge hold);
      if (offsets[index] >= 0) #(offsets[index] * 2 * HALF);
      else #((3 + offsets[index]) * 2 * HALF);
      $display("disable %.2f %.3f", offsets[index], $realtime);
      en = 1'b0;
      #(2 * HALF * 6);
      $display("quiet %b%b", phase_high, phase_low);
    end
    $finish;
  end
endmodule

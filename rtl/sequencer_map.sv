// Phase map of the decimator
`timescale 1ns / 1ps

package sequencer_map;

  // Half periods are slots; slot 0 starts at a rising edge, an output frame is six slots (h0 to h5),
  // and the tap copies rotate every 36 slots.
  localparam int ROTATION_SLOTS   = 36;
  localparam int ROTATION_PERIODS = 18;
  localparam int TAPS             = 13;    // X tap copies: z^-1 once, z^-2 to z^-4 twice, z^-5 and z^-6 three times
  localparam int Y_TAPS           = 2;
  localparam int WIDTH            = 60;

  // reset releases and first hold, in master periods from the start of frame 0
  localparam int OA1_RELEASE = 17;         // rising edge that starts h4 of frame 5
  localparam int OA2_RELEASE = 19;         // rising edge that starts h2 of frame 6
  localparam int FIRST_HOLD  = 21;         // frame 7, the first sample of a running loop

  // bit positions
  localparam int Y_BASE   = 3 * TAPS;
  localparam int A_WINDOW = Y_BASE + 3 * Y_TAPS;
  localparam int A_MASK   = A_WINDOW + 1;
  localparam int A_DUMP   = A_WINDOW + 2;
  localparam int C_WINDOW = A_WINDOW + 3;
  localparam int C_MASK   = C_WINDOW + 1;
  localparam int C_DUMP   = C_WINDOW + 2;
  localparam int S_WINDOW = C_WINDOW + 3;
  localparam int S_MASK   = S_WINDOW + 1;
  localparam int HOLD     = S_WINDOW + 2;
  localparam int FB_ON    = HOLD + 1;
  localparam int FB_CLEAR = HOLD + 2;
  localparam int RESET_1  = HOLD + 3;
  localparam int RESET_2  = HOLD + 4;
  localparam int CMFB_1   = HOLD + 5;
  localparam int CMFB_2   = HOLD + 6;

  typedef struct packed {
    logic [2:0] delay;                     // tap delay j of z^-j
    logic [1:0] copy;
    logic [1:0] copies;
  } tap_t;

  function automatic tap_t tap_of(input int index);
    tap_t table_entry [TAPS];
    table_entry[0]  = '{3'd1, 2'd0, 2'd1};
    table_entry[1]  = '{3'd2, 2'd0, 2'd2};
    table_entry[2]  = '{3'd2, 2'd1, 2'd2};
    table_entry[3]  = '{3'd3, 2'd0, 2'd2};
    table_entry[4]  = '{3'd3, 2'd1, 2'd2};
    table_entry[5]  = '{3'd4, 2'd0, 2'd2};
    table_entry[6]  = '{3'd4, 2'd1, 2'd2};
    table_entry[7]  = '{3'd5, 2'd0, 2'd3};
    table_entry[8]  = '{3'd5, 2'd1, 2'd3};
    table_entry[9]  = '{3'd5, 2'd2, 2'd3};
    table_entry[10] = '{3'd6, 2'd0, 2'd3};
    table_entry[11] = '{3'd6, 2'd1, 2'd3};
    table_entry[12] = '{3'd6, 2'd2, 2'd3};
    return table_entry[index];
  endfunction

  // Bits launched by rising-edge flops; the rest change at falling edges. Each bit changes at one edge
  // type only, so the phase driver's retiming gates never see an enable move while their clock is open.
  function automatic logic [WIDTH-1:0] rising_mask();
    logic [WIDTH-1:0] mask = '0;
    for (int index = 0; index < TAPS; index++) begin
      mask[3*index]     = 1'b1;            // bottom-plate window
      mask[3*index + 2] = 1'b1;            // dump
    end
    for (int index = 0; index < Y_TAPS; index++) mask[Y_BASE + 3*index] = 1'b1;
    mask[A_WINDOW] = 1'b1;
    mask[C_MASK]   = 1'b1;
    mask[C_DUMP]   = 1'b1;
    mask[S_MASK]   = 1'b1;
    mask[HOLD]     = 1'b1;
    mask[FB_CLEAR] = 1'b1;
    mask[RESET_1]  = 1'b1;
    mask[RESET_2]  = 1'b1;
    mask[CMFB_2]   = 1'b1;
    return mask;
  endfunction

  // Every switch phase leaves the sequencer active low, so that a single inverting stage drives each gate; the
  // masks of the retiming gates and hold stay active high.
  function automatic logic [WIDTH-1:0] active_low_mask();
    logic [WIDTH-1:0] mask = '1;
    mask[A_MASK] = 1'b0;
    mask[C_MASK] = 1'b0;
    mask[S_MASK] = 1'b0;
    mask[HOLD]   = 1'b0;
    return mask;
  endfunction

  // slot within [opens, closes) modulo the rotation
  function automatic logic in_slots(input int slot, input int opens, input int closes);
    int offset = slot - opens;
    offset = ((offset % ROTATION_SLOTS) + ROTATION_SLOTS) % ROTATION_SLOTS;
    return offset < (closes - opens);
  endfunction

  // Phases for one slot. Frame m of the rotation dumps tap copy m mod copies; `periods` counts master
  // periods since frame 0 of the run, saturating.
  function automatic logic [WIDTH-1:0] pattern(input int slot, input int periods);
    logic [WIDTH-1:0] bits = '0;
    tap_t tap;
    int sample;
    for (int frame = 0; frame < 6; frame++) begin
      int start = 6 * frame;

      // X taps dump into OA1 in h0 and h1
      for (int index = 0; index < TAPS; index++) begin
        tap = tap_of(index);
        if (frame % tap.copies == tap.copy) begin
          sample = start - 2 * tap.delay;
          if (in_slots(slot, sample - 2, sample)) bits[3*index] = 1'b1;
          // Tracking starts with the bottom-plate half of the window. A copy that tracked from the end of its
          // last dump left its bottom plates floating meanwhile, and at 105 C they leaked into OA1.
          if (in_slots(slot, sample - 1, sample + 1)) bits[3*index + 1] = 1'b1;
          if (in_slots(slot, start, start + 2)) bits[3*index + 2] = 1'b1;
        end
      end

      // Y tap dumps into OA2 in h3 and h4
      for (int index = 0; index < Y_TAPS; index++) begin
        if (frame % Y_TAPS == index) begin
          if (in_slots(slot, start - 2, start)) bits[Y_BASE + 3*index] = 1'b1;
          if (in_slots(slot, start - 1, start + 1)) bits[Y_BASE + 3*index + 1] = 1'b1;
          if (in_slots(slot, start + 3, start + 5)) bits[Y_BASE + 3*index + 2] = 1'b1;
        end
      end

      // coupling A tracks OA1 in phase A, C and the sample-and-hold track OA2 in phase B
      if (in_slots(slot, start, start + 2)) bits[A_WINDOW] = 1'b1;
      if (in_slots(slot, start + 1, start + 3)) bits[A_MASK] = 1'b1;
      if (in_slots(slot, start + 3, start + 5)) bits[A_DUMP] = 1'b1;
      if (in_slots(slot, start + 3, start + 5)) bits[C_WINDOW] = 1'b1;
      if (in_slots(slot, start + 4, start + 6)) bits[C_MASK] = 1'b1;
      if (in_slots(slot, start + 6, start + 8)) bits[C_DUMP] = 1'b1;
      if (in_slots(slot, start + 3, start + 5)) bits[S_WINDOW] = 1'b1;
      if (in_slots(slot, start + 4, start + 6)) bits[S_MASK] = 1'b1;
      if (in_slots(slot, start, start + 2) && periods >= FIRST_HOLD) bits[HOLD] = 1'b1;

      // damping
      if (in_slots(slot, start + 3, start + 5)) bits[FB_ON] = 1'b1;
      if (in_slots(slot, start, start + 2)) bits[FB_CLEAR] = 1'b1;
    end
    // Common-mode refresh runs every half period: the phase driver gates cmfb1 with the high clock and cmfb2
    // with the low clock, so the OTAs' common mode settles within the reset.
    bits[CMFB_1]  = 1'b1;
    bits[CMFB_2]  = 1'b1;
    bits[RESET_1] = periods < OA1_RELEASE;
    bits[RESET_2] = periods < OA2_RELEASE;
    return bits;
  endfunction

endpackage

// Sequencer, code combination and gain calibration of the two-step SAR converter.
module adc_controller #(
  parameter logic [9:0] W_RESET = 10'd270  // gain word that calibration measures at tt
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  input  logic       preload,
  input  logic       cal_request,
  input  logic       cal_skip,
  input  logic [9:0] word_in,

  output logic       sample,
  output logic       sample_top,
  output logic [4:0] code,
  output logic       dummy_step,
  output logic       enable,
  output logic       select,
  output logic       reset,
  output logic       connect,
  output logic       refresh,
  output logic       preset,
  output logic       track,
  output logic [6:0] fcode,
  output logic [1:0] dither_p,
  output logic [1:0] dither_n,

  output logic [9:0] data,
  output logic       valid,
  output logic       cal_done,
  output logic [9:0] gain_word,
  output logic       over_range,
  output logic       word_error,
  output logic [4:0] d1,
  output logic [6:0] d2
);

  // CONSTANTS
  localparam logic [4:0] LAST_CONVERT_CYCLE = 5'd19;
  localparam logic [4:0] LAST_FRAME_CYCLE   = 5'd15;
  localparam logic [2:0] LAST_FRAME         = 3'd7;
  localparam logic [4:0] COARSE_START       = 5'b10000;
  localparam logic [6:0] FINE_START         = 7'b1000000;
  localparam logic [4:0] LEVEL_LOW          = 5'd15;
  localparam logic [4:0] LEVEL_HIGH         = 5'd16;
  localparam logic [4:0] CONVERT_RESTORE    = 5'd12;  // cycle before the fine top plates track
  localparam logic [4:0] FRAME_RESTORE      = 5'd4;
  localparam logic [4:0] FRAME_FORCE        = 5'd2;   // forced code moves at the end of this cycle
  localparam logic [3:0] DIVIDER_CYCLES     = 4'd9;
  localparam logic signed [10:0] WORD_MIN   = 11'sd128;
  localparam logic signed [10:0] WORD_MAX   = 11'sd511;

  // The divider starts from 2^23 >> 18 and brings down 18 zero bits, two a cycle.
  localparam logic [8:0] DIVIDER_START      = 9'd32;

  if (W_RESET < 10'd128 || W_RESET > 10'd511) begin : g_word_check
    $error("W_RESET must lie in 128 to 511");
  end

  typedef enum logic [1:0] {
    MODE_START,
    MODE_CALIBRATE,
    MODE_CONVERT
  } mode_t;

  typedef struct packed {
    logic       sample;
    logic       sample_top;
    logic       dummy_step;
    logic       enable;
    logic       select;
    logic       reset;
    logic       connect;
    logic       refresh;
    logic       track;
    logic [1:0] dither_p;
    logic [1:0] dither_n;
  } lines_t;

  // top plates on vcm, amplifier in reset, CMFB refreshed
  function automatic lines_t idle_lines();
    lines_t l;
    l            = '0;
    l.sample_top = 1'b1;
    l.reset      = 1'b1;
    l.refresh    = 1'b1;
    return l;
  endfunction

  // STATE
  mode_t       mode, mode_next;
  logic [4:0]  cycle, cycle_next;
  logic [2:0]  frame, frame_next;
  logic        fine_pending, fine_pending_next;  // previous sample still in its fine SAR
  logic        request_pending;
  logic        start_calibration;
  logic        start_divider;
  lines_t      lines, lines_next;

  logic [4:0]  sample_d1;                         // D1 kept while the fine SAR ends
  logic [16:0] reciprocal;                        // floor(2^23 / W)
  logic [8:0]  divisor;
  logic [8:0]  remainder;
  logic [3:0]  divider_count;
  logic        divider_busy;

  logic signed [10:0] word_sum;
  logic signed [10:0] word_measured;
  logic signed [10:0] word_chosen;
  logic               word_ok;

  assign divider_busy = divider_count != 4'd0;

  // SEQUENCER
  always_comb begin
    mode_next         = mode;
    cycle_next        = cycle + 5'd1;
    frame_next        = frame;
    fine_pending_next = fine_pending;
    start_calibration = 1'b0;
    start_divider     = 1'b0;

    case (mode)
      MODE_START: begin
        cycle_next = '0;
        if (preload || cal_skip) begin
          mode_next     = MODE_CONVERT;
          start_divider = 1'b1;
        end else begin
          mode_next         = MODE_CALIBRATE;
          start_calibration = 1'b1;
        end
      end

      MODE_CALIBRATE: begin
        if (cycle == LAST_FRAME_CYCLE) begin
          cycle_next = '0;
          frame_next = frame + 3'd1;
          if (frame == LAST_FRAME) begin
            mode_next         = MODE_CONVERT;
            fine_pending_next = 1'b0;
            start_divider     = 1'b1;
          end
        end
      end

      MODE_CONVERT: begin
        if (cycle == LAST_CONVERT_CYCLE) begin
          cycle_next        = '0;
          fine_pending_next = 1'b1;
        end

        // A request is taken once the previous sample has its data, and the
        // sample being tracked is dropped.
        if (cycle == 5'd3 && request_pending && !divider_busy) begin
          mode_next         = MODE_CALIBRATE;
          cycle_next        = '0;
          fine_pending_next = 1'b0;
          start_calibration = 1'b1;
        end
      end

      default: mode_next = MODE_START;
    endcase

    if (start_calibration) frame_next = '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= MODE_START;
      cycle        <= '0;
      frame        <= '0;
      fine_pending <= 1'b0;
    end else begin
      mode         <= mode_next;
      cycle        <= cycle_next;
      frame        <= frame_next;
      fine_pending <= fine_pending_next;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) request_pending <= 1'b0;
    else if (start_calibration) request_pending <= 1'b0;
    else if (cal_request && mode == MODE_CONVERT) request_pending <= 1'b1;
  end

  // CONTROL LINES
  // Lines are decoded from the next state and registered, so they change only
  // at clock edges and never glitch into the analog blocks.
  function automatic lines_t decode_lines(mode_t m, logic [4:0] c, logic [1:0] k, logic p);
    lines_t l;
    l = idle_lines();
    case (m)
      MODE_CONVERT: begin
        l.sample     = c <= 5'd5;
        l.sample_top = c <= 5'd5;
        l.dummy_step = c >= 5'd12;
        l.enable     = (c <= 5'd3 && p) || (c >= 5'd7 && c <= 5'd11) || c >= 5'd17;
        l.select     = c >= 5'd6 && c <= 5'd12;
        l.reset      = c <= 5'd11 || c >= 5'd18;
        l.connect    = c >= 5'd13 && c <= 5'd17;
        l.refresh    = c <= 5'd5;
        l.track      = c >= 5'd13 && c <= 5'd16;
      end

      // Top plates open at cycle 2 with nothing else moving, the forced code and the dummy step
      // follow at cycle 3 under reset, and reset is released at cycle 4, where no bottom plate
      // moves. A bottom plate moved while the top-plate switches open leaves a residue that
      // depends on which driver chain wins.
      MODE_CALIBRATE: begin
        l.sample     = 1'b0;
        l.sample_top = c <= 5'd1;
        l.dummy_step = c >= 5'd3;
        l.enable     = c >= 5'd9;
        l.select     = c >= 5'd2 && c <= 5'd4;
        l.reset      = c <= 5'd3 || c >= 5'd10;
        l.connect    = c >= 5'd5 && c <= 5'd9;
        l.refresh    = c <= 5'd1;
        l.track      = c >= 5'd5 && c <= 5'd8;

        // dither moves on the edge where track falls
        if (c >= 5'd9) begin
          l.dither_p = {k == 2'd3, k != 2'd0};
          l.dither_n = {1'b0, k[1]};
        end
      end

      default: l = idle_lines();
    endcase
    return l;
  endfunction

  // The fine DAC keeps its last code and dither until the cycle before it tracks again, so its
  // top plates hold the small SAR remainder and not the residue while the coarse pair decides.
  function automatic lines_t keep_dither(lines_t decoded, logic [1:0] held_p, logic [1:0] held_n,
                                         logic hold);
    lines_t l;
    l = decoded;
    if (hold) begin
      l.dither_p = held_p;
      l.dither_n = held_n;
    end
    return l;
  endfunction

  logic fine_held_next;

  assign fine_held_next = (mode_next == MODE_CONVERT && cycle_next < CONVERT_RESTORE)
                       || (mode_next == MODE_CALIBRATE && cycle_next < FRAME_RESTORE);
  assign lines_next = keep_dither(decode_lines(mode_next, cycle_next, frame_next[2:1], fine_pending_next),
                                  lines.dither_p, lines.dither_n, fine_held_next);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lines <= idle_lines();
    else        lines <= lines_next;
  end

  assign sample     = lines.sample;
  assign sample_top = lines.sample_top;
  assign dummy_step = lines.dummy_step;
  assign enable     = lines.enable;
  assign select     = lines.select;
  assign reset      = lines.reset;
  assign connect    = lines.connect;
  assign refresh    = lines.refresh;
  assign track      = lines.track;

  // CMFB PRESET
  // Asserted through reset and released at the first edge after it, where the sequence starts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) preset <= 1'b1;
    else        preset <= 1'b0;
  end
  assign dither_p   = lines.dither_p;
  assign dither_n   = lines.dither_n;

  // COARSE SAR
  logic       coarse_decides;
  logic [4:0] coarse_trial;
  logic       level_low;  // frame forces D1 = 15

  assign coarse_decides = mode == MODE_CONVERT && cycle >= 5'd7 && cycle <= 5'd11;
  assign coarse_trial   = COARSE_START >> (cycle - 5'd7);
  assign level_low      = frame[0] ~^ frame[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= COARSE_START;
      sample_d1 <= '0;
    end else if (coarse_decides) begin
      code <= (decision ? code : code & ~coarse_trial) | (coarse_trial >> 1);
    end else if (mode == MODE_CONVERT && cycle == LAST_CONVERT_CYCLE) begin
      code      <= COARSE_START;
      sample_d1 <= code;
    end else if (mode == MODE_CALIBRATE && cycle == FRAME_FORCE) begin
      code <= level_low ? LEVEL_LOW : LEVEL_HIGH;
    end else if (mode == MODE_CALIBRATE && cycle == LAST_FRAME_CYCLE) begin
      code <= COARSE_START;
    end
  end

  // FINE SAR
  logic       fine_decides;
  logic       fine_restores;
  logic [2:0] fine_step;  // decisions already taken for this sample
  logic [6:0] fine_trial;

  always_comb begin
    fine_decides = 1'b0;
    fine_step    = '0;
    if (mode == MODE_CONVERT) begin
      if (cycle >= 5'd17) begin
        fine_decides = 1'b1;
        fine_step    = 3'(cycle - 5'd17);
      end else if (cycle <= 5'd3 && fine_pending) begin
        fine_decides = 1'b1;
        fine_step    = 3'(cycle + 5'd3);
      end
    end else if (mode == MODE_CALIBRATE && cycle >= 5'd9) begin
      fine_decides = 1'b1;
      fine_step    = 3'(cycle - 5'd9);
    end
  end

  assign fine_trial    = FINE_START >> fine_step;
  assign fine_restores = (mode_next == MODE_CONVERT && cycle_next == CONVERT_RESTORE)
                      || (mode_next == MODE_CALIBRATE && cycle_next == FRAME_RESTORE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)             fcode <= FINE_START;
    else if (fine_decides)  fcode <= (decision ? fcode : fcode & ~fine_trial) | (fine_trial >> 1);
    else if (fine_restores) fcode <= FINE_START;
  end

  // CODE COMBINATION
  // Both outcomes of the last fine decision are formed during cycle 3 and the
  // decision only selects one at the edge, because it settles late in the cycle.
  // The reciprocal carries five bits below floor(2^18 / W) and the product gets
  // a bias of 256 before the shift, which makes the result equal the exact
  // floor(32 (4 D2 - 254) / W) for every D2 and every W in 128 to 511.
  logic signed [9:0]  residue_even;  // 4 D2 - 254 with the last fine bit low
  logic signed [27:0] product_even;
  logic signed [27:0] product_odd;
  logic [9:0]         data_even;
  logic [9:0]         data_odd;

  function automatic logic [9:0] clamp_code(logic [4:0] coarse, logic signed [27:0] product);
    logic signed [9:0]  correction;
    logic signed [11:0] sum;
    correction = 10'((product + 28'sd256) >>> 18);
    sum        = $signed({2'b00, coarse, 5'b10000}) + 12'(correction);
    if (sum < 0)                return 10'd0;
    else if (sum > 12'sd1023)   return 10'd1023;
    else                        return sum[9:0];
  endfunction

  assign residue_even = $signed({1'b0, fcode[6:1], 3'b000}) - 10'sd254;
  assign product_even = 28'(residue_even) * $signed({11'b0, reciprocal});
  assign product_odd  = product_even + $signed({9'b0, reciprocal, 2'b00});
  assign data_even    = clamp_code(sample_d1, product_even);
  assign data_odd     = clamp_code(sample_d1, product_odd);

  logic data_ready;
  assign data_ready = mode == MODE_CONVERT && cycle == 5'd3 && fine_pending;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data       <= '0;
      d1         <= '0;
      d2         <= '0;
      over_range <= 1'b0;
    end else if (data_ready) begin
      data       <= decision ? data_odd : data_even;
      d1         <= sample_d1;
      d2         <= {fcode[6:1], decision};
      over_range <= decision ? &fcode[6:1] : ~|fcode[6:1];
    end
  end

  // valid stays low through reset, the calibration frames and the divider. The CMFB is preset
  // in reset, so every conversion with valid data amplifies after a preset start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             valid <= 1'b0;
    else if (start_calibration)             valid <= 1'b0;
    else if (data_ready && !divider_busy)   valid <= 1'b1;
  end

  // CALIBRATION SUM
  // W is the sum of D2 at level 15 less the sum at level 16, in eighth steps. The last fine
  // decision of a frame arrives at the edge that ends it, so both sums are formed beforehand
  // and the decision selects one, as in the code combination.
  logic signed [10:0] frame_fine_even;
  logic signed [10:0] word_even;
  logic signed [10:0] word_odd;

  assign frame_fine_even = $signed({4'b0, fcode[6:1], 1'b0});
  assign word_even       = level_low ? word_sum + frame_fine_even : word_sum - frame_fine_even;
  assign word_odd        = level_low ? word_even + 11'sd1 : word_even - 11'sd1;
  assign word_measured   = decision ? word_odd : word_even;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                 word_sum <= '0;
    else if (start_calibration) word_sum <= '0;
    else if (mode == MODE_CALIBRATE && cycle == LAST_FRAME_CYCLE) word_sum <= word_measured;
  end

  // GAIN WORD
  always_comb begin
    if (mode == MODE_START && preload)      word_chosen = $signed({1'b0, word_in});
    else if (mode == MODE_START)            word_chosen = $signed({1'b0, W_RESET});
    else                                    word_chosen = word_measured;
  end

  assign word_ok = word_chosen >= WORD_MIN && word_chosen <= WORD_MAX;

  // DIVIDER
  // Restoring division of 2^23 by W, two quotient bits a cycle, nine cycles.
  logic [9:0] partial_first;
  logic [8:0] remainder_first;
  logic [9:0] partial_second;
  logic [8:0] remainder_second;
  logic       quotient_first;
  logic       quotient_second;

  assign partial_first    = {remainder, 1'b0};
  assign quotient_first   = partial_first >= {1'b0, divisor};
  assign remainder_first  = quotient_first ? 9'(partial_first - {1'b0, divisor}) : partial_first[8:0];
  assign partial_second   = {remainder_first, 1'b0};
  assign quotient_second  = partial_second >= {1'b0, divisor};
  assign remainder_second = quotient_second ? 9'(partial_second - {1'b0, divisor}) : partial_second[8:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor       <= W_RESET[8:0];
      remainder     <= '0;
      reciprocal    <= '0;
      divider_count <= '0;
      gain_word     <= W_RESET;
      word_error    <= 1'b0;
      cal_done      <= 1'b0;
    end else if (start_divider) begin
      divisor       <= word_ok ? word_chosen[8:0] : W_RESET[8:0];
      gain_word     <= word_ok ? word_chosen[9:0] : W_RESET;
      word_error    <= !word_ok;
      remainder     <= DIVIDER_START;
      reciprocal    <= '0;
      divider_count <= DIVIDER_CYCLES;
    end else if (divider_busy) begin
      remainder     <= remainder_second;
      reciprocal    <= {reciprocal[14:0], quotient_first, quotient_second};
      divider_count <= divider_count - 4'd1;
      if (divider_count == 4'd1) cal_done <= 1'b1;
    end else if (start_calibration) begin
      cal_done <= 1'b0;
    end
  end

endmodule

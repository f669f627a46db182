`timescale 1ns / 1ps

module tb_adc_controller;

  // DEVICE UNDER TEST
  localparam logic [9:0] W_RESET = 10'd270;
  localparam int FRAMES = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decision = 1'b0;
  logic       preload = 1'b0;
  logic       cal_request = 1'b0;
  logic       cal_skip = 1'b0;
  logic [9:0] word_in = '0;

  logic       sample;
  logic       sample_top;
  logic [4:0] code;
  logic       dummy_step;
  logic       enable;
  logic       select;
  logic       reset;
  logic       connect;
  logic       refresh;
  logic       preset;
  logic       track;
  logic [6:0] fcode;
  logic [1:0] dither_p;
  logic [1:0] dither_n;
  logic [9:0] data;
  logic       valid;
  logic       cal_done;
  logic [9:0] gain_word;
  logic       over_range;
  logic       word_error;
  logic [4:0] d1;
  logic [6:0] d2;

  adc_controller #(.W_RESET(W_RESET)) dut (.*);

  always #5 clk = ~clk;

  // CHECK BOOKKEEPING
  int passed = 0;
  int failed = 0;
  bit verbose;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic note(input string text);
    if (verbose) $display("note %s", text);
  endtask

  function automatic int floor_divide(input int numerator, input int denominator);
    int quotient;
    quotient = numerator / denominator;
    if (numerator % denominator != 0 && (numerator < 0) != (denominator < 0)) quotient--;
    return quotient;
  endfunction

  function automatic int exact_code(input int coarse, input int fine, input int word);
    int value;
    value = 32 * coarse + 16 + floor_divide(32 * (4 * fine - 254), word);
    if (value < 0) value = 0;
    if (value > 1023) value = 1023;
    return value;
  endfunction

  // TABLE OF CONTROL LINES
  // One bit a cycle, cycle 0 on the left.
  localparam logic [0:19] CONVERT_SAMPLE     = 20'b11111100000000000000;
  localparam logic [0:19] CONVERT_SAMPLE_TOP = 20'b11111100000000000000;
  localparam logic [0:19] CONVERT_DUMMY      = 20'b00000000000011111111;
  localparam logic [0:19] CONVERT_ENABLE     = 20'b11110001111100000111;
  localparam logic [0:19] CONVERT_SELECT     = 20'b00000011111110000000;
  localparam logic [0:19] CONVERT_RESET      = 20'b11111111111100000011;
  localparam logic [0:19] CONVERT_CONNECT    = 20'b00000000000001111100;
  localparam logic [0:19] CONVERT_REFRESH    = 20'b11111100000000000000;
  localparam logic [0:19] CONVERT_TRACK      = 20'b00000000000001111000;

  localparam logic [0:15] FRAME_SAMPLE_TOP   = 16'b1100000000000000;
  localparam logic [0:15] FRAME_DUMMY        = 16'b0001111111111111;
  localparam logic [0:15] FRAME_RESET        = 16'b1111000000111111;
  localparam logic [0:15] FRAME_CONNECT      = 16'b0000011111000000;
  localparam logic [0:15] FRAME_TRACK        = 16'b0000011110000000;
  localparam logic [0:15] FRAME_ENABLE       = 16'b0000000001111111;
  localparam logic [0:15] FRAME_SELECT       = 16'b0011100000000000;
  localparam logic [0:15] FRAME_REFRESH      = 16'b1100000000000000;

  // calibration order: level 15 marked by a one, and dither positions
  localparam logic [0:7]  LEVEL_LOW_ORDER    = 8'b10011001;
  localparam logic [0:15] DITHER_ORDER       = 16'b00_00_01_01_10_10_11_11;

  // BEHAVIOURAL CONVERTER
  // Input in LSB about mid-scale. The fine value is in half fine steps, so
  // D2 = floor(fine_held + k / 4) and the true gain word is real-valued.
  real gain_true = 270.4;
  real coarse_offset = 0.0;
  bit  forced = 1'b0;          // decisions from target codes instead of the input

  real input_queue[$];
  int  target_coarse_queue[$];
  int  target_fine_queue[$];

  real held_input;
  real residue;
  real fine_held;
  int  held_coarse_target;
  int  held_fine_target;
  int  fine_target;

  // record of every sampled conversion, for the data check
  real record_input[$];
  int  record_coarse[$];
  int  record_fine[$];

  // MONITOR STATE
  typedef enum {PHASE_RESET, PHASE_CALIBRATE, PHASE_CONVERT} phase_t;

  phase_t phase = PHASE_RESET;
  int     phase_cycle;
  bit     conversion_pending;
  bit     clocked_in_reset;
  logic   previous_sample, previous_sample_top, previous_dummy, previous_track;
  logic   previous_reset;
  phase_t previous_phase;
  int     previous_cycle;
  bit     previous_pending;
  bit     track_fell;
  int     frame_level;
  int     frame_dither;
  int     conversion_coarse;
  logic [61:0] all_outputs;
  logic [6:0]  held_fcode;     // final fine code of the last fine SAR
  logic [3:0]  held_dither;    // dither lines at its end
  int          edges_since_release;

  int frame_levels[$];
  int frame_dithers[$];
  int frame_fines[$];
  int frame_starts;

  int unknown_errors, valid_errors, table_errors, sample_errors;
  int preset_errors, hold_count;
  int order_errors, order_count, tracking_errors;
  int frame_order_errors, frame_order_count;
  string frame_order_message;
  logic [4:0] previous_code;
  string table_message, order_message, tracking_message;

  int  data_events, combination_errors, flag_errors, valid_low_errors;
  int  quantisation_count;
  real quantisation_sum;
  string combination_message;

  task automatic clear_results();
    frame_levels.delete();
    frame_dithers.delete();
    frame_fines.delete();
    frame_starts       = 0;
    data_events        = 0;
    combination_errors = 0;
    flag_errors        = 0;
    valid_low_errors   = 0;
    quantisation_count = 0;
    quantisation_sum   = 0.0;
    combination_message = "";
  endtask

  function automatic int dither_moves();
    return int'(dither_p[0]) + int'(dither_p[1]) + int'(dither_n[0]) + int'(dither_n[1]);
  endfunction

  function automatic int fine_code_of(input real value);
    int result;
    result = $floor(value);
    if (result < 0) result = 0;
    if (result > 127) result = 127;
    return result;
  endfunction

  // Compares one line with its table bit and keeps the first message.
  task automatic expect_line(input string name, input logic actual, input logic wanted);
    if (actual !== wanted) begin
      if (table_errors == 0 && phase == PHASE_CONVERT)
        table_message = $sformatf("%s is %b in conversion cycle %0d at %0t", name, actual, phase_cycle, $time);
      else if (table_errors == 0)
        table_message = $sformatf("%s is %b in frame cycle %0d at %0t", name, actual, phase_cycle, $time);
      table_errors++;
    end
  endtask

  // The lines are read at the falling edge, halfway through the cycle that
  // the rising edge before started.
  always @(negedge clk) begin
    bit starts_conversion;
    bit starts_frame;
    bit data_edge;

    // Icarus misreports $isunknown of a concatenation, so the outputs are packed first.
    all_outputs = {sample, sample_top, code, dummy_step, enable, select, reset, connect, refresh,
                   preset, track, fcode, dither_p, dither_n, data, valid, cal_done, gain_word,
                   over_range, word_error, d1, d2};
    if (clocked_in_reset && $isunknown(all_outputs)) unknown_errors++;

    // CMFB preset: high through reset, low from the first edge after release
    if (!rst_n && preset !== 1'b1) preset_errors++;
    if (rst_n && edges_since_release > 0 && preset !== 1'b0) preset_errors++;

    if (!rst_n) begin
      phase              = PHASE_RESET;
      track_fell         = 1'b0;
      conversion_pending = 1'b0;
      held_fcode         = 7'b1000000;
      held_dither        = '0;
    end else begin
      if (valid && !cal_done) valid_errors++;

      // PHASE AND CYCLE
      previous_phase   = phase;
      previous_cycle   = phase_cycle;
      previous_pending = conversion_pending;
      starts_conversion = sample && !previous_sample;
      starts_frame = sample_top && !sample
                  && (previous_sample || !previous_sample_top || phase == PHASE_RESET);
      if (starts_conversion) begin
        conversion_pending = phase == PHASE_CONVERT;
        phase = PHASE_CONVERT;
        phase_cycle = 0;
      end else if (starts_frame) begin
        phase = PHASE_CALIBRATE;
        phase_cycle = 0;
        frame_starts++;
      end else begin
        phase_cycle++;
      end

      // The final fine code, with its last decision, stays on the fine DAC after the data edge.
      data_edge = previous_phase == PHASE_CONVERT && previous_cycle == 3 && previous_pending;
      if (data_edge) begin
        held_fcode  = d2;
        held_dither = '0;
      end
      if (previous_phase == PHASE_CALIBRATE && previous_cycle == 15) begin
        held_fcode  = fcode;
        held_dither = {dither_p, dither_n};
      end

      // TABLE
      if (phase == PHASE_CONVERT) begin
        if (phase_cycle > 19) begin
          expect_line("conversion length", 1'b1, 1'b0);
        end else begin
          expect_line("sample", sample, CONVERT_SAMPLE[phase_cycle]);
          expect_line("sample_top", sample_top, CONVERT_SAMPLE_TOP[phase_cycle]);
          expect_line("dummy_step", dummy_step, CONVERT_DUMMY[phase_cycle]);
          expect_line("enable", enable,
                      CONVERT_ENABLE[phase_cycle] && (phase_cycle > 3 || conversion_pending));
          expect_line("select", select, CONVERT_SELECT[phase_cycle]);
          expect_line("reset", reset, CONVERT_RESET[phase_cycle]);
          expect_line("connect", connect, CONVERT_CONNECT[phase_cycle]);
          expect_line("refresh", refresh, CONVERT_REFRESH[phase_cycle]);
          expect_line("track", track, CONVERT_TRACK[phase_cycle]);
          if (phase_cycle >= 12 || conversion_pending)
            expect_line("dither", |{dither_p, dither_n}, 1'b0);
          if ((phase_cycle >= 4 || !conversion_pending) && phase_cycle <= 11) begin
            expect_line("fcode held", fcode == held_fcode, 1'b1);
            expect_line("dither held", {dither_p, dither_n} == held_dither, 1'b1);
            hold_count++;
          end
          if (phase_cycle <= 7) expect_line("code trial", code == 5'b10000, 1'b1);
          if (phase_cycle >= 12 && phase_cycle <= 17) expect_line("fcode trial", fcode == 7'b1000000, 1'b1);
          if (phase_cycle == 12) conversion_coarse = code;
          if (phase_cycle > 12) expect_line("code held", code == 5'(conversion_coarse), 1'b1);
        end
      end else if (phase == PHASE_CALIBRATE) begin
        if (phase_cycle > 15) begin
          expect_line("frame length", 1'b1, 1'b0);
        end else begin
          expect_line("sample", sample, 1'b0);
          expect_line("sample_top", sample_top, FRAME_SAMPLE_TOP[phase_cycle]);
          expect_line("dummy_step", dummy_step, FRAME_DUMMY[phase_cycle]);
          expect_line("enable", enable, FRAME_ENABLE[phase_cycle]);
          expect_line("select", select, FRAME_SELECT[phase_cycle]);
          expect_line("reset", reset, FRAME_RESET[phase_cycle]);
          expect_line("connect", connect, FRAME_CONNECT[phase_cycle]);
          expect_line("refresh", refresh, FRAME_REFRESH[phase_cycle]);
          expect_line("track", track, FRAME_TRACK[phase_cycle]);
          // no bottom plate moves where the top plates open (2) or reset is released (4)
          if (phase_cycle <= 2) expect_line("code start", code == 5'b10000, 1'b1);
          if (phase_cycle <= 3) begin
            expect_line("fcode held", fcode == held_fcode, 1'b1);
            expect_line("dither held", {dither_p, dither_n} == held_dither, 1'b1);
            hold_count++;
          end
          if (phase_cycle >= 4 && phase_cycle <= 9) expect_line("fcode trial", fcode == 7'b1000000, 1'b1);
          if (phase_cycle >= 4 && phase_cycle <= 8) expect_line("dither at rest", |{dither_p, dither_n}, 1'b0);
          if (phase_cycle == 3) frame_level = code;
          if (phase_cycle > 3) expect_line("code held", code == 5'(frame_level), 1'b1);
          if (phase_cycle == 9) frame_dither = dither_moves();
          if (phase_cycle > 9) expect_line("dither held", dither_moves() == frame_dither, 1'b1);
        end
      end

      // sample falls with sample_top and is never high alone
      if (sample && !sample_top) sample_errors++;
      if (previous_sample && !sample && sample_top && phase == PHASE_CONVERT) sample_errors++;

      // DR6: reset stays low on the edge where track falls and rises one edge later
      if (track_fell) begin
        if (!reset || previous_reset) begin
          order_errors++;
          order_message = $sformatf("reset did not rise one cycle after track fell, at %0t", $time);
        end
        track_fell = 1'b0;
      end
      if (previous_track && !track) begin
        order_count++;
        track_fell = 1'b1;
        if (reset || previous_reset) begin
          order_errors++;
          order_message = $sformatf("reset high on the edge where track falls, at %0t", $time);
        end
      end
      // Frame: no bottom plate moves on the edge where the top plates open or reset is released.
      if (phase == PHASE_CALIBRATE && ((previous_sample_top && !sample_top) || (previous_reset && !reset))) begin
        frame_order_count++;
        if (code !== previous_code || dummy_step !== previous_dummy) begin
          if (frame_order_errors == 0)
            frame_order_message = $sformatf("bottom plates move in frame cycle %0d at %0t", phase_cycle, $time);
          frame_order_errors++;
        end
      end

      if (track && (!connect || reset)) begin
        tracking_errors++;
        tracking_message = $sformatf("amplifier not in its loop while tracking, at %0t", $time);
      end

      // CONVERTER STATE
      if (previous_sample_top && !sample_top) begin
        if (previous_sample) begin
          held_input = input_queue.size() > 0 ? input_queue.pop_front() : 0.0;
          held_coarse_target = target_coarse_queue.size() > 0 ? target_coarse_queue.pop_front() : 0;
          held_fine_target = target_fine_queue.size() > 0 ? target_fine_queue.pop_front() : 0;
          record_input.push_back(held_input);
          record_coarse.push_back(held_coarse_target);
          record_fine.push_back(held_fine_target);
        end else begin
          held_input = 0.0;
        end
      end
      if (!previous_dummy && dummy_step) begin
        residue = held_input - 32.0 * (real'(code) - 15.5);
        fine_target = held_fine_target;
      end
      if (previous_track && !track) fine_held = residue * gain_true / 128.0 + 64.0;

      if (phase == PHASE_CALIBRATE && phase_cycle == 15) begin
        frame_levels.push_back(frame_level);
        frame_dithers.push_back(frame_dither);
        frame_fines.push_back(fine_code_of(fine_held + real'(frame_dither) / 4.0));
      end

      // COMPARATOR
      if (enable) begin
        if (select)
          decision = forced ? held_coarse_target >= int'(code)
                            : held_input + coarse_offset > 32.0 * (real'(code) - 16.0);
        else
          decision = forced ? fine_target >= int'(fcode)
                            : fine_held + real'(dither_moves()) / 4.0 >= real'(fcode);
      end

      // DATA
      // The edge after conversion cycle 3 of a pending sample delivers its data.
      if (data_edge && record_input.size() == 0) begin
        if (combination_errors == 0) combination_message = $sformatf("data without a sample at %0t", $time);
        combination_errors++;
      end else if (data_edge) begin
        real sampled;
        int  wanted_coarse;
        int  wanted_fine;
        int  wanted;
        data_events++;
        sampled       = record_input.pop_front();
        wanted_coarse = record_coarse.pop_front();
        wanted_fine   = record_fine.pop_front();
        if (forced) begin
          wanted = exact_code(wanted_coarse, wanted_fine, gain_word);
          if (d1 != 5'(wanted_coarse) || d2 != 7'(wanted_fine) || data != 10'(wanted)) begin
            if (combination_errors == 0)
              combination_message = $sformatf("D1 %0d D2 %0d W %0d gave data %0d (d1 %0d d2 %0d), wanted %0d",
                                              wanted_coarse, wanted_fine, gain_word, data, d1, d2, wanted);
            combination_errors++;
          end
        end else begin
          wanted = exact_code(d1, d2, gain_word);
          if (data != 10'(wanted)) begin
            if (combination_errors == 0)
              combination_message = $sformatf("D1 %0d D2 %0d W %0d gave data %0d, wanted %0d",
                                              d1, d2, gain_word, data, wanted);
            combination_errors++;
          end
          quantisation_sum += (512.0 + sampled - (real'(data) + 0.5)) ** 2;
          quantisation_count++;
        end
        if (over_range !== (d2 == 7'd0 || d2 == 7'd127)) flag_errors++;
        if (!valid && cal_done) valid_low_errors++;
      end
    end

    previous_sample     = sample;
    previous_sample_top = sample_top;
    previous_dummy      = dummy_step;
    previous_track      = track;
    previous_reset      = reset;
    previous_code       = code;
  end

  always @(posedge clk) if (!rst_n) clocked_in_reset = 1'b1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) edges_since_release <= 0;
    else        edges_since_release <= edges_since_release + 1;
  end

  // SCENARIO HELPERS
  // Reset is released 1 ns after a falling edge, clear of the monitor, and the
  // mode inputs are held until two cycles after the first edge. Returns the
  // cycles to cal_done.
  task automatic restart(input bit with_preload, input bit with_skip, input logic [9:0] word,
                         output int cycles_to_done);
    @(negedge clk);
    #1;
    rst_n       = 1'b0;
    preload     = with_preload;
    cal_skip    = with_skip;
    word_in     = word;
    input_queue.delete();
    target_coarse_queue.delete();
    target_fine_queue.delete();
    record_input.delete();
    record_coarse.delete();
    record_fine.delete();
    repeat (3) @(negedge clk);
    #1;
    clear_results();
    rst_n = 1'b1;
    cycles_to_done = 0;
    while (!cal_done && cycles_to_done < 400) begin
      @(posedge clk);
      cycles_to_done++;
      #1;
      if (cycles_to_done == 2) begin
        preload  = 1'b0;
        cal_skip = 1'b0;
        word_in  = 10'd777;
      end
    end
  endtask

  // Waits until every queued input has been converted and its data checked.
  task automatic drain();
    int guard;
    guard = 0;
    while ((input_queue.size() > 0 || target_coarse_queue.size() > 0 || record_input.size() > 0)
           && guard < 200000) begin
      @(negedge clk);
      guard++;
    end
    repeat (2) @(negedge clk);
  endtask

  function automatic int expected_word();
    int sum;
    sum = 0;
    for (int i = 0; i < frame_fines.size(); i++)
      sum += frame_levels[i] == 15 ? frame_fines[i] : -frame_fines[i];
    return sum;
  endfunction

  // Gain word, flag and reciprocal for a word that is or is not in range.
  task automatic check_word(input string name, input int word);
    int used;
    bit in_range;
    in_range = word >= 128 && word <= 511;
    used = in_range ? word : int'(W_RESET);
    check({name, " word in use"}, gain_word == 10'(used) && word_error == !in_range,
          $sformatf("word %0d gave gain_word %0d word_error %b", word, gain_word, word_error));
    check({name, " reciprocal"},
          int'(dut.reciprocal) == (1 << 23) / used && (int'(dut.reciprocal) >> 5) == (1 << 18) / used,
          $sformatf("word %0d gave reciprocal %0d, wanted %0d", used, dut.reciprocal, (1 << 23) / used));
  endtask

  task automatic check_conversions(input string name, input int wanted_events);
    string detail;
    if (combination_errors != 0)
      detail = $sformatf("%0d wrong, first: %s", combination_errors, combination_message);
    else
      detail = $sformatf("only %0d of %0d data events", data_events, wanted_events);
    check({name, " code combination"}, combination_errors == 0 && data_events >= wanted_events, detail);
    check({name, " over_range"}, flag_errors == 0, $sformatf("%0d wrong flags", flag_errors));
    check({name, " valid with data"}, valid_low_errors == 0,
          $sformatf("valid low at %0d data events", valid_low_errors));
  endtask

  // CALIBRATION ORDER (DR13)
  task automatic check_frames(input string name);
    int level_errors, dither_errors, pair_errors;
    int seen[8];
    string levels, dithers;
    level_errors = 0;
    dither_errors = 0;
    pair_errors = 0;
    levels = "";
    dithers = "";
    for (int i = 0; i < 8; i++) seen[i] = 0;
    if (frame_levels.size() != FRAMES) begin
      level_errors++;
      dither_errors++;
    end
    for (int f = 0; f < frame_levels.size(); f++) begin
      levels = {levels, $sformatf(" %0d", frame_levels[f])};
      dithers = {dithers, $sformatf(" %0d", frame_dithers[f])};
      if (f < FRAMES) begin
        if (frame_levels[f] != (LEVEL_LOW_ORDER[f] ? 15 : 16)) level_errors++;
        if (frame_dithers[f] != int'(DITHER_ORDER[2 * f +: 2])) dither_errors++;
      end
      if ((frame_levels[f] == 15 || frame_levels[f] == 16) && frame_dithers[f] < 4)
        seen[4 * (frame_levels[f] - 15) + frame_dithers[f]]++;
    end
    for (int i = 0; i < 8; i++) if (seen[i] != 1) pair_errors++;
    check({name, " DR13 level order"}, level_errors == 0,
          $sformatf("%0d frames, levels%s", frame_levels.size(), levels));
    check({name, " DR13 dither order"}, dither_errors == 0, $sformatf("dither positions%s", dithers));
    check({name, " DR13 each level once at each dither position"}, pair_errors == 0,
          $sformatf("%0d level and position pairs not seen exactly once", pair_errors));
  endtask

  // Power-up calibration with the converter's true gain, then a slow ramp.
  task automatic calibrate_and_ramp(input string name, input real gain, input real offset,
                                    input bit ramp);
    int cycles;
    int word;
    real rms;
    real level;
    int conversions;
    forced        = 1'b0;
    gain_true     = gain;
    coarse_offset = offset;
    restart(1'b0, 1'b0, 10'd0, cycles);
    check({name, " DR7 cal_done within 144 cycles"}, cal_done && cycles <= 144,
          $sformatf("cal_done after %0d cycles", cycles));
    note($sformatf("%s: cal_done %0d cycles after reset release", name, cycles));
    check_frames(name);
    word = expected_word();
    check_word(name, word);
    note($sformatf("%s: true gain %0.2f, measured word %0d", name, gain, word));

    if (ramp) begin
      conversions = 0;
      level = -504.0;
      while (level < 504.0) begin
        input_queue.push_back(level);
        level += 0.2473;
        conversions++;
      end
      drain();
      check_conversions(name, conversions);
      rms = quantisation_count > 0 ? $sqrt(quantisation_sum / quantisation_count) : 99.0;
      check({name, " DR1 ramp error under 0.33 LSB rms"}, quantisation_count >= conversions && rms < 0.33,
            $sformatf("%0.4f LSB rms over %0d conversions", rms, quantisation_count));
      note($sformatf("%s: ramp error %0.4f LSB rms over %0d conversions", name, rms, quantisation_count));
    end
  endtask

  // Preloaded word, then conversions of forced codes against the exact formula.
  task automatic preload_and_convert(input string name, input int word, input int random_pairs);
    int cycles;
    int conversions;
    int seed;
    forced = 1'b1;
    restart(1'b1, 1'b0, 10'(word), cycles);
    check({name, " DR9 divider on the preloaded word"}, cal_done && cycles <= 16 && frame_starts == 0,
          $sformatf("cal_done after %0d cycles, %0d calibration frames", cycles, frame_starts));
    check_word(name, word);

    conversions = 0;
    for (int fine = 0; fine < 128; fine++) begin
      target_coarse_queue.push_back((fine * 7) % 32);
      target_fine_queue.push_back(fine);
      conversions++;
    end
    for (int coarse = 0; coarse < 32; coarse++) begin
      target_coarse_queue.push_back(coarse);
      target_fine_queue.push_back(coarse % 2 == 0 ? 0 : 127);
      conversions++;
    end
    seed = word;
    for (int i = 0; i < random_pairs; i++) begin
      target_coarse_queue.push_back({$random(seed)} % 32);
      target_fine_queue.push_back({$random(seed)} % 128);
      conversions++;
    end
    drain();
    check_conversions(name, conversions);
  endtask

  // SCENARIOS
  initial begin
    int cycles;
    int valid_before;

    verbose = $test$plusargs("verbose");
    clear_results();
    unknown_errors = 0;
    valid_errors   = 0;
    table_errors   = 0;
    sample_errors  = 0;
    order_errors   = 0;
    order_count    = 0;
    tracking_errors = 0;
    frame_order_errors = 0;
    frame_order_count  = 0;
    preset_errors  = 0;
    hold_count     = 0;

    // power-up calibration at the typical gain and at the ends of the gain range
    calibrate_and_ramp("typical gain", 270.4, 6.0, 1'b1);
    calibrate_and_ramp("fine gain 1.0", 256.0, -6.0, 1'b1);
    calibrate_and_ramp("fine gain 0.95", 256.0 / 0.95, 6.0, 1'b1);
    calibrate_and_ramp("fine gain 0.9", 256.0 / 0.9, -6.0, 1'b1);
    calibrate_and_ramp("fine gain 0.85", 256.0 / 0.85, 6.0, 1'b1);

    // recalibration on request, with the gain moved since power-up
    gain_true = 280.6;
    for (int i = 0; i < 40; i++) input_queue.push_back(-300.0 + 15.0 * i);
    repeat (30) @(negedge clk);
    clear_results();
    cal_request = 1'b1;
    @(negedge clk);
    cal_request = 1'b0;
    valid_before = 0;
    cycles = 0;
    while (cal_done && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    while (!cal_done && cycles < 400) begin
      @(negedge clk);
      if (valid) valid_before++;
      cycles++;
    end
    check("request recalibration", cal_done && valid_before == 0 && frame_levels.size() == FRAMES,
          $sformatf("%0d frames, valid high %0d cycles before cal_done", frame_levels.size(), valid_before));
    check_frames("request");
    check_word("request", expected_word());
    drain();
    check_conversions("request", 30);

    // preloaded words across the range (DR9 and the code combination)
    preload_and_convert("preload 301", 301, 200);
    preload_and_convert("preload 128", 128, 100);
    preload_and_convert("preload 218", 218, 100);
    preload_and_convert("preload 256", 256, 100);
    preload_and_convert("preload 269", 269, 100);
    preload_and_convert("preload 383", 383, 100);
    preload_and_convert("preload 511", 511, 100);

    // calibration disabled
    forced = 1'b1;
    restart(1'b0, 1'b1, 10'd0, cycles);
    check("cal_skip divider on the reset word", cal_done && cycles <= 16 && frame_starts == 0,
          $sformatf("cal_done after %0d cycles, %0d calibration frames", cycles, frame_starts));
    check_word("cal_skip", W_RESET);

    // words the design cannot produce
    preload_and_convert("bad word 0", 0, 20);
    preload_and_convert("bad word 100", 100, 20);
    preload_and_convert("bad word 600", 600, 20);
    calibrate_and_ramp("negative gain", -256.0, 0.0, 1'b0);
    check("negative gain word", expected_word() < 0, $sformatf("word %0d", expected_word()));
    calibrate_and_ramp("zero gain", 0.0, 0.0, 1'b0);
    for (int i = 0; i < 20; i++) input_queue.push_back(-400.0 + 40.0 * i);
    drain();
    check_conversions("zero gain", 20);

    // WHOLE-RUN CHECKS
    check("no unknown outputs", unknown_errors == 0, $sformatf("%0d cycles with X or Z", unknown_errors));
    check("valid only with cal_done", valid_errors == 0, $sformatf("%0d cycles", valid_errors));
    check("control lines follow the table", table_errors == 0,
          $sformatf("%0d mismatches, first: %s", table_errors, table_message));
    check("sample falls with sample_top", sample_errors == 0, $sformatf("%0d cycles", sample_errors));
    if (order_errors == 0) order_message = $sformatf("only %0d track releases seen", order_count);
    check("DR6 reset one cycle after track falls", order_errors == 0 && order_count > 100, order_message);
    check("amplifier in its loop while tracking", tracking_errors == 0, tracking_message);
    if (frame_order_errors == 0) frame_order_message = $sformatf("only %0d frame edges seen", frame_order_count);
    check("frame bottom plates still where top plates open and reset is released",
          frame_order_errors == 0 && frame_order_count > 100, frame_order_message);
    check("CMFB preset through reset only", preset_errors == 0, $sformatf("%0d cycles wrong", preset_errors));
    check("fine code held until the cycle before tracking", hold_count > 10000,
          $sformatf("only %0d cycles of held fine code seen", hold_count));
    note($sformatf("%0d track releases checked", order_count));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL timeout");
    $fatal(1);
  end

endmodule

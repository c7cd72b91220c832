`timescale 1ns/1ps

module sequencer_case #(
  parameter     NAME          = "defaults",
  parameter int ROWS          = 4,
  parameter int GAP_CYCLES    = 2,
  parameter int SAMPLE_CYCLES = 50,
  parameter int RESET_CYCLES  = 25,
  parameter int FLUSH_CYCLES  = 5,
  parameter int HOLD_CYCLES   = 1000,
  parameter int WAKE_CYCLES   = 100,
  parameter int SEED          = 1
) (
  output int   failures,
  output logic done
);

  localparam int LINE_CYCLES = 3 * GAP_CYCLES + 2 * SAMPLE_CYCLES + RESET_CYCLES + HOLD_CYCLES;
  localparam int SIGNAL_OPEN = GAP_CYCLES + SAMPLE_CYCLES;
  localparam int DEPTH       = LINE_CYCLES + WAKE_CYCLES + 4;
  localparam int NEVER       = 32'h7fff_ffff;
  localparam int REPORTS     = 10;

  logic            clk = 1'b0;
  logic            rst_n, run, test_mode, reset_mode;
  logic            pd, load_pd, flush, shs, shr, ae_en, test_en;
  logic [ROWS-1:0] sel, rst;
  logic [7:0]      tap;

  always #10 clk = ~clk;

  sequencer #(
    .ROWS(ROWS),
    .GAP_CYCLES(GAP_CYCLES),
    .SAMPLE_CYCLES(SAMPLE_CYCLES),
    .RESET_CYCLES(RESET_CYCLES),
    .FLUSH_CYCLES(FLUSH_CYCLES),
    .HOLD_CYCLES(HOLD_CYCLES),
    .WAKE_CYCLES(WAKE_CYCLES)
  ) dut (
    .clk(clk),
    .rst_n(rst_n),
    .run(run),
    .test_mode(test_mode),
    .reset_mode(reset_mode),
    .pd(pd),
    .load_pd(load_pd),
    .sel(sel),
    .rst(rst),
    .flush(flush),
    .shs(shs),
    .shr(shr),
    .ae_en(ae_en),
    .test_en(test_en),
    .tap(tap)
  );

  int now;
  int reports = 0;

  task automatic fail(input string what);
    failures++;
    if (reports < REPORTS)
      $display("%0s: edge %0d at %0t, %0s", NAME, now, $time, what);
    reports++;
  endtask

  // line model
  // The expected outputs after every clock edge are planned when a line is decided, in the order
  // of the line sequence, and held in a ring indexed by the edge count.
  typedef enum {IDLE, NORMAL, TEST} mode_t;

  mode_t           mode;
  logic            soft_reset;
  int              decision, row, level;
  int              power_from, load_from;
  logic            plan_pd [DEPTH], plan_load_pd [DEPTH], plan_test_en [DEPTH];
  logic            plan_flush [DEPTH], plan_shs [DEPTH], plan_shr [DEPTH], plan_ae_en [DEPTH];
  logic [ROWS-1:0] plan_sel [DEPTH], plan_rst [DEPTH], slot_sel [DEPTH];
  logic [7:0]      plan_tap [DEPTH], slot_tap [DEPTH];

  // A row or tap that is not already on waits one cycle at the start of its slot.
  task automatic plan(input int n, input logic [ROWS-1:0] want_sel, input logic [7:0] want_tap,
                      input logic reset, input logic drain, input logic signal, input logic reference,
                      input logic clamp);
    int here, previous;
    here   = n % DEPTH;
    previous = (n + DEPTH - 1) % DEPTH;

    plan_pd[here]      = n < power_from;
    plan_load_pd[here] = n < load_from;
    plan_test_en[here] = mode == TEST;
    plan_flush[here]   = drain;
    plan_shs[here]     = signal;
    plan_shr[here]     = reference;
    plan_ae_en[here]   = clamp;
    slot_sel[here]     = want_sel;
    slot_tap[here]     = want_tap;
    plan_sel[here]     = want_sel == slot_sel[previous] ? want_sel : want_sel & plan_sel[previous];
    plan_tap[here]     = want_tap == slot_tap[previous] ? want_tap : want_tap & plan_tap[previous];
    plan_rst[here]     = reset ? want_sel : '0;
  endtask

  // cycles of one phase, from n on
  task automatic plan_phase(inout int n, input int count, input logic [ROWS-1:0] want_sel,
                            input logic [7:0] want_tap, input logic reset, input logic drain,
                            input logic signal, input logic reference, input logic clamp);
    repeat (count) begin
      plan(n, want_sel, want_tap, reset, drain, signal, reference, clamp);
      n++;
    end
  endtask

  task automatic plan_line(input int start);
    logic [ROWS-1:0] row_select;
    logic [7:0]      level_tap, top_tap;
    logic            clamp, drain;
    int              n;

    row_select = mode == NORMAL ? 1 << row : 0;
    level_tap  = mode == TEST ? 1 << level : 0;
    top_tap    = mode == TEST ? 8'h80 : 8'h00;
    clamp      = mode == NORMAL;
    drain      = mode == NORMAL && !soft_reset;
    n          = start;

    plan_phase(n, GAP_CYCLES, row_select, level_tap, 0, 0, 0, 0, 0);
    plan_phase(n, SAMPLE_CYCLES, row_select, level_tap, 0, 0, 1, 0, 0);

    // the level's tap is held for one cycle after shs opens
    plan_phase(n, 1, row_select, level_tap, 0, 0, 0, 0, 0);
    plan_phase(n, GAP_CYCLES - 1, row_select, top_tap, 0, 0, 0, 0, 0);

    // The flush takes the first cycles of the row reset. The clamp holds from a gap after the flush
    // slot to one cycle after shr opens.
    for (int cycle = 0; cycle < RESET_CYCLES + GAP_CYCLES + SAMPLE_CYCLES + 1; cycle++) begin
      plan(n, row_select, top_tap, mode == NORMAL && cycle < RESET_CYCLES, drain && cycle < FLUSH_CYCLES, 0,
           cycle >= RESET_CYCLES + GAP_CYCLES && cycle < RESET_CYCLES + GAP_CYCLES + SAMPLE_CYCLES,
           clamp && cycle >= FLUSH_CYCLES + GAP_CYCLES);
      n++;
    end
    plan_phase(n, HOLD_CYCLES - 1, row_select, top_tap, 0, 0, 0, 0, 0);
  endtask

  // run and test_mode are read only at the end of a line, or every cycle while idle
  // and reset_mode only when a run starts from idle
  task automatic decide();
    int start, release_edge;

    if (!run) begin
      mode       = IDLE;
      power_from = NEVER;
      load_from  = NEVER;
      plan(now, '0, '0, 0, 0, 0, 0, 0);
      decision = now + 1;
    end else begin
      start = now;
      if (mode == IDLE)
        soft_reset = reset_mode;

      // power, and the load outside test mode, are released WAKE_CYCLES before shs first opens
      if (mode == IDLE || (mode == TEST && !test_mode)) begin
        if (WAKE_CYCLES > SIGNAL_OPEN)
          start = now + WAKE_CYCLES - SIGNAL_OPEN;
        release_edge = start + SIGNAL_OPEN - WAKE_CYCLES;
        if (mode == IDLE)
          power_from = release_edge;
        if (!test_mode)
          load_from = release_edge;
      end

      if (test_mode) begin
        level     = mode == TEST ? (level + 1) % 8 : 0;
        load_from = NEVER;
        mode      = TEST;
      end else begin
        row  = mode == NORMAL ? (row + 1) % ROWS : 0;
        mode = NORMAL;
      end

      for (int n = now; n < start; n++)
        plan(n, '0, '0, 0, 0, 0, 0, 0);
      plan_line(start);
      decision = start + LINE_CYCLES;
    end
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       = IDLE;
      soft_reset = 1'b0;
      now        = 0;
      decision   = 1;
      row        = 0;
      level      = 0;
      power_from = NEVER;
      load_from  = NEVER;
      for (int n = 0; n < DEPTH; n++) begin
        slot_sel[n] = '0;
        slot_tap[n] = '0;
        plan_sel[n] = '0;
        plan_tap[n] = '0;
      end
      plan(0, '0, '0, 0, 0, 0, 0, 0);
    end else begin
      now++;
      if (now == decision)
        decide();
    end
  end

  // outputs against the model
  task automatic expect_value(input string name, input logic [31:0] actual, input logic [31:0] wanted);
    if (actual !== wanted)
      fail($sformatf("%0s is %b, model %b", name, actual, wanted));
  endtask

  logic checking = 1'b0;
  int   compared = 0;

  always @(negedge clk) begin
    int here;
    here = now % DEPTH;
    if (checking) begin
      expect_value("pd", pd, plan_pd[here]);
      expect_value("load_pd", load_pd, plan_load_pd[here]);
      expect_value("sel", sel, plan_sel[here]);
      expect_value("rst", rst, plan_rst[here]);
      expect_value("flush", flush, plan_flush[here]);
      expect_value("shs", shs, plan_shs[here]);
      expect_value("shr", shr, plan_shr[here]);
      expect_value("ae_en", ae_en, plan_ae_en[here]);
      expect_value("test_en", test_en, plan_test_en[here]);
      expect_value("tap", tap, plan_tap[here]);
      compared++;
    end
  end

  // rules of the phases, each checked on its own
  logic [ROWS+7:0] drive, drive_before, drive_hold;
  logic            pd_before, load_pd_before, shs_before, shr_before, ae_en_before, test_en_before;
  logic            rst_any_before, flush_before;
  logic [ROWS-1:0] sel_signal;
  logic [7:0]      tap_signal;
  int              pd_release, load_release, hold_end, last_fall;
  int              shs_rise, shr_rise, rst_rise, shr_fall, flush_rise, run_flush;
  int              next_row, next_level, last_row, last_level;

  int lines = 0, row_wraps = 0, level_wraps = 0, power_wakes = 0, load_wakes = 0, stops = 0;
  int clamps = 0, flushes = 0, soft_resets = 0, held_modes = 0;
  logic [7:0] levels_seen = '0;

  assign drive = {sel, tap};

  task automatic restart_rules();
    drive_before   = drive;
    pd_before      = pd;
    load_pd_before = load_pd;
    shs_before     = shs;
    shr_before     = shr;
    ae_en_before   = ae_en;
    test_en_before = test_en;
    rst_any_before = |rst;
    flush_before   = flush;
    pd_release     = NEVER;
    load_release   = NEVER;
    hold_end       = NEVER;
    last_fall      = -DEPTH;
    shs_rise       = NEVER;
    shr_rise       = NEVER;
    rst_rise       = NEVER;
    shr_fall       = NEVER;
    flush_rise     = NEVER;
    run_flush      = -1;
    next_row       = 0;
    next_level     = 0;
    last_row       = -1;
    last_level     = -1;
  endtask

  function automatic int index_of(input logic [31:0] lines_on);
    for (int i = 0; i < 32; i++)
      if (lines_on[i])
        return i;
    return -1;
  endfunction

  always @(negedge clk) begin
    if (checking && !rst_n) begin
      restart_rules();
    end else if (checking) begin

      // one driver of the column, one of rst, shs and shr
      if ($countones(drive) > 1)
        fail($sformatf("sel %b and tap %b drive the column together", sel, tap));
      if (shs + shr + (|rst) > 1)
        fail($sformatf("shs %b, shr %b and rst %b overlap", shs, shr, rst));
      if ($countones(rst) > 1 || (rst & ~sel) != '0)
        fail($sformatf("rst %b outside the selected row %b", rst, sel));
      if (test_en ? sel != '0 : tap != '0)
        fail($sformatf("sel %b and tap %b with test_en %b", sel, tap, test_en));

      // all-off cycle between two drivers, and no driver edge on a sample or reset edge
      if (drive_before != '0 && drive != '0 && drive != drive_before)
        fail($sformatf("column driver %b follows %b with no all-off cycle", drive, drive_before));
      if (drive != drive_before && (shs || shs_before || shr || shr_before || |rst || rst_any_before))
        fail($sformatf("column driver %b moves on an edge of shs, shr or rst", drive));

      // gaps and widths of the pulses
      if ((shs && !shs_before) || (shr && !shr_before) || (|rst && !rst_any_before))
        if (now - last_fall < GAP_CYCLES)
          fail($sformatf("pulse %0d cycles after the last one, gap %0d", now - last_fall, GAP_CYCLES));
      if (shs && !shs_before)
        shs_rise = now;
      if (shr && !shr_before)
        shr_rise = now;
      if (|rst && !rst_any_before)
        rst_rise = now;
      if (!shs && shs_before && shs_rise != NEVER && now - shs_rise != SAMPLE_CYCLES)
        fail($sformatf("shs closed for %0d cycles", now - shs_rise));
      if (!shr && shr_before && shr_rise != NEVER && now - shr_rise != SAMPLE_CYCLES)
        fail($sformatf("shr closed for %0d cycles", now - shr_rise));
      if (!(|rst) && rst_any_before && rst_rise != NEVER && now - rst_rise != RESET_CYCLES)
        fail($sformatf("rst high for %0d cycles", now - rst_rise));
      if ((!shs && shs_before) || (!shr && shr_before) || (!(|rst) && rst_any_before))
        last_fall = now;

      // clamp window and exclusions
      if (ae_en && (shs || test_en || pd))
        fail($sformatf("ae_en high with shs %b, test_en %b and pd %b", shs, test_en, pd));
      if (!shr && shr_before)
        shr_fall = now;
      if (ae_en != ae_en_before && !shr && shr_before)
        fail("ae_en moves on the edge that opens shr");
      if (ae_en && !ae_en_before && (rst_rise == NEVER || now - rst_rise != FLUSH_CYCLES + GAP_CYCLES))
        fail("ae_en rises away from a gap after the flush slot");
      if (ae_en && flush)
        fail("ae_en high with flush");
      if (!ae_en && ae_en_before) begin
        if (now != shr_fall + 1)
          fail($sformatf("ae_en falls %0d cycles after shr opens", now - shr_fall));
        else
          clamps++;
      end

      // flush over the first cycles of a row reset only
      if (flush && (!(|rst) || test_en || pd))
        fail($sformatf("flush high with rst %b, test_en %b and pd %b", rst, test_en, pd));
      if (flush && !flush_before) begin
        flush_rise = now;
        if (!(|rst && !rst_any_before))
          fail("flush rises away from the rise of rst");
      end
      if (!flush && flush_before && flush_rise != NEVER && now - flush_rise != FLUSH_CYCLES)
        fail($sformatf("flush high for %0d cycles", now - flush_rise));
      if (!(|rst) && rst_any_before && flush_before)
        fail("flush still high in the last cycle of rst");

      // A run keeps the reset mode it started with. Its end is taken from pd, since only the idle
      // state raises pd and only the idle state takes reset_mode.
      if (|rst && !rst_any_before) begin
        if (run_flush < 0)
          run_flush = flush;
        else if (flush != run_flush)
          fail($sformatf("flush %b at a row reset of a run that started with flush %0d", flush, run_flush));
        if (flush)
          flushes++;
        else
          soft_resets++;
        if (reset_mode == flush)
          held_modes++;
      end
      if (pd)
        run_flush = -1;

      // wake delay after every release of pd and load_pd
      if (pd_before && !pd)
        pd_release = now;
      if (load_pd_before && !load_pd)
        load_release = now;
      if (!shs && shs_before) begin
        if (pd || (!test_en && load_pd))
          fail($sformatf("shs opens with pd %b and load_pd %b", pd, load_pd));
        if (pd_release != NEVER) begin
          if (now - pd_release != WAKE_CYCLES)
            fail($sformatf("first shs opens %0d cycles after pd falls", now - pd_release));
          else
            power_wakes++;
        end
        if (load_release != NEVER) begin
          if (now - load_release != WAKE_CYCLES)
            fail($sformatf("first shs opens %0d cycles after load_pd falls", now - load_release));
          else
            load_wakes++;
        end
        pd_release   = NEVER;
        load_release = NEVER;
      end
      if ((pd && !pd_before && pd_release != NEVER) || (load_pd && !load_pd_before && load_release != NEVER))
        fail("power or load down again before the first sample");

      // row order, and the tap order in test mode
      if (shs && !shs_before) begin
        sel_signal = sel;
        tap_signal = tap;
      end
      if ((shs || shr || |rst) && (sel != sel_signal || (shs && tap != tap_signal)))
        fail($sformatf("sel %b or tap %b moved within the line", sel, tap));
      if (shr && test_en && tap != 8'h80)
        fail($sformatf("tap %b on shr in test mode", tap));
      if (!shs && shs_before) begin
        lines++;
        if (test_en) begin
          if ($countones(tap_signal) != 1 || index_of(tap_signal) != next_level)
            fail($sformatf("tap %b on shs, level %0d expected", tap_signal, next_level));
          if (last_level == 7 && index_of(tap_signal) == 0)
            level_wraps++;
          levels_seen |= tap_signal;
          last_level = index_of(tap_signal);
          next_level = (index_of(tap_signal) + 1) % 8;
        end else begin
          if ($countones(sel_signal) != 1 || index_of(sel_signal) != next_row)
            fail($sformatf("sel %b on shs, row %0d expected", sel_signal, next_row));
          if (last_row == ROWS - 1 && index_of(sel_signal) == 0)
            row_wraps++;
          last_row = index_of(sel_signal);
          next_row = (index_of(sel_signal) + 1) % ROWS;
        end
      end
      if ((test_en != test_en_before) || (pd && !pd_before)) begin
        next_row   = 0;
        next_level = 0;
        last_row   = -1;
        last_level = -1;
      end

      // whole hold, with run and test_mode acting only at its end
      if (!shr && shr_before) begin
        hold_end   = now + HOLD_CYCLES;
        drive_hold = drive;
      end
      if (hold_end != NEVER && now < hold_end
          && (shs || shr || |rst || drive != drive_hold || pd || load_pd != load_pd_before))
        fail("hold of the line cut short");
      if (test_en != test_en_before || (pd && !pd_before) || (load_pd && !load_pd_before)) begin
        if (!pd_before && now != hold_end)
          fail($sformatf("mode changes inside a line, pd %b load_pd %b test_en %b", pd, load_pd, test_en));
        if (pd && !pd_before)
          stops++;
      end
      if (now >= hold_end)
        hold_end = NEVER;

      drive_before   = drive;
      pd_before      = pd;
      load_pd_before = load_pd;
      shs_before     = shs;
      shr_before     = shr;
      ae_en_before   = ae_en;
      test_en_before = test_en;
      rst_any_before = |rst;
      flush_before   = flush;
    end
  end

  // stimulus
  int seed = SEED, changes = 0;

  function automatic int draw(input int range);
    return range > 0 ? $unsigned($random(seed)) % range : 0;
  endfunction

  // reset_mode flips on a random stream of its own, so that the draws of run and test_mode do not
  // depend on it
  int mode_seed = SEED + 1000;

  function automatic int draw_mode(input int range);
    return $unsigned($random(mode_seed)) % range;
  endfunction

  // Inputs change 5 ns after the falling edge, away from the checks and the model.
  task automatic cycles(input int count);
    repeat (count) begin
      @(negedge clk);
      #5;
    end
  endtask

  int shs_rises = 0;

  always @(posedge shs)
    shs_rises++;

  // Every wait is bounded, so that a sequencer that hangs fails checks and the case still ends.
  task automatic next_line();
    int seen, waited;
    seen   = shs_rises;
    waited = 0;
    while (shs_rises == seen && waited < LINE_CYCLES + WAKE_CYCLES + 4) begin
      cycles(1);
      waited++;
    end
    if (shs_rises == seen)
      fail("no line starts");
  endtask

  // somewhere between the first shs and the last cycle before the end of the line
  task automatic inside_line(input int reserve);
    next_line();
    cycles(draw(LINE_CYCLES - GAP_CYCLES - 1 - reserve));
  endtask

  task automatic passing_change();
    int width;
    width = 1 + draw(5);
    inside_line(width);
    changes++;
    if (draw(2)) begin
      run = ~run;
      cycles(width);
      run = ~run;
    end else begin
      test_mode = ~test_mode;
      cycles(width);
      test_mode = ~test_mode;
    end
  endtask

  task automatic until_idle();
    int waited;
    waited = 0;
    cycles(2);
    while (pd !== 1'b1 && waited < LINE_CYCLES + WAKE_CYCLES + 4) begin
      cycles(1);
      waited++;
    end
    if (pd !== 1'b1)
      fail("run does not stop at the end of its line");
    cycles(5);
  endtask

  task automatic require(input int seen, input int least, input string what);
    if (seen < least) begin
      failures++;
      $display("%0s: %0s seen %0d times, fewer than %0d", NAME, what, seen, least);
    end
  endtask

  // flips of reset_mode at random cycles, in lines and while idle alike
  initial begin
    reset_mode = 1'b0;
    forever begin
      cycles(1 + draw_mode(LINE_CYCLES));
      reset_mode = ~reset_mode;
    end
  end

  initial begin
    failures  = 0;
    done      = 1'b0;

    // The model places the flush inside the reset, so a set where it does not fit cannot be checked.
    if (FLUSH_CYCLES < 1 || FLUSH_CYCLES >= RESET_CYCLES) begin
      failures++;
      $display("%0s: flush of %0d cycles in a reset of %0d cannot be checked", NAME, FLUSH_CYCLES,
               RESET_CYCLES);
    end

    rst_n     = 1'b0;
    run       = 1'b0;
    test_mode = 1'b0;
    cycles(3);
    restart_rules();
    checking = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(10);

    // normal lines through a wrap of the rows, each with a passing change
    run = 1'b1;
    repeat (ROWS + 2)
      passing_change();

    // into test mode mid-line, through a wrap of the levels, and out again
    inside_line(0);
    test_mode = 1'b1;
    changes++;
    repeat (10)
      passing_change();
    inside_line(0);
    test_mode = 1'b0;
    changes++;
    repeat (2)
      next_line();

    // stop mid-line
    inside_line(0);
    run = 1'b0;
    changes++;
    until_idle();

    // test mode from idle, left and stopped in the same cycle
    test_mode = 1'b1;
    run       = 1'b1;
    repeat (3)
      next_line();
    inside_line(0);
    test_mode = 1'b0;
    run       = 1'b0;
    changes++;
    until_idle();

    // one cycle of run, and run dropped during the wake
    run = 1'b1;
    cycles(1);
    run = 1'b0;
    until_idle();
    run = 1'b1;
    cycles(3);
    run = 1'b0;
    until_idle();

    // reset mid-line with run held
    run = 1'b1;
    repeat (2)
      next_line();
    inside_line(0);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    repeat (2)
      next_line();

    // random changes of run, test_mode and reset
    repeat (30 * LINE_CYCLES) begin
      cycles(1);
      if (draw(LINE_CYCLES) == 0)
        run = ~run;
      if (draw(LINE_CYCLES / 2) == 0)
        test_mode = ~test_mode;
      if (draw(40 * LINE_CYCLES) == 0) begin
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
      end
    end

    run       = 1'b0;
    test_mode = 1'b0;
    until_idle();
    checking = 1'b0;

    // the checks above must have run
    require(compared, 20 * LINE_CYCLES, "compared cycles");
    require(lines, 2 * ROWS + 20, "lines");
    require(row_wraps, 1, "wraps of the rows");
    require(level_wraps, 1, "wraps of the test levels");
    require($countones(levels_seen), 8, "test levels");
    require(power_wakes, 3, "wakes after pd");
    require(load_wakes, 3, "wakes after load_pd");
    require(stops, 3, "stops");
    require(clamps, ROWS + 8, "clamp releases");
    require(changes, ROWS + 16, "changes of run and test_mode within a line");
    require(flushes, 3, "row resets in flush mode");
    require(soft_resets, 3, "row resets in soft mode");
    require(held_modes, 3, "row resets against a changed reset_mode");
    if (reports > REPORTS)
      $display("%0s: %0d more failed checks", NAME, reports - REPORTS);
    $display("%0s: %0d cycles, %0d lines, %0d failed checks", NAME, compared, lines, failures);
    done = 1'b1;
  end

endmodule

module sequencer_check;

  localparam int CASES = 8;

  int               failures [CASES];
  logic [CASES-1:0] done;

  // builds of the analog benches
  // The power set is also the column of the testmode wrapper and the 2 us sequencer of the wake
  // wrapper, and the reference set is the reference of both wrappers.
  sequencer_case #(.NAME("readout"), .ROWS(3), .HOLD_CYCLES(100), .WAKE_CYCLES(100), .SEED(3))
    readout (.failures(failures[0]), .done(done[0]));
  sequencer_case #(.NAME("inl12"), .ROWS(12), .HOLD_CYCLES(100), .WAKE_CYCLES(100), .SEED(5))
    inl12 (.failures(failures[1]), .done(done[1]));
  sequencer_case #(.NAME("power"), .ROWS(1), .HOLD_CYCLES(100), .WAKE_CYCLES(100), .SEED(7))
    power (.failures(failures[2]), .done(done[2]));
  sequencer_case #(.NAME("wake_1us"), .ROWS(1), .HOLD_CYCLES(100), .WAKE_CYCLES(50), .SEED(11))
    wake_1us (.failures(failures[3]), .done(done[3]));
  sequencer_case #(.NAME("reference"), .ROWS(1), .HOLD_CYCLES(100), .WAKE_CYCLES(1100), .SEED(13))
    reference (.failures(failures[4]), .done(done[4]));

  // product defaults
  sequencer_case #(.NAME("defaults"), .SEED(17))
    defaults (.failures(failures[5]), .done(done[5]));

  // wake equal to the first shs opening, and short slots with an early release, with the shortest
  // and the longest flush
  sequencer_case #(.NAME("wake_even"), .ROWS(5), .FLUSH_CYCLES(1), .HOLD_CYCLES(20), .WAKE_CYCLES(52),
                   .SEED(19))
    wake_even (.failures(failures[6]), .done(done[6]));
  sequencer_case #(.NAME("short_slots"), .ROWS(2), .GAP_CYCLES(3), .SAMPLE_CYCLES(4), .RESET_CYCLES(3),
                   .FLUSH_CYCLES(2), .HOLD_CYCLES(6), .WAKE_CYCLES(1), .SEED(23))
    short_slots (.failures(failures[7]), .done(done[7]));

  initial begin
    int total;
    $timeformat(-9, 0, " ns", 0);
    wait (done === '1);
    total = 0;
    for (int i = 0; i < CASES; i++)
      total += failures[i];
    $display("failures = %0d", total);
    $finish(0);
  end

  // a case that never finishes is a bench that did not run
  initial begin
    #10ms;
    $fatal(1, "sequencer check did not finish");
  end

endmodule

`timescale 1ns/1ps

module output_watch #(
  parameter     NAME  = "",
  parameter int ROWS  = 1,
  parameter int WIDTH = 2 * ROWS + 15
) (
  input  logic             clk,
  input  logic             checking,
  input  logic [WIDTH-1:0] outputs,
  output int               unknown
);

  logic [WIDTH-1:0] seen = '0;

  task automatic sample();
    for (int i = 0; i < WIDTH; i++)
      if ($isunknown(outputs[i]))
        seen[i] = 1'b1;
  endtask

  always @(negedge clk)
    if (checking)
      sample();

  assign unknown = $countones(seen);

  task automatic report();
    if (unknown > 0)
      $display("%0s: %0d of %0d output bits unknown after reset, mask %b", NAME, unknown, WIDTH, seen);
  endtask

endmodule

module sequencer_reset;

  logic clk, rst_n, run, test_mode, reset_mode, checking;
  int   samples = 0;

  // builds of the analog benches, the wrappers as the benches load them
  sequencer #(.ROWS(3), .HOLD_CYCLES(100), .WAKE_CYCLES(100)) readout (
    .clk(clk), .rst_n(rst_n), .run(run), .test_mode(test_mode), .reset_mode(reset_mode),
    .pd(), .load_pd(), .sel(), .rst(), .flush(), .shs(), .shr(), .ae_en(), .test_en(), .tap()
  );

  sequencer #(.ROWS(12), .HOLD_CYCLES(100), .WAKE_CYCLES(100)) inl12 (
    .clk(clk), .rst_n(rst_n), .run(run), .test_mode(test_mode), .reset_mode(reset_mode),
    .pd(), .load_pd(), .sel(), .rst(), .flush(), .shs(), .shr(), .ae_en(), .test_en(), .tap()
  );

  sequencer #(.ROWS(1), .HOLD_CYCLES(100), .WAKE_CYCLES(100)) power (
    .clk(clk), .rst_n(rst_n), .run(run), .test_mode(test_mode), .reset_mode(reset_mode),
    .pd(), .load_pd(), .sel(), .rst(), .flush(), .shs(), .shr(), .ae_en(), .test_en(), .tap()
  );

  testmode_bench testmode (
    .clk(clk), .rst_n(rst_n), .run(run), .test_mode(test_mode), .reference_run(run),
    .pd(), .load_pd(), .sel(), .rst(), .flush(), .shs(), .shr(), .ae_en(), .test_en(), .tap(),
    .reference_pd(), .reference_load_pd(), .reference_sel(), .reference_rst(), .reference_flush(),
    .reference_shs(), .reference_shr(), .reference_ae_en()
  );

  wake_bench wake (
    .clk(clk), .rst_n(rst_n), .run_2us(run), .run_1us(run), .run_reference(run),
    .pd_2us(), .load_pd_2us(), .sel_2us(), .rst_2us(), .flush_2us(), .shs_2us(), .shr_2us(),
    .ae_en_2us(), .pd_1us(), .load_pd_1us(), .sel_1us(), .rst_1us(), .flush_1us(), .shs_1us(),
    .shr_1us(), .ae_en_1us(), .pd_reference(), .load_pd_reference(), .sel_reference(),
    .rst_reference(), .flush_reference(), .shs_reference(), .shr_reference(), .ae_en_reference()
  );

  // every output port of every sequencer, including those the wrappers leave open
  `define OUTPUTS(s) {s.pd, s.load_pd, s.sel, s.rst, s.flush, s.shs, s.shr, s.ae_en, s.test_en, s.tap}

  localparam int WATCHES = 8;

  int unknown [WATCHES];

  output_watch #(.NAME("readout"), .ROWS(3)) watch_readout (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(readout)), .unknown(unknown[0]));
  output_watch #(.NAME("inl12"), .ROWS(12)) watch_inl12 (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(inl12)), .unknown(unknown[1]));
  output_watch #(.NAME("power"), .ROWS(1)) watch_power (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(power)), .unknown(unknown[2]));
  output_watch #(.NAME("testmode.column"), .ROWS(1)) watch_testmode_column (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(testmode.column)), .unknown(unknown[3]));
  output_watch #(.NAME("testmode.reference"), .ROWS(1)) watch_testmode_reference (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(testmode.reference)), .unknown(unknown[4]));
  output_watch #(.NAME("wake.sequencer_2us"), .ROWS(1)) watch_wake_2us (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(wake.sequencer_2us)), .unknown(unknown[5]));
  output_watch #(.NAME("wake.sequencer_1us"), .ROWS(1)) watch_wake_1us (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(wake.sequencer_1us)), .unknown(unknown[6]));
  output_watch #(.NAME("wake.sequencer_reference"), .ROWS(1)) watch_wake_reference (
    .clk(clk), .checking(checking), .outputs(`OUTPUTS(wake.sequencer_reference)), .unknown(unknown[7]));

  always @(negedge clk)
    if (checking)
      samples++;

  task automatic cycles(input int count);
    repeat (count) begin
      @(negedge clk);
      #5;
    end
  endtask

  initial begin
    int total;

    // no clock, no reset and no inputs yet
    checking   = 1'b0;
    clk        = 1'bx;
    rst_n      = 1'bx;
    run        = 1'bx;
    test_mode  = 1'bz;
    reset_mode = 1'bz;
    #50;

    // reset alone, with the clock still unknown
    rst_n = 1'b0;
    #5;
    checking = 1'b1;
    clk      = 1'b1;
    #5;
    clk = 1'b0;
    #5;

    // clock under reset, inputs still unknown and undriven
    fork
      forever #10 clk = ~clk;
    join_none
    cycles(10);

    // inputs known a cycle before the release
    run        = 1'b0;
    test_mode  = 1'b0;
    reset_mode = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    cycles(20);

    // test lines, normal lines and a stop
    run       = 1'b1;
    test_mode = 1'b1;
    cycles(1600);
    test_mode = 1'b0;
    cycles(3200);
    run = 1'b0;
    cycles(1600);

    // normal lines in soft mode, and a stop
    reset_mode = 1'b1;
    run        = 1'b1;
    cycles(3200);
    run = 1'b0;
    cycles(1600);

    checking = 1'b0;
    if (samples < 11000)
      $fatal(1, "reset test sampled %0d cycles", samples);

    watch_readout.report();
    watch_inl12.report();
    watch_power.report();
    watch_testmode_column.report();
    watch_testmode_reference.report();
    watch_wake_2us.report();
    watch_wake_1us.report();
    watch_wake_reference.report();
    total = 0;
    for (int i = 0; i < WATCHES; i++)
      total += unknown[i];
    $display("unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule

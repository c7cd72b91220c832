`timescale 1ns/1ps

module testmode_bench (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       test_mode,
  input  logic       reference_run,
  output logic       pd,
  output logic       load_pd,
  output logic       sel,
  output logic       rst,
  output logic       flush,
  output logic       shs,
  output logic       shr,
  output logic       ae_en,
  output logic       test_en,
  output logic [7:0] tap,
  output logic       reference_pd,
  output logic       reference_load_pd,
  output logic       reference_sel,
  output logic       reference_rst,
  output logic       reference_flush,
  output logic       reference_shs,
  output logic       reference_shr,
  output logic       reference_ae_en
);

  // column under test: test lines first, then one normal line
  sequencer #(
    .ROWS(1),
    .HOLD_CYCLES(100),
    .WAKE_CYCLES(100)
  ) column (
    .clk(clk),
    .rst_n(rst_n),
    .run(run),
    .test_mode(test_mode),
    .reset_mode(1'b0),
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

  // reference column: never in test mode, long wake
  sequencer #(
    .ROWS(1),
    .HOLD_CYCLES(100),
    .WAKE_CYCLES(1100)
  ) reference (
    .clk(clk),
    .rst_n(rst_n),
    .run(reference_run),
    .test_mode(1'b0),
    .reset_mode(1'b0),
    .pd(reference_pd),
    .load_pd(reference_load_pd),
    .sel(reference_sel),
    .rst(reference_rst),
    .flush(reference_flush),
    .shs(reference_shs),
    .shr(reference_shr),
    .ae_en(reference_ae_en),
    .test_en(),
    .tap()
  );

endmodule

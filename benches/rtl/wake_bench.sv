`timescale 1ns/1ps

module wake_bench (
  input  logic clk,
  input  logic rst_n,
  input  logic run_2us,
  input  logic run_1us,
  input  logic run_reference,
  output logic pd_2us,
  output logic load_pd_2us,
  output logic sel_2us,
  output logic rst_2us,
  output logic flush_2us,
  output logic shs_2us,
  output logic shr_2us,
  output logic ae_en_2us,
  output logic pd_1us,
  output logic load_pd_1us,
  output logic sel_1us,
  output logic rst_1us,
  output logic flush_1us,
  output logic shs_1us,
  output logic shr_1us,
  output logic ae_en_1us,
  output logic pd_reference,
  output logic load_pd_reference,
  output logic sel_reference,
  output logic rst_reference,
  output logic flush_reference,
  output logic shs_reference,
  output logic shr_reference,
  output logic ae_en_reference
);

  sequencer #(
    .ROWS(1),
    .HOLD_CYCLES(100),
    .WAKE_CYCLES(100)
  ) sequencer_2us (
    .clk      (clk),
    .rst_n    (rst_n),
    .run      (run_2us),
    .test_mode(1'b0),
    .reset_mode(1'b0),
    .pd       (pd_2us),
    .load_pd  (load_pd_2us),
    .sel      (sel_2us),
    .rst      (rst_2us),
    .flush    (flush_2us),
    .shs      (shs_2us),
    .shr      (shr_2us),
    .ae_en    (ae_en_2us),
    .test_en  (),
    .tap      ()
  );

  sequencer #(
    .ROWS(1),
    .HOLD_CYCLES(100),
    .WAKE_CYCLES(50)
  ) sequencer_1us (
    .clk      (clk),
    .rst_n    (rst_n),
    .run      (run_1us),
    .test_mode(1'b0),
    .reset_mode(1'b0),
    .pd       (pd_1us),
    .load_pd  (load_pd_1us),
    .sel      (sel_1us),
    .rst      (rst_1us),
    .flush    (flush_1us),
    .shs      (shs_1us),
    .shr      (shr_1us),
    .ae_en    (ae_en_1us),
    .test_en  (),
    .tap      ()
  );

  sequencer #(
    .ROWS(1),
    .HOLD_CYCLES(100),
    .WAKE_CYCLES(1101)
  ) sequencer_reference (
    .clk      (clk),
    .rst_n    (rst_n),
    .run      (run_reference),
    .test_mode(1'b0),
    .reset_mode(1'b0),
    .pd       (pd_reference),
    .load_pd  (load_pd_reference),
    .sel      (sel_reference),
    .rst      (rst_reference),
    .flush    (flush_reference),
    .shs      (shs_reference),
    .shr      (shr_reference),
    .ae_en    (ae_en_reference),
    .test_en  (),
    .tap      ()
  );

endmodule

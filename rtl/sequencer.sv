`timescale 1ns/1ps

module sequencer #(
  parameter int ROWS          = 4,
  parameter int GAP_CYCLES    = 2,
  parameter int SAMPLE_CYCLES = 50,
  parameter int RESET_CYCLES  = 25,
  parameter int FLUSH_CYCLES  = 5,
  parameter int HOLD_CYCLES   = 1000,
  parameter int WAKE_CYCLES   = 100
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            run,
  input  logic            test_mode,
  input  logic            reset_mode,
  output logic            pd,
  output logic            load_pd,
  output logic [ROWS-1:0] sel,
  output logic [ROWS-1:0] rst,
  output logic            flush,
  output logic            shs,
  output logic            shr,
  output logic            ae_en,
  output logic            test_en,
  output logic [7:0]      tap
);

  // line slots, in cycles from the line start
  localparam int SHS_ON      = GAP_CYCLES;
  localparam int SHS_OFF     = SHS_ON + SAMPLE_CYCLES;
  localparam int RST_ON      = SHS_OFF + GAP_CYCLES;
  localparam int RST_OFF     = RST_ON + RESET_CYCLES;
  localparam int FLUSH_OFF   = RST_ON + FLUSH_CYCLES;
  localparam int SHR_ON      = RST_OFF + GAP_CYCLES;
  localparam int SHR_OFF     = SHR_ON + SAMPLE_CYCLES;
  localparam int CLAMP_ON    = FLUSH_OFF + GAP_CYCLES;
  localparam int CLAMP_OFF   = SHR_OFF + 1;
  localparam int LINE_CYCLES = SHR_OFF + HOLD_CYCLES;

  // tap k stays one cycle past the opening of shs, then tap 7 takes over
  localparam int TAP_SWAP    = SHS_OFF + 1;

  // The first shs falls WAKE_CYCLES after pd or load_pd falls. A long wake waits
  // with the power up before the line starts, a short one starts the line first.
  localparam int WAIT_CYCLES  = WAKE_CYCLES > SHS_OFF ? WAKE_CYCLES - SHS_OFF : 0;
  localparam int EARLY_CYCLES = WAKE_CYCLES < SHS_OFF ? SHS_OFF - WAKE_CYCLES : 0;

  // the flush must end inside the reset, so that vrd is back at vdd before rst falls
  if (FLUSH_CYCLES >= RESET_CYCLES)
    $error("FLUSH_CYCLES must be below RESET_CYCLES");

  localparam int COUNT_WIDTH = $clog2((LINE_CYCLES > WAIT_CYCLES ? LINE_CYCLES : WAIT_CYCLES) + 1);
  localparam int LINE_WIDTH  = $clog2(ROWS > 8 ? ROWS : 8);

  typedef enum logic [1:0] {
    IDLE,
    WAKE,
    LINE
  } state_t;

  state_t                 state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [LINE_WIDTH-1:0]  line, line_next;
  logic                   start;
  logic                   soft_mode, soft_mode_next;

  logic            pd_next, load_pd_next, test_next;
  logic            shs_next, shr_next, ae_en_next, flush_next;
  logic [ROWS-1:0] sel_next, rst_next;
  logic [7:0]      tap_next;

  // state and line order
  always_comb begin
    state_next   = state;
    count_next   = count + 1'b1;
    line_next    = line;
    pd_next      = pd;
    load_pd_next = load_pd;
    test_next    = test_en;
    soft_mode_next = soft_mode;
    start          = 1'b0;

    case (state)
      IDLE: begin
        count_next = '0;
        if (run) begin
          line_next = '0;
          test_next = test_mode;
          soft_mode_next = reset_mode;
          if (WAIT_CYCLES > 0) begin
            state_next   = WAKE;
            pd_next      = 1'b0;
            load_pd_next = test_mode;
          end else begin
            start = 1'b1;
          end
        end
      end

      WAKE:
        if (count_next == COUNT_WIDTH'(WAIT_CYCLES))
          start = 1'b1;

      LINE:
        if (count_next == COUNT_WIDTH'(LINE_CYCLES)) begin
          if (!run) begin
            state_next   = IDLE;
            count_next   = '0;
            pd_next      = 1'b1;
            load_pd_next = 1'b1;
            test_next    = 1'b0;
          end else if (test_mode) begin
            line_next    = test_en ? (line + 1'b1) & LINE_WIDTH'(7) : '0;
            test_next    = 1'b1;
            load_pd_next = 1'b1;
            start        = 1'b1;
          end else if (test_en) begin
            line_next = '0;
            test_next = 1'b0;
            if (WAIT_CYCLES > 0) begin
              state_next   = WAKE;
              count_next   = '0;
              load_pd_next = 1'b0;
            end else begin
              start = 1'b1;
            end
          end else begin
            line_next = line == LINE_WIDTH'(ROWS - 1) ? '0 : line + 1'b1;
            start     = 1'b1;
          end
        end

      default: state_next = IDLE;
    endcase

    if (start) begin
      state_next = LINE;
      count_next = '0;
    end

    // Power and load come up inside the first line when the wake is short.
    // In later lines this changes nothing.
    if (state_next == LINE && count_next == COUNT_WIDTH'(EARLY_CYCLES)) begin
      pd_next      = 1'b0;
      load_pd_next = test_next;
    end
  end

  // line phases
  // In the first cycle of its slot a select or tap keeps only the lines already on. Two rows or two
  // taps then never drive the column together across the skew of the phase buffers.
  always_comb begin
    shs_next = 1'b0;
    shr_next = 1'b0;
    ae_en_next = 1'b0;
    flush_next = 1'b0;
    sel_next = '0;
    rst_next = '0;
    tap_next = '0;

    if (state_next == LINE) begin
      shs_next = count_next >= COUNT_WIDTH'(SHS_ON) && count_next < COUNT_WIDTH'(SHS_OFF);
      shr_next = count_next >= COUNT_WIDTH'(SHR_ON) && count_next < COUNT_WIDTH'(SHR_OFF);

      if (test_next) begin
        tap_next = count_next < COUNT_WIDTH'(TAP_SWAP) ? 8'd1 << line_next : 8'h80;
        if (count_next == '0 || count_next == COUNT_WIDTH'(TAP_SWAP))
          tap_next = tap_next & tap;
      end else begin
        sel_next = ROWS'(1) << line_next;
        if (count_next == '0)
          sel_next = sel_next & sel;
        if (count_next >= COUNT_WIDTH'(RST_ON) && count_next < COUNT_WIDTH'(RST_OFF))
          rst_next = sel_next;

        // The flush pulls the reset drains to the flush level and sinks the column for the first cycles
        // of the reset only, so the soft part that follows starts from the same levels in every frame.
        flush_next = !soft_mode_next && count_next >= COUNT_WIDTH'(RST_ON)
                     && count_next < COUNT_WIDTH'(FLUSH_OFF);

        // The clamp waits a gap past the flush slot, in either mode, since the flush leaves the column
        // below the clamp's level. It lets go one cycle after shr opens, never on the edge that takes the
        // reset sample.
        ae_en_next = count_next >= COUNT_WIDTH'(CLAMP_ON) && count_next < COUNT_WIDTH'(CLAMP_OFF);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      count   <= '0;
      line    <= '0;
      pd      <= 1'b1;
      load_pd <= 1'b1;
      test_en <= 1'b0;
      soft_mode <= 1'b0;
      flush   <= 1'b0;
      shs     <= 1'b0;
      shr     <= 1'b0;
      ae_en   <= 1'b0;
      sel     <= '0;
      rst     <= '0;
      tap     <= '0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      line    <= line_next;
      pd      <= pd_next;
      load_pd <= load_pd_next;
      test_en <= test_next;
      soft_mode <= soft_mode_next;
      flush   <= flush_next;
      shs     <= shs_next;
      shr     <= shr_next;
      ae_en   <= ae_en_next;
      sel     <= sel_next;
      rst     <= rst_next;
      tap     <= tap_next;
    end
  end

endmodule

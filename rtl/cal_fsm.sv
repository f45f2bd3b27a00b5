// Sense-delay calibration: binary search for the smallest code at which the replica detector fires.
`timescale 1ns/1ps

module cal_fsm (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous, active low
  input  logic       fire,      // detector latch, valid on the edge after a launch
  output logic [3:0] code,      // delay line code, also the trim output
  output logic       rep_go,    // replica trial request, launched by the control on the next edge
  output logic       clear,     // detector latch clear
  output logic       div_en,    // detector reference divider on
  output logic       ready,
  output logic       cal_fail
);

  localparam logic [3:0] CODE_MAX = 4'd15;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    ARM,
    LAUNCH,
    DONE
  } state_t;

  typedef enum logic [1:0] {
    TOP,
    BOTTOM,
    SEARCH
  } phase_t;

  state_t     state, state_next;
  phase_t     phase, phase_next;
  logic [3:0] low, low_next;      // highest code known not to fire
  logic [3:0] high, high_next;    // lowest code known to fire
  logic [3:0] code_next;
  logic       settled, settled_next;
  logic       clear_next, rep_go_next, div_en_next, ready_next, cal_fail_next;
  logic [1:0] reset_sync;
  logic       run_n;

  // RESET SYNCHRONIZER
  // Reset asserts at once but releases two edges later, because a release inside the
  // recovery window could move div_en and the state apart and leave the divider off.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // NEXT STATE
  always_comb begin
    logic [3:0] low_new, high_new;
    logic [4:0] middle;

    state_next    = state;
    phase_next    = phase;
    settled_next  = settled;
    low_next      = low;
    high_next     = high;
    code_next     = code;
    clear_next    = clear;
    rep_go_next   = 1'b0;
    div_en_next   = div_en;
    ready_next    = ready;
    cal_fail_next = cal_fail;
    low_new       = low;
    high_new      = high;
    middle        = '0;

    case (state)
      START: begin
        state_next  = SETTLE;
        div_en_next = 1'b1;
      end

      // Two cycles for the divider to settle
      SETTLE: begin
        settled_next = 1'b1;
        if (settled) begin
          state_next  = ARM;
          phase_next  = TOP;
          code_next   = CODE_MAX;
          clear_next  = 1'b1;
          rep_go_next = 1'b1;
        end
      end

      ARM: begin
        state_next = LAUNCH;
        clear_next = 1'b0;
      end

      // Fire is sampled here, one cycle after the launch edge
      LAUNCH: begin
        state_next  = ARM;
        clear_next  = 1'b1;
        rep_go_next = 1'b1;

        case (phase)
          TOP: begin
            if (fire) begin
              phase_next = BOTTOM;
              code_next  = 4'd0;
            end else begin
              state_next    = DONE;
              cal_fail_next = 1'b1;
            end
          end

          BOTTOM: begin
            if (fire) begin
              state_next    = DONE;
              cal_fail_next = 1'b1;
            end else begin
              phase_next = SEARCH;
              low_next   = 4'd0;
              high_next  = CODE_MAX;
              code_next  = 4'd7;
            end
          end

          default: begin
            if (fire)
              high_new = code;
            else
              low_new = code;
            low_next  = low_new;
            high_next = high_new;

            if (high_new - low_new <= 4'd1) begin
              state_next = DONE;
              code_next  = high_new + 4'd1;

              // A first firing code of 15 leaves no room for the guard step. With two spare
              // codes kept at each end of the delay line this means the line is out of range.
              if (high_new == CODE_MAX)
                cal_fail_next = 1'b1;
            end else begin
              middle    = (5'(low_new) + 5'(high_new)) >> 1;
              code_next = 4'(middle);
            end
          end
        endcase

        // Clear stays asserted after calibration to keep the detector latch still, because
        // the delay line keeps strobing the detector on every access.
        if (state_next == DONE) begin
          rep_go_next = 1'b0;
          div_en_next = 1'b0;
          ready_next  = 1'b1;
          if (cal_fail_next)
            code_next = CODE_MAX;
        end
      end

      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state    <= START;
      phase    <= TOP;
      settled  <= 1'b0;
      low      <= 4'd0;
      high     <= CODE_MAX;
      code     <= CODE_MAX;
      clear    <= 1'b0;
      rep_go   <= 1'b0;
      div_en   <= 1'b0;
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state    <= state_next;
      phase    <= phase_next;
      settled  <= settled_next;
      low      <= low_next;
      high     <= high_next;
      code     <= code_next;
      clear    <= clear_next;
      rep_go   <= rep_go_next;
      div_en   <= div_en_next;
      ready    <= ready_next;
      cal_fail <= cal_fail_next;
    end
  end

endmodule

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

  localparam logic [3:0]        CODE_MAX   = 4'd15;
  localparam logic signed [5:0] LOW_START  = -6'sd1;   // below code 0, never fires
  localparam logic signed [5:0] HIGH_START = 6'sd16;   // above code 15, stands for never firing
  localparam logic [2:0]        LAST_TRIAL = 3'd4;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    ARM,
    LAUNCH,
    DONE
  } state_t;

  state_t            state, state_next;
  logic signed [5:0] low, low_next;      // highest code known not to fire
  logic signed [5:0] high, high_next;    // lowest code known to fire
  logic [2:0]        trial, trial_next;
  logic [3:0]        code_next;
  logic              settled, settled_next;
  logic              clear_next, rep_go_next, div_en_next, ready_next, cal_fail_next;
  logic [1:0]        reset_sync;
  logic              run_n;

  // The search takes five trials for its 17 outcomes, but a branch that closes after four
  // repeats a known code in its fifth. Bounds move only while they are more than one apart,
  // so that trial is ignored and calibration always takes the same number of cycles.
  function automatic logic [3:0] trial_code(input logic signed [5:0] below, input logic signed [5:0] above);
    logic signed [5:0] middle;
    middle = (below + above) >>> 1;
    return (middle < 0) ? 4'd0 : 4'(middle);
  endfunction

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
    logic signed [5:0] low_new, high_new;

    state_next    = state;
    settled_next  = settled;
    low_next      = low;
    high_next     = high;
    trial_next    = trial;
    code_next     = code;
    clear_next    = clear;
    rep_go_next   = 1'b0;
    div_en_next   = div_en;
    ready_next    = ready;
    cal_fail_next = cal_fail;
    low_new       = low;
    high_new      = high;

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
          code_next   = trial_code(low, high);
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
        // Clear is set for the next trial and stays set after calibration to keep the detector
        // latch still, because the delay line keeps strobing the detector on every access.
        clear_next = 1'b1;

        if (high - low > 6'sd1) begin
          if (fire)
            high_new = $signed({2'b00, code});
          else
            low_new = $signed({2'b00, code});
        end
        low_next  = low_new;
        high_next = high_new;

        if (trial == LAST_TRIAL) begin
          state_next = DONE;

          // Never, first at 0, or first at 15 (no guard step left) raises cal_fail and holds 15
          if (high_new == 6'sd0 || high_new >= 6'sd15) begin
            cal_fail_next = 1'b1;
            code_next     = CODE_MAX;
          end else begin
            code_next = 4'(high_new) + 4'd1;
          end

          div_en_next = 1'b0;
          ready_next  = 1'b1;
        end else begin
          state_next  = ARM;
          trial_next  = trial + 3'd1;
          code_next   = trial_code(low_new, high_new);
          rep_go_next = 1'b1;
        end
      end

      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state    <= START;
      settled  <= 1'b0;
      low      <= LOW_START;
      high     <= HIGH_START;
      trial    <= 3'd0;
      code     <= CODE_MAX;
      clear    <= 1'b0;
      rep_go   <= 1'b0;
      div_en   <= 1'b0;
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state    <= state_next;
      settled  <= settled_next;
      low      <= low_next;
      high     <= high_next;
      trial    <= trial_next;
      code     <= code_next;
      clear    <= clear_next;
      rep_go   <= rep_go_next;
      div_en   <= div_en_next;
      ready    <= ready_next;
      cal_fail <= cal_fail_next;
    end
  end

endmodule

// Window counter of the warbl channel
//
// A start holds RST and CLAMP high for RESET_CLOCKS clocks, drops RST, and drops CLAMP
// CLAMP_CLOCKS later. The window then runs for exactly tint clocks from the clock CLAMP falls
// (a tint of 0 runs one clock, as 1 does), counting packet events up and down, and ends with RST
// and CLAMP high again and done set. The count saturates at +-32,767. Overload is set for the
// window when an event would have taken the count further or when the sequencer flags overload
// at a clock of the window; with makes five clocks apart the count itself reaches at most
// 13,107, so in the channel the flag comes from the sequencer.

module counter #(
    parameter int RESET_CLOCKS = 20,
    parameter int CLAMP_CLOCKS = 2
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [15:0] tint,
    input  logic               ev_up,
    input  logic               ev_dn,
    input  logic               sequencer_overload,
    output logic               rst_int,
    output logic               clamp,
    output logic signed [15:0] count,
    output logic               overload,
    output logic               busy,
    output logic               done
);

  localparam int PHASE_BITS = $clog2(RESET_CLOCKS > CLAMP_CLOCKS ? RESET_CLOCKS : CLAMP_CLOCKS) + 1;
  localparam logic signed [15:0] COUNT_MAX = 16'sd32767;

  typedef enum logic [1:0] {
    IDLE,
    RESET,
    SAMPLE,
    WINDOW
  } state_t;

  if (RESET_CLOCKS < 1 || CLAMP_CLOCKS < 1) begin : parameter_check
    $error("counter: RESET_CLOCKS and CLAMP_CLOCKS must be at least 1");
  end

  state_t state;
  logic [PHASE_BITS-1:0] phase_timer;
  logic [15:0] window_timer;

  // up/down step of this clock
  wire step_up = ev_up && !ev_dn;
  wire step_dn = ev_dn && !ev_up;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase_timer <= '0;
      window_timer <= '0;
      rst_int <= 1'b1;
      clamp <= 1'b1;
      count <= '0;
      overload <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE:
        if (start) begin
          state <= RESET;
          phase_timer <= PHASE_BITS'(RESET_CLOCKS - 1);
          window_timer <= tint == 0 ? 16'd0 : tint - 1'b1;
          count <= '0;
          overload <= 1'b0;
          busy <= 1'b1;
          done <= 1'b0;
        end

        RESET:
        if (phase_timer == 0) begin
          state <= SAMPLE;
          phase_timer <= PHASE_BITS'(CLAMP_CLOCKS - 1);
          rst_int <= 1'b0;
        end else phase_timer <= phase_timer - 1'b1;

        SAMPLE:
        if (phase_timer == 0) begin
          state <= WINDOW;
          clamp <= 1'b0;
        end else phase_timer <= phase_timer - 1'b1;

        WINDOW: begin
          if (step_up) begin
            if (count == COUNT_MAX) overload <= 1'b1;
            else count <= count + 1'b1;
          end else if (step_dn) begin
            if (count == -COUNT_MAX) overload <= 1'b1;
            else count <= count - 1'b1;
          end
          if (sequencer_overload) overload <= 1'b1;

          if (window_timer == 0) begin
            state <= IDLE;
            rst_int <= 1'b1;
            clamp <= 1'b1;
            busy <= 1'b0;
            done <= 1'b1;
          end else window_timer <= window_timer - 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule

// ----------------------------------------------------------------------------
// trim_search_reference.sv                      cycle model of the trim search
// ----------------------------------------------------------------------------

module trim_search_reference (
    input  logic       clk,
    input  logic       reset,
    input  logic       cal_start,
    input  logic       decision,
    output logic [5:0] code,
    output logic       cal_done,
    output logic       spad_block,
    output logic       rx_enable,
    output logic       comp_enable,
    output logic       rst_early,
    output logic       rst_late,
    output logic       autozero,
    output logic       strobe,
    output logic       inject
);

    // ------------------------------------------------------------ schedule
    // Steps count rising edges from the edge that samples cal_start.
    localparam int SAMPLE_EDGE    = 4;      // rising edges after reset release
    localparam int WARM_STEPS     = 7;
    localparam int TRIALS         = 6;
    localparam int TRIAL_STEPS    = 40;
    localparam int HOLD_STEPS     = 3;      // bin reset at the start of a trial
    localparam int ZERO_STEPS     = 4;
    localparam int FIRST_INJECT   = 5;
    localparam int INJECTS        = 32;
    localparam int STROBE_STEP    = 39;
    localparam int FINISH_STEP    = WARM_STEPS + TRIALS * TRIAL_STEPS;
    localparam int PARK_STEP      = FINISH_STEP + 3;
    localparam int RELEASE_STEP   = FINISH_STEP + 5;
    localparam int STOP_STEP      = FINISH_STEP + 6;

    typedef enum {HELD, CALIBRATING, IDLE} phase_t;

    phase_t phase          = HELD;
    int     released_edges = 0;
    int     step           = 0;
    logic   start_history [2];

    initial begin
        code             = 'x;
        cal_done         = 'x;
        start_history[0] = 'x;
        start_history[1] = 'x;
    end

    // ------------------------------------------------------------ step decode
    logic in_warm_up, in_trial, in_finish;
    int   trial, trial_step;

    always_comb begin
        in_warm_up = phase == CALIBRATING && step < WARM_STEPS;
        in_trial   = phase == CALIBRATING && step >= WARM_STEPS && step < FINISH_STEP;
        in_finish  = phase == CALIBRATING && step >= FINISH_STEP;
        trial      = (step - WARM_STEPS) / TRIAL_STEPS;
        trial_step = (step - WARM_STEPS) % TRIAL_STEPS;
    end

    // ------------------------------------------------------------ outputs
    assign rx_enable   = phase != IDLE;
    assign spad_block  = phase == CALIBRATING && step < RELEASE_STEP;
    assign comp_enable = phase == CALIBRATING && step < PARK_STEP;
    assign rst_late    = phase == HELD || spad_block;
    assign rst_early   = phase == HELD || in_warm_up
                      || (in_trial && trial_step < HOLD_STEPS)
                      || (in_finish && step < RELEASE_STEP);
    assign autozero    = in_warm_up || (in_trial && trial_step < ZERO_STEPS);
    assign strobe      = in_trial && trial_step == STROBE_STEP;
    assign inject      = clk && in_trial && trial_step >= FIRST_INJECT
                                         && trial_step < FIRST_INJECT + INJECTS;

    // ------------------------------------------------------------ reset
    always @(posedge reset) begin
        phase          = HELD;
        released_edges = 0;
    end

    // ------------------------------------------------------------ clock
    // Reset is still seen on the first two rising edges after its release,
    // and cal_start is seen two edges late.  The edge that stops the clock
    // empties what the search holds of cal_start.
    always @(posedge clk) begin : advance
        logic start_seen, reset_seen, stopping;
        int   weight;

        start_seen = start_history[1];
        reset_seen = reset || released_edges < 2;
        stopping   = 1'b0;

        if (reset_seen && start_seen === 1'b1) begin
            code     <= 6'd32;
            cal_done <= 1'b0;
        end

        if (!reset) begin
            if (released_edges < SAMPLE_EDGE)
                released_edges <= released_edges + 1;

            case (phase)
                HELD:
                    if (released_edges == SAMPLE_EDGE - 1) begin
                        if (start_seen === 1'b1) begin
                            phase    <= CALIBRATING;
                            step     <= 0;
                            code     <= 6'd32;
                            cal_done <= 1'b0;
                        end else begin
                            phase    <= IDLE;
                            stopping  = 1'b1;
                        end
                    end

                CALIBRATING: begin
                    step <= step + 1;

                    // keep the trial weight on a low decision, then try half of it
                    if (in_trial && trial_step == TRIAL_STEPS - 1) begin
                        weight = 32 >> trial;
                        code <= code + weight / 2 - ((decision === 1'b1) ? weight : 0);
                    end

                    if (step + 1 == RELEASE_STEP)
                        cal_done <= 1'b1;

                    if (step + 1 == STOP_STEP) begin
                        phase    <= IDLE;
                        stopping  = 1'b1;
                    end
                end

                default: ;
            endcase
        end

        if (stopping) begin
            start_history[0] <= 1'b0;
            start_history[1] <= 1'b0;
        end else begin
            start_history[0] <= cal_start;
            start_history[1] <= start_history[0];
        end
    end

endmodule

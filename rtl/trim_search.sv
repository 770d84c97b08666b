// ----------------------------------------------------------------------------
// trim_search.sv                    successive-approximation search of Vs trim
// ----------------------------------------------------------------------------

module trim_search (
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

    // ------------------------------------------------------------ trial timing
    localparam int unsigned TRIAL_CYCLES  = 40;
    localparam int unsigned RESET_END     = 3;   // bin and comparator held
    localparam int unsigned ZERO_END      = 4;   // comparator zeroed on the released bin
    localparam int unsigned BURST_FIRST   = 5;   // one idle cycle after auto-zero release
    localparam int unsigned BURST_LAST    = 36;
    localparam int unsigned STROBE_CYCLE  = 39;

    localparam int unsigned WARM_CYCLES   = 7;   // comparator settles before the first trial
    localparam int unsigned PARK_CYCLE    = 3;   // comparator off while both bins are held
    localparam int unsigned RELEASE_CYCLE = 5;
    localparam int unsigned STOP_CYCLE    = 6;

    typedef enum logic [2:0] {
        WAIT_RELEASE,
        SAMPLE,
        WARM_UP,
        TRIAL,
        FINISH,
        STOPPED
    } state_t;

    state_t     state;
    logic [5:0] cycle;
    logic [2:0] bit_index;
    logic       burst;

    // ------------------------------------------------------------ synchronisers
    logic reset_meta, reset_sync;
    logic start_meta, start_sync;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            reset_meta <= 1'b1;
            reset_sync <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset_sync <= reset_meta;
        end
    end

    // The synchroniser is emptied on the edge that stops the clock, so a
    // later reset never acts on a stale cal_start.
    logic stopping;

    assign stopping = (state == SAMPLE && !start_sync)
                   || (state == FINISH && cycle + 6'd1 == 6'(STOP_CYCLE));

    always_ff @(posedge clk) begin
        if (stopping) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            start_meta <= cal_start;
            start_sync <= start_meta;
        end
    end

    // ------------------------------------------------------------ sequence
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state       <= WAIT_RELEASE;
            cycle       <= '0;
            bit_index   <= '0;
            spad_block  <= 1'b0;
            rx_enable   <= 1'b1;
            comp_enable <= 1'b0;
            rst_early   <= 1'b1;
            rst_late    <= 1'b1;
            autozero    <= 1'b0;
            strobe      <= 1'b0;
        end else begin
            case (state)
                WAIT_RELEASE:
                    if (!reset_sync)
                        state <= SAMPLE;

                // The comparator is switched on with the bin still held, because
                // its enable edge moves the bin by tens of millivolts, and its
                // inputs need about 120 ns to reach the auto-zero level.
                SAMPLE:
                    if (start_sync) begin
                        state       <= WARM_UP;
                        cycle       <= '0;
                        bit_index   <= 3'd5;
                        spad_block  <= 1'b1;
                        comp_enable <= 1'b1;
                        autozero    <= 1'b1;
                    end else begin
                        state     <= STOPPED;
                        rst_early <= 1'b0;
                        rst_late  <= 1'b0;
                        rx_enable <= 1'b0;
                    end

                WARM_UP:
                    if (cycle == 6'(WARM_CYCLES - 1)) begin
                        state <= TRIAL;
                        cycle <= '0;
                    end else begin
                        cycle <= cycle + 6'd1;
                    end

                TRIAL: begin
                    if (cycle == 6'(TRIAL_CYCLES - 1)) begin
                        cycle <= '0;
                        if (bit_index == 3'd0) begin
                            state    <= FINISH;
                            autozero <= 1'b0;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            autozero  <= 1'b1;
                        end
                    end else begin
                        cycle    <= cycle + 6'd1;
                        autozero <= (cycle + 6'd1) < 6'(ZERO_END);
                    end
                    rst_early <= (cycle == 6'(TRIAL_CYCLES - 1)) || (cycle + 6'd1) < 6'(RESET_END);
                    strobe    <= (cycle + 6'd1) == 6'(STROBE_CYCLE);
                end

                FINISH: begin
                    cycle <= cycle + 6'd1;
                    if (cycle + 6'd1 == 6'(PARK_CYCLE))
                        comp_enable <= 1'b0;
                    if (cycle + 6'd1 == 6'(RELEASE_CYCLE)) begin
                        spad_block <= 1'b0;
                        rst_early  <= 1'b0;
                        rst_late   <= 1'b0;
                    end
                    if (cycle + 6'd1 == 6'(STOP_CYCLE)) begin
                        rx_enable <= 1'b0;
                        state     <= STOPPED;
                    end
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------ trim code
    // Reset clears the code only with cal_start high, so a later frame that
    // resets the bins without calibrating keeps the trim.  Reset must then
    // last three clock cycles.
    always_ff @(posedge clk) begin
        if (reset_sync && start_sync) begin
            code     <= 6'd32;
            cal_done <= 1'b0;
        end else if (state == SAMPLE && start_sync) begin
            code     <= 6'd32;
            cal_done <= 1'b0;
        end else if (state == TRIAL && cycle == 6'(TRIAL_CYCLES - 1)) begin
            if (decision)
                code[bit_index] <= 1'b0;
            if (bit_index != 3'd0)
                code[bit_index - 3'd1] <= 1'b1;
        end else if (state == FINISH && cycle + 6'd1 == 6'(RELEASE_CYCLE)) begin
            cal_done <= 1'b1;
        end
    end

    // ------------------------------------------------------------ inject
    // The burst flag changes on the falling edge, so inject is a clean copy of
    // the early half-period of each of the 32 burst cycles.
    always_ff @(negedge clk or posedge reset) begin
        if (reset)
            burst <= 1'b0;
        else
            burst <= state == TRIAL && cycle >= 6'(BURST_FIRST - 1) && cycle <= 6'(BURST_LAST - 1);
    end

    assign inject = clk & burst;

endmodule

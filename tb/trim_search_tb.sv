// ----------------------------------------------------------------------------
// trim_search_tb.sv                 self-checking testbench of the trim search
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module trim_search_tb;

    import search_outputs::output_name;

    // ------------------------------------------------------------ settings
    localparam int PERIOD_PS       = 20000;
    localparam int SAMPLE_PS       = 5000;     // after each edge of phi
    localparam int STEADY_PS       = 7000;     // stimulus phase of the fixed cases
    localparam int STOP_LIMIT      = 400;      // cycles from reset release
    localparam int SEARCH_CYCLES   = 270;      // release to stop, with margin
    localparam int TRIALS          = 6;
    localparam int CODES           = 64;
    localparam int TOGGLE_SEARCHES = 8;
    localparam int MIDWAY_SEARCHES = 8;
    localparam int FRAMES          = 4;
    localparam int EPISODES        = 48;
    localparam int REPORT_LIMIT    = 20;

    integer seed = 1733;

    // ------------------------------------------------------------ stimulus
    logic phi          = 1'b0;
    logic free_running = 1'b0;
    logic reset        = 1'b0;
    logic cal_start    = 1'b0;
    int   target       = 0;
    logic clk;
    logic decision;

    always #(PERIOD_PS / 2) phi = !phi;

    // ------------------------------------------------------------ design and reference
    logic [5:0] dut_code, ref_code;
    logic dut_cal_done, dut_spad_block, dut_rx_enable, dut_comp_enable;
    logic dut_rst_early, dut_rst_late, dut_autozero, dut_strobe, dut_inject;
    logic ref_cal_done, ref_spad_block, ref_rx_enable, ref_comp_enable;
    logic ref_rst_early, ref_rst_late, ref_autozero, ref_strobe, ref_inject;

    trim_search dut (
        .clk         (clk),
        .reset       (reset),
        .cal_start   (cal_start),
        .decision    (decision),
        .code        (dut_code),
        .cal_done    (dut_cal_done),
        .spad_block  (dut_spad_block),
        .rx_enable   (dut_rx_enable),
        .comp_enable (dut_comp_enable),
        .rst_early   (dut_rst_early),
        .rst_late    (dut_rst_late),
        .autozero    (dut_autozero),
        .strobe      (dut_strobe),
        .inject      (dut_inject)
    );

    trim_search_reference reference (
        .clk         (clk),
        .reset       (reset),
        .cal_start   (cal_start),
        .decision    (decision),
        .code        (ref_code),
        .cal_done    (ref_cal_done),
        .spad_block  (ref_spad_block),
        .rx_enable   (ref_rx_enable),
        .comp_enable (ref_comp_enable),
        .rst_early   (ref_rst_early),
        .rst_late    (ref_rst_late),
        .autozero    (ref_autozero),
        .strobe      (ref_strobe),
        .inject      (ref_inject)
    );

    receiver_model receiver (
        .phi          (phi),
        .enable       (dut_rx_enable),
        .free_running (free_running),
        .clk          (clk)
    );

    comparator_model comparator (
        .inject      (dut_inject),
        .rst_early   (dut_rst_early),
        .autozero    (dut_autozero),
        .strobe      (dut_strobe),
        .comp_enable (dut_comp_enable),
        .code        (dut_code),
        .target      (target),
        .decision    (decision)
    );

    logic [14:0] dut_outputs, ref_outputs;

    assign dut_outputs = {dut_code, dut_cal_done, dut_spad_block, dut_rx_enable,
                          dut_comp_enable, dut_rst_early, dut_rst_late, dut_autozero,
                          dut_strobe, dut_inject};
    assign ref_outputs = {ref_code, ref_cal_done, ref_spad_block, ref_rx_enable,
                          ref_comp_enable, ref_rst_early, ref_rst_late, ref_autozero,
                          ref_strobe, ref_inject};


    // ------------------------------------------------------------ comparison
    // A cycle of phi is a mismatch if either of its two samples differs.
    string case_name       = "power-up";
    logic  checking        = 1'b0;
    logic  rise_differs    = 1'b0;
    int    mismatches      = 0;
    int    case_mismatches = 0;
    int    reported        = 0;

    initial begin
        @(posedge reset);
        repeat (3) @(posedge clk);
        checking = 1'b1;
    end

    always @(phi) begin : sample
        logic differs;
        #(SAMPLE_PS);
        differs = checking && dut_outputs !== ref_outputs;
        if (differs && reported < REPORT_LIMIT) begin
            reported++;
            for (int index = 14; index >= 0; index--)
                if (dut_outputs[index] !== ref_outputs[index])
                    $display("difference at %0t ps (%s): %s is %b, reference %b",
                             $time, case_name, output_name(index),
                             dut_outputs[index], ref_outputs[index]);
        end
        if (phi) begin
            rise_differs = differs;
        end else if (differs || rise_differs) begin
            mismatches++;
            case_mismatches++;
        end
    end

    // ------------------------------------------------------------ search tracking
    // A search counts once it has stopped after six strobes with cal_done
    // risen and the code on the comparator's target.  Any other end of a
    // search is a failed check, and failed checks add to the mismatches.
    bit reached [CODES];
    logic armed     = 1'b0;
    logic done_rose = 1'b0;
    int   strobes   = 0;
    int   completed = 0;
    int   failures  = 0;
    int   case_started   = 0;
    int   case_cut       = 0;
    int   case_completed = 0;
    int   case_failures  = 0;

    always @(posedge dut_spad_block) begin
        case_started++;
        armed     = 1'b1;
        done_rose = 1'b0;
        strobes   = 0;
    end

    always @(posedge dut_strobe)
        strobes++;

    always @(posedge dut_cal_done)
        done_rose = armed;

    always @(posedge reset) begin
        if (armed)
            case_cut++;
        armed = 1'b0;
    end

    always @(negedge dut_rx_enable)
        if (armed) begin
            armed = 1'b0;
            if (done_rose && strobes == TRIALS && dut_code === target[5:0]) begin
                reached[target] = 1'b1;
                completed++;
                case_completed++;
            end else begin
                failures++;
                case_failures++;
                $display("failed search at %0t ps (%s): target %0d, code %b, %0d strobes, cal_done %s",
                         $time, case_name, target, dut_code, strobes,
                         done_rose ? "rose" : "did not rise");
            end
        end

    // ------------------------------------------------------------ helpers
    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Stimulus never moves on an edge of phi or of the receiver clock, nor on
    // a sample, so no result depends on the order of events in one step.
    function automatic logic near_edge(input int phase_ps);
        return phase_ps == 0 || phase_ps == 1000 || phase_ps == 4000 || phase_ps == SAMPLE_PS;
    endfunction

    task automatic clear_of_edges();
        while (near_edge($time % (PERIOD_PS / 2)))
            #1;
    endtask

    task automatic at_phase(input int offset_ps);
        @(posedge phi);
        #(offset_ps);
        clear_of_edges();
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge phi);
    endtask

    task automatic hold_reset(input int hold_cycles, input int release_ps);
        reset = 1'b1;
        cycles(hold_cycles);
        #(release_ps);
        clear_of_edges();
        reset = 1'b0;
    endtask

    task automatic wait_stop();
        int count;
        count = 0;
        while (dut_rx_enable !== 1'b0 && count < STOP_LIMIT) begin
            @(posedge phi);
            count++;
        end
        if (count == STOP_LIMIT) begin
            failures++;
            case_failures++;
            $display("no stop at %0t ps (%s)", $time, case_name);
        end
        cycles(3);
    endtask

    task automatic calibrate(input int code_target);
        at_phase(STEADY_PS);
        target    = code_target;
        cal_start = 1'b1;
        hold_reset(4, STEADY_PS);
    endtask

    task automatic check_kept(input logic [5:0] kept);
        if (dut_code !== kept || dut_cal_done !== 1'b1) begin
            failures++;
            case_failures++;
            $display("trim lost at %0t ps: code %b after %b, cal_done %b",
                     $time, dut_code, kept, dut_cal_done);
        end
    endtask

    task automatic begin_case(input string name);
        case_name       = name;
        case_mismatches = 0;
        case_started    = 0;
        case_cut        = 0;
        case_completed  = 0;
        case_failures   = 0;
    endtask

    task automatic end_case();
        $display("summary: %-22s %3d searches started, %3d complete, %2d cut by reset, %2d failed, %4d mismatching cycles",
                 case_name, case_started, case_completed, case_cut, case_failures, case_mismatches);
    endtask

    // ------------------------------------------------------------ cases
    initial begin : cases
        int   start_target, next_target, gap, hold, toggles;
        logic next_free;

        // every final code, cal_start left high on even codes
        begin_case("every code");
        for (int code_target = 0; code_target < CODES; code_target++) begin
            calibrate(code_target);
            if (code_target % 2) begin
                cycles(10);
                at_phase(STEADY_PS);
                cal_start = 1'b0;
            end
            wait_stop();
        end
        end_case();

        // cal_start is sampled on the second edge after release, so it falls
        // just after that edge and then toggles without effect
        begin_case("cal_start toggled");
        for (int search = 0; search < TOGGLE_SEARCHES; search++) begin
            free_running = search % 2;
            calibrate(random_below(CODES));
            cycles(1);
            at_phase(STEADY_PS);
            cal_start = 1'b0;
            repeat (SEARCH_CYCLES + 50) begin
                at_phase(2000 + random_below(PERIOD_PS - 2000));
                if (random_below(6) == 0)
                    cal_start = !cal_start;
            end
            wait_stop();
        end
        free_running = 1'b0;
        end_case();

        // reset part-way, then a new calibration
        begin_case("reset mid-calibration");
        for (int search = 0; search < MIDWAY_SEARCHES; search++) begin
            start_target = random_below(CODES);
            next_target  = random_below(CODES);
            calibrate(start_target);
            cycles(1 + random_below(SEARCH_CYCLES - 20));
            at_phase(random_below(PERIOD_PS));
            cal_start = search % 2 == 0;
            target    = next_target;
            hold_reset(3 + random_below(3), random_below(PERIOD_PS));
            if (search % 2) begin
                wait_stop();
                calibrate(next_target);
            end
            wait_stop();
        end
        end_case();

        // frame reset with cal_start low keeps the trim
        begin_case("second frame");
        for (int frame = 0; frame < FRAMES; frame++) begin
            logic [5:0] kept;
            free_running = frame >= FRAMES / 2;
            calibrate(frame * 21);
            wait_stop();
            kept = dut_code;
            cycles(10);
            at_phase(random_below(PERIOD_PS));
            cal_start = 1'b0;
            cycles(10);
            at_phase(random_below(PERIOD_PS));
            hold_reset(3 + random_below(3), random_below(PERIOD_PS));
            wait_stop();
            check_kept(kept);

            // cal_start raised just after its sample leaves the trim, and a
            // later frame must not act on it
            at_phase(STEADY_PS);
            hold_reset(3, STEADY_PS);
            cycles(1);
            at_phase(STEADY_PS);
            cal_start = 1'b1;
            cycles(3);
            at_phase(STEADY_PS);
            cal_start = 1'b0;
            wait_stop();
            check_kept(kept);
            at_phase(STEADY_PS);
            hold_reset(3, STEADY_PS);
            wait_stop();
            check_kept(kept);
        end
        free_running = 1'b0;
        end_case();

        // reset and cal_start at random phases against the clock
        begin_case("random phases");
        for (int episode = 0; episode < EPISODES; episode++) begin
            gap = random_below(2) ? SEARCH_CYCLES + random_below(30)
                                  : random_below(SEARCH_CYCLES);
            cycles(gap);
            at_phase(random_below(PERIOD_PS));
            cal_start = random_below(4) != 0;
            at_phase(random_below(PERIOD_PS));
            hold         = 60000 + random_below(3 * PERIOD_PS);
            toggles      = random_below(4);
            next_free    = random_below(4) == 0;
            next_target  = random_below(CODES);
            fork
                begin
                    free_running = next_free;
                    target       = next_target;
                    reset        = 1'b1;
                    #(hold);
                    clear_of_edges();
                    reset = 1'b0;
                end
                if (toggles > 0) begin
                    #(hold - 2 * PERIOD_PS + random_below(2 * PERIOD_PS));
                    repeat (toggles) begin
                        clear_of_edges();
                        cal_start = !cal_start;
                        #(random_below(2 * PERIOD_PS));
                    end
                end
            join
        end
        wait_stop();
        free_running = 1'b0;
        end_case();

        $display("summary: %0d complete searches, %0d final codes reached, %0d mismatching cycles, %0d failed checks",
                 completed, count_reached(), mismatches, failures);
        $display("mismatches = %0d", mismatches + failures);
        $display("searches = %0d", count_reached());
        $finish;
    end

    function automatic int count_reached();
        int count;
        count = 0;
        for (int code_target = 0; code_target < CODES; code_target++)
            count += reached[code_target];
        return count;
    endfunction

endmodule

// ----------------------------------------------------------------------------
// trim_search_reset_tb.sv                 Icarus reset test of the trim search
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module trim_search_reset_tb;

    import search_outputs::output_name;

    // ------------------------------------------------------------ settings
    localparam int PERIOD_PS  = 20000;
    localparam int SAMPLE_PS  = 5000;      // after each edge of phi
    localparam int STEADY_PS  = 7000;      // stimulus phase
    localparam int STOP_LIMIT = 400;       // cycles from reset release
    localparam int TARGET     = 45;

    // ------------------------------------------------------------ stimulus
    logic phi       = 1'b0;
    logic reset     = 1'b0;
    logic cal_start = 1'b0;
    int   target    = TARGET;
    logic clk;
    logic decision;

    always #(PERIOD_PS / 2) phi = !phi;

    // ------------------------------------------------------------ design
    logic [5:0] code;
    logic cal_done, spad_block, rx_enable, comp_enable;
    logic rst_early, rst_late, autozero, strobe, inject;

    trim_search dut (
        .clk         (clk),
        .reset       (reset),
        .cal_start   (cal_start),
        .decision    (decision),
        .code        (code),
        .cal_done    (cal_done),
        .spad_block  (spad_block),
        .rx_enable   (rx_enable),
        .comp_enable (comp_enable),
        .rst_early   (rst_early),
        .rst_late    (rst_late),
        .autozero    (autozero),
        .strobe      (strobe),
        .inject      (inject)
    );

    receiver_model receiver (
        .phi          (phi),
        .enable       (rx_enable),
        .free_running (1'b0),
        .clk          (clk)
    );

    comparator_model comparator (
        .inject      (inject),
        .rst_early   (rst_early),
        .autozero    (autozero),
        .strobe      (strobe),
        .comp_enable (comp_enable),
        .code        (code),
        .target      (target),
        .decision    (decision)
    );

    logic [14:0] outputs;

    assign outputs = {code, cal_done, spad_block, rx_enable, comp_enable,
                      rst_early, rst_late, autozero, strobe, inject};


    // ------------------------------------------------------------ checks
    logic        checking     = 1'b0;
    logic        frame        = 1'b0;
    logic [14:0] ever_unknown = '0;
    logic [5:0]  kept_code;
    int          trim_changes = 0;

    always @(phi) begin
        #(SAMPLE_PS);
        if (checking)
            for (int index = 0; index < 15; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    ever_unknown[index] = 1'b1;
        if (frame && phi && (code !== kept_code || cal_done !== 1'b1)) begin
            trim_changes++;
            $display("trim changed at %0t ps: code %b after %b, cal_done %b",
                     $time, code, kept_code, cal_done);
        end
    end

    // ------------------------------------------------------------ sequence
    task automatic at_phase(input int offset_ps);
        @(posedge phi);
        #(offset_ps);
    endtask

    task automatic wait_stop(input string name);
        int count;
        count = 0;
        while (rx_enable !== 1'b0 && count < STOP_LIMIT) begin
            @(posedge phi);
            count++;
        end
        if (count == STOP_LIMIT)
            $fatal(1, "%s: the search did not stop within %0d cycles", name, STOP_LIMIT);
    endtask

    initial begin
        int unknown;

        // power-up reset with cal_start high for three cycles, checked from
        // its third rising edge
        #(STEADY_PS);
        cal_start = 1'b1;
        reset     = 1'b1;
        fork
            #(3 * PERIOD_PS) reset = 1'b0;
            begin
                repeat (3) @(posedge clk);
                checking = 1'b1;
            end
        join
        wait_stop("first calibration");
        repeat (3) @(posedge phi);
        $display("first calibration: code %0d, cal_done %b", code, cal_done);

        // frame reset with cal_start low keeps the trim
        repeat (10) @(posedge phi);
        at_phase(STEADY_PS);
        cal_start = 1'b0;
        repeat (10) @(posedge phi);
        at_phase(STEADY_PS);
        kept_code = code;
        frame     = 1'b1;
        reset     = 1'b1;
        repeat (3) @(posedge phi);
        #(STEADY_PS);
        reset = 1'b0;
        wait_stop("frame");
        repeat (20) @(posedge phi);
        $display("frame: code %0d, cal_done %b", code, cal_done);

        unknown = 0;
        for (int index = 14; index >= 0; index--)
            if (ever_unknown[index]) begin
                unknown++;
                $display("unknown after reset: %s", output_name(index));
            end
        $display("unknown_outputs = %0d", unknown);
        $display("trim_changes = %0d", trim_changes);
        $finish;
    end

endmodule

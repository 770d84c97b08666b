// ----------------------------------------------------------------------------
// search_environment.sv     output names, receiver and comparator models
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// ---------------------------------------------------------------- output names
package search_outputs;

    // bit index of the 15-bit output vector, code[5] first
    function automatic string output_name(input int index);
        case (index)
            14: return "code[5]";
            13: return "code[4]";
            12: return "code[3]";
            11: return "code[2]";
            10: return "code[1]";
            9:  return "code[0]";
            8:  return "cal_done";
            7:  return "spad_block";
            6:  return "rx_enable";
            5:  return "comp_enable";
            4:  return "rst_early";
            3:  return "rst_late";
            2:  return "autozero";
            1:  return "strobe";
            default: return "inject";
        endcase
    endfunction

endpackage

// ---------------------------------------------------------------- receiver
// The delay is inertial, so a pulse shorter than it never reaches the clock.
// free_running keeps the clock on after the search stops, so cal_start keeps
// reaching the synchroniser.
module receiver_model #(
    parameter int DELAY_PS = 1000
) (
    input  logic phi,
    input  logic enable,
    input  logic free_running,
    output logic clk
);

    assign #(DELAY_PS) clk = phi && (enable || free_running);

endmodule

// ---------------------------------------------------------------- comparator
// The bin falls by one step for each inject counted after auto-zero, and the
// step grows with the code as (code + 32) units.  The threshold lies half a
// code above the target after 32 injects, so a high decision means that the
// code is above the target.  A burst of 31 or 33 injects turns the decision
// next to the target.
module comparator_model #(
    parameter int DECIDE_PS = 2000
) (
    input  logic       inject,
    input  logic       rst_early,
    input  logic       autozero,
    input  logic       strobe,
    input  logic       comp_enable,
    input  logic [5:0] code,
    input  int         target,
    output logic       decision
);

    int fall = 0;

    initial decision = 1'b0;

    always @(posedge autozero)
        fall = 0;

    always @(posedge inject)
        if (rst_early !== 1'b1 && autozero !== 1'b1)
            fall = fall + code + 32;

    always @(posedge strobe)
        if (comp_enable === 1'b1)
            decision <= #(DECIDE_PS) fall > 32 * (target + 32) + 16;

endmodule

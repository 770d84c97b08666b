// ----------------------------------------------------------------------------
// trim_search_cosim.sv                 d_cosim port vectors of the trim search
// ----------------------------------------------------------------------------

// vlnggen reorders scalar ports, so the co-simulated top has one input vector
// and one output vector.  d_cosim lists a vector from its left index, so the
// ranges ascend and the SPICE node lists read in the order below.
/* verilator lint_off ASCRANGE */
module trim_search_cosim (
    input  logic [0:3]  pins_in,
    output logic [0:14] pins_out
);

    trim_search search (
        .clk         (pins_in[0]),
        .reset       (pins_in[1]),
        .cal_start   (pins_in[2]),
        .decision    (pins_in[3]),
        .code        ({pins_out[5], pins_out[4], pins_out[3],
                      pins_out[2], pins_out[1], pins_out[0]}),
        .cal_done    (pins_out[6]),
        .spad_block  (pins_out[7]),
        .rx_enable   (pins_out[8]),
        .comp_enable (pins_out[9]),
        .rst_early   (pins_out[10]),
        .rst_late    (pins_out[11]),
        .autozero    (pins_out[12]),
        .strobe      (pins_out[13]),
        .inject      (pins_out[14])
    );

endmodule

// ============================================================================
// caetone_ctrl_cosim.sv    Packed-port wrapper for d_cosim
// ============================================================================

// vlnggen lists ports in its own order, so every signal goes through one
// input vector and one output vector with a fixed bit map
module caetone_ctrl_cosim (
    input  logic [10:0] din,
    output logic [18:0] dout
);

    caetone_ctrl ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .en      (din[2]),
        .osc     (din[3]),
        .load    (din[4]),
        .code_in (din[9:5]),
        .cal     (din[10]),
        .pd_n    (dout[0]),
        .go      (dout[1]),
        .kick    (dout[2]),
        .code    (dout[7:3]),
        .fault   (dout[8]),
        .done    (dout[9]),
        .count   (dout[18:10])
    );

endmodule

// ----------------------------------------------------------------------------
// ctrl_cosim.sv   gleqa_ctrl with one vector each way for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The d_cosim instance lists each vector most significant bit first.
module ctrl_cosim (
    input  logic [5:0] drive,     // clk, rst_n, mode[1:0], i_data, q_data
    output logic [1:0] symbol     // i_sym, q_sym
);

    gleqa_ctrl ctrl (
        .clk    (drive[5]),
        .rst_n  (drive[4]),
        .mode   (drive[3:2]),
        .i_data (drive[1]),
        .q_data (drive[0]),
        .i_sym  (symbol[1]),
        .q_sym  (symbol[0])
    );

endmodule

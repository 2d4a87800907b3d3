// ----------------------------------------------------------------------------
// gleqa_ctrl.sv   Gleqa symbol register, PRBS-9 and square wave
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gleqa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       i_data,
    input  logic       q_data,
    output logic       i_sym,
    output logic       q_sym
);

    localparam logic [1:0] MODE_DATA   = 2'd0;
    localparam logic [1:0] MODE_PRBS   = 2'd1;
    localparam logic [1:0] MODE_SQUARE = 2'd2;

    // ------------------------------------------------------------------------
    // PRBS-9, x^9 + x^5 + 1, two bits a clock
    // ------------------------------------------------------------------------
    // The stream is the sequence of feedback bits. The first of each pair goes
    // to I and the second to Q, so I and Q carry the even and odd bits.
    logic [8:0] lfsr;
    logic       even_bit;
    logic       odd_bit;

    assign even_bit = lfsr[8] ^ lfsr[4];
    assign odd_bit  = lfsr[7] ^ lfsr[3];

    // An all-zero state would hold for ever, so the generator resets to ones.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 9'h1ff;
        else if (mode == MODE_PRBS)
            lfsr <= {lfsr[6:0], even_bit, odd_bit};
    end

    // ------------------------------------------------------------------------
    // square wave, symbols 90 and 270 in turn
    // ------------------------------------------------------------------------
    logic square;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            square <= 1'b0;
        else if (mode == MODE_SQUARE)
            square <= ~square;
    end

    // ------------------------------------------------------------------------
    // symbol register, I and Q on one edge
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i_sym <= 1'b0;
            q_sym <= 1'b0;
        end else begin
            case (mode)
                MODE_PRBS: begin
                    i_sym <= even_bit;
                    q_sym <= odd_bit;
                end
                MODE_SQUARE: begin
                    i_sym <= ~square;
                    q_sym <= ~square;
                end
                default: begin
                    i_sym <= i_data;
                    q_sym <= q_data;
                end
            endcase
        end
    end

endmodule

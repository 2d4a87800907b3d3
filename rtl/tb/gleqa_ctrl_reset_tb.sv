// ----------------------------------------------------------------------------
// gleqa_ctrl_reset_tb.sv   Reset test of the symbol logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module gleqa_ctrl_reset_tb;

    localparam real CLOCK_PERIOD = 1e9 / 28e6;    // ns

    localparam logic [1:0] DATA   = 2'd0;
    localparam logic [1:0] PRBS   = 2'd1;
    localparam logic [1:0] SQUARE = 2'd2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       i_data;
    logic       q_data;
    logic       i_sym;
    logic       q_sym;

    gleqa_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode   (mode),
        .i_data (i_data),
        .q_data (q_data),
        .i_sym  (i_sym),
        .q_sym  (q_sym)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // output watch, eight points a clock, none on a clock edge
    // ------------------------------------------------------------------------
    int unknowns = 0;
    int samples  = 0;
    bit watching = 1'b1;

    initial begin : watch
        #(CLOCK_PERIOD / 16.0);
        while (watching) begin
            samples++;
            if ($isunknown(i_sym)) unknowns++;
            if ($isunknown(q_sym)) unknowns++;
            #(CLOCK_PERIOD / 8.0);
        end
    end

    // ------------------------------------------------------------------------
    // resets in each mode
    // ------------------------------------------------------------------------
    int data_seed = 11;

    task automatic run_clocks(input logic [1:0] next_mode, input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            mode   = next_mode;
            i_data = $random(data_seed);
            q_data = $random(data_seed);
        end
    endtask

    // asserted away from the clock edges, released on a falling edge
    task automatic reset_pulse(input logic [1:0] held_mode);
        @(negedge clk);
        mode = held_mode;
        #(CLOCK_PERIOD / 3.0);
        rst_n = 1'b0;
        run_clocks(held_mode, 3);
        rst_n = 1'b1;
    endtask

    initial begin : stimulus
        // reset from t = 0 with the clock running and the inputs driven
        mode   = DATA;
        i_data = 1'b1;
        q_data = 1'b1;
        rst_n <= 1'b0;
        run_clocks(DATA, 3);
        rst_n = 1'b1;

        run_clocks(DATA,   8);
        run_clocks(PRBS,   8);
        run_clocks(SQUARE, 8);

        reset_pulse(PRBS);
        run_clocks(PRBS,   8);
        reset_pulse(SQUARE);
        run_clocks(SQUARE, 8);
        reset_pulse(DATA);
        run_clocks(DATA,   8);

        watching = 1'b0;
        $display("reset test watched %0d points on two outputs", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset test finished");
        $finish;
    end

endmodule

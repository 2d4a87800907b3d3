// ----------------------------------------------------------------------------
// gleqa_ctrl_tb.sv   Self-checking bench of the symbol logic and model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module gleqa_ctrl_tb;

    import gleqa_model_params::*;

    localparam real CLOCK_PERIOD     = 1e9 / 28e6;    // ns
    localparam int  BAND             = 1;
    localparam real LEVEL_DBM        = -20.0;
    localparam int  POINTS_PER_CYCLE = 4;       // enough to correlate, and quick
    localparam int  PERIOD_SYMBOLS   = 511;
    localparam int  STREAM_BITS      = 4096;
    localparam int  REPORT_LIMIT     = 10;
    localparam real PI               = 3.14159265358979323846;

    localparam logic [1:0] DATA   = 2'd0;
    localparam logic [1:0] PRBS   = 2'd1;
    localparam logic [1:0] SQUARE = 2'd2;

    // ------------------------------------------------------------------------
    // device, model and clock
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       i_data;
    logic       q_data;
    logic       i_sym;
    logic       q_sym;
    logic       band;
    real        level;
    logic       sample = 1'b0;
    real        rfout;
    real        incident;

    gleqa_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode   (mode),
        .i_data (i_data),
        .q_data (q_data),
        .i_sym  (i_sym),
        .q_sym  (q_sym)
    );

    gleqa_model model (
        .i         (i_sym),
        .q         (q_sym),
        .band      (band),
        .level_dbm (level),
        .sample    (sample),
        .rfout     (rfout),
        .incident  (incident)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // reference stream
    // ------------------------------------------------------------------------
    // From the recurrence of x^9 + x^5 + 1, b(n) = b(n-5) xor b(n-9), with
    // nine ones ahead of the first bit. Symbol m takes b(2m) on I and
    // b(2m+1) on Q.
    bit stream [0:STREAM_BITS + 8];

    initial begin : reference
        int n;
        for (n = 0; n < 9; n++)
            stream[n] = 1'b1;
        for (n = 9; n < STREAM_BITS + 9; n++)
            stream[n] = stream[n - 5] ^ stream[n - 9];
    end

    function automatic int symbol_of(input logic i_bit, input logic q_bit);
        case ({i_bit, q_bit})
            2'b10:   return 0;
            2'b11:   return 1;
            2'b01:   return 2;
            2'b00:   return 3;
            default: return -1;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // bookkeeping
    // ------------------------------------------------------------------------
    int   failures  = 0;
    int   checked   = 0;
    int   position  = 0;           // PRBS symbols since reset
    logic expect_i  = 1'b0;
    logic expect_q  = 1'b0;
    logic seen_i    = 1'b0;        // outputs at the last falling edge
    logic seen_q    = 1'b0;
    logic square_last;             // X until the first square symbol after reset
    int   symbol_count [0:3];
    int   transition_count [0:3][0:3];
    int   previous_symbol = -1;
    bit   counting        = 1'b1;
    int   data_seed       = 7;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("mismatch at %.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // model phase, second half of each symbol
    // ------------------------------------------------------------------------
    bit  window_open = 1'b0;
    int  window_symbol;
    real out_cos, out_sin, ref_cos, ref_sin;
    real worst_offset = 0.0;

    initial begin : sampling
        real    step;
        longint n;
        real    omega_t;

        #0;
        step = 1e9 / (carrier_freq(BAND) * POINTS_PER_CYCLE);
        forever begin
            wait (window_open);
            for (n = longint'($ceil($realtime / step)); window_open; n++) begin
                #(n * step - $realtime);
                if (window_open) begin
                    sample = 1'b1;
                    #0;
                    omega_t = 2.0 * PI * carrier_freq(BAND) * $realtime * 1e-9;
                    out_cos += rfout * $cos(omega_t);
                    out_sin += rfout * $sin(omega_t);
                    ref_cos += incident * $cos(omega_t);
                    ref_sin += incident * $sin(omega_t);
                    sample = 1'b0;
                end
            end
        end
    end

    task automatic open_window(input int symbol);
        out_cos       = 0.0;
        out_sin       = 0.0;
        ref_cos       = 0.0;
        ref_sin       = 0.0;
        window_symbol = symbol;
        window_open   = 1'b1;
    endtask

    task automatic close_window();
        real offset;

        if (!window_open)
            return;
        window_open = 1'b0;
        offset = ($atan2(-out_sin, out_cos) - $atan2(-ref_sin, ref_cos)) * 180.0 / PI
               - 90.0 * window_symbol;
        offset = offset - 360.0 * $floor((offset + 180.0) / 360.0);
        if (offset > worst_offset || -offset > worst_offset)
            worst_offset = offset < 0.0 ? -offset : offset;
        if (offset > 45.0 || offset < -45.0)
            fail($sformatf("model phase %.1f deg off symbol %0d", offset, 90 * window_symbol));
    endtask

    // ------------------------------------------------------------------------
    // one clock, from one falling edge to the next
    // ------------------------------------------------------------------------
    // Inputs change on the falling edge. A quarter clock later the outputs
    // must not have moved, which rules out a path around the register. Half a
    // clock after the rising edge they must show the expected symbol.
    task automatic clock_symbol(input logic [1:0] next_mode, input logic release_reset = 1'b0);
        int    symbol;
        int    expected;
        string where;

        mode   = next_mode;
        i_data = $random(data_seed);
        q_data = $random(data_seed);
        if (release_reset)
            rst_n = 1'b1;

        #(CLOCK_PERIOD / 4.0);
        if (i_sym !== seen_i || q_sym !== seen_q)
            fail($sformatf("outputs went from %b%b to %b%b before the clock",
                           seen_i, seen_q, i_sym, q_sym));

        @(posedge clk);
        close_window();
        if (!rst_n) begin
            expect_i = 1'b0;
            expect_q = 1'b0;
        end else if (next_mode == PRBS) begin
            expect_i = stream[9 + 2 * position];
            expect_q = stream[10 + 2 * position];
            position++;
        end else if (next_mode == DATA) begin
            expect_i = i_data;
            expect_q = q_data;
        end

        @(negedge clk);
        seen_i = i_sym;
        seen_q = q_sym;
        symbol = symbol_of(i_sym, q_sym);
        if (rst_n && next_mode == SQUARE) begin
            if (i_sym !== q_sym || $isunknown(i_sym))
                fail($sformatf("square wave sends %b%b", i_sym, q_sym));
            else if (i_sym === square_last)
                fail("square wave did not toggle");
            square_last = i_sym;
            expect_i    = i_sym;
            expect_q    = q_sym;
        end else if (i_sym !== expect_i || q_sym !== expect_q) begin
            where = $sformatf("mode %0d", next_mode);
            if (rst_n && next_mode == PRBS)
                where = $sformatf("PRBS symbol %0d", position - 1);
            fail($sformatf("outputs %b%b, expected %b%b in %s", i_sym, q_sym, expect_i, expect_q, where));
        end

        // counts over the first period after reset, with the step into the next
        if (rst_n && next_mode == PRBS) begin
            checked++;
            if (counting && symbol >= 0) begin
                if (position <= PERIOD_SYMBOLS)
                    symbol_count[symbol]++;
                if (previous_symbol >= 0)
                    transition_count[previous_symbol][symbol]++;
                previous_symbol = symbol;
            end
            if (position == PERIOD_SYMBOLS + 1)
                counting = 1'b0;
        end

        expected = symbol_of(expect_i, expect_q);
        if (expected >= 0)
            open_window(expected);
    endtask

    task automatic run_mode(input logic [1:0] next_mode, input int clocks);
        repeat (clocks) clock_symbol(next_mode);
    endtask

    // Reset is asserted a quarter clock after a falling edge, away from
    // every clock edge, so the outputs must clear without a clock.
    task automatic reset_held(input int clocks);
        #(CLOCK_PERIOD / 4.0);
        rst_n = 1'b0;
        #(CLOCK_PERIOD / 8.0);
        if (i_sym !== 1'b0 || q_sym !== 1'b0)
            fail($sformatf("outputs %b%b a moment into reset", i_sym, q_sym));
        seen_i      = i_sym;
        seen_q      = q_sym;
        position    = 0;
        square_last = 1'bx;
        expect_i    = 1'b0;
        expect_q    = 1'b0;
        window_open = 1'b0;
        @(negedge clk);
        repeat (clocks) clock_symbol(PRBS);
        clock_symbol(PRBS, 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    initial begin : stimulus
        int a, b;
        int seen;
        int expected_count [0:3];

        expected_count = '{128, 128, 128, 127};
        for (a = 0; a < 4; a++) begin
            symbol_count[a] = 0;
            for (b = 0; b < 4; b++)
                transition_count[a][b] = 0;
        end

        // reset from t = 0, clock running, data driven
        band   = BAND;
        level  = LEVEL_DBM;
        mode   = DATA;
        i_data = 1'b1;
        q_data = 1'b0;
        rst_n <= 1'b0;
        #(CLOCK_PERIOD / 4.0);
        if (i_sym !== 1'b0 || q_sym !== 1'b0)
            fail($sformatf("outputs %b%b before the first clock in reset", i_sym, q_sym));
        @(negedge clk);
        seen_i = i_sym;
        seen_q = q_sym;
        clock_symbol(DATA);
        clock_symbol(DATA, 1'b1);

        // every mode change, one PRBS-9 period first
        run_mode(DATA,   24);
        run_mode(PRBS,   PERIOD_SYMBOLS + 29);
        run_mode(SQUARE, 12);
        run_mode(DATA,   12);
        run_mode(SQUARE, 12);
        run_mode(PRBS,   40);
        run_mode(DATA,   12);

        // reset in mid-stream, on a symbol other than the reset value
        run_mode(PRBS, 30);
        while (expect_i === 1'b0 && expect_q === 1'b0)
            clock_symbol(PRBS);
        reset_held(2);
        run_mode(PRBS,   60);
        run_mode(SQUARE, 6);
        run_mode(DATA,   2);

        // symbols and transitions over the first period
        for (a = 0; a < 4; a++)
            if (symbol_count[a] != expected_count[a])
                fail($sformatf("symbol %0d sent %0d times in one period, expected %0d",
                               90 * a, symbol_count[a], expected_count[a]));
        seen = 0;
        for (a = 0; a < 4; a++)
            for (b = 0; b < 4; b++)
                if (transition_count[a][b] > 0)
                    seen++;
        if (seen != 16)
            fail($sformatf("%0d of 16 transitions in one period", seen));

        $display("period counts: symbol 0 %0d, 90 %0d, 180 %0d, 270 %0d; transitions seen %0d of 16",
                 symbol_count[0], symbol_count[1], symbol_count[2], symbol_count[3], seen);
        $display("worst model phase off its symbol: %.3f deg", worst_offset);
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("logic bench finished");
        $finish;
    end

endmodule

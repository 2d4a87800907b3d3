// ----------------------------------------------------------------------------
// gleqa_model_tb.sv   Harness that records the model's output
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module gleqa_model_tb;

    import gleqa_model_params::*;

    localparam real CLOCK_PERIOD = 1e9 / 28e6;    // ns
    localparam int  RESET_CLOCKS = 2;

    // ------------------------------------------------------------------------
    // run settings
    // ------------------------------------------------------------------------
    int    band_select;
    real   level;
    real   stop_s;
    int    points_per_cycle;
    string record_path;
    string schedule_path;
    string symbol_path;
    int    mode_select;
    int    symbol_count;
    bit    from_logic;

    initial begin
        if (!$value$plusargs("band=%d", band_select) || band_select < 0 || band_select > 1)
            $fatal(1, "plusarg band=0|1 missing or out of range");
        if (!$value$plusargs("level_dbm=%f", level))
            $fatal(1, "plusarg level_dbm missing");
        if (!$value$plusargs("stop_s=%f", stop_s) || stop_s <= 0.0)
            $fatal(1, "plusarg stop_s missing or not positive");
        if (!$value$plusargs("points_per_cycle=%d", points_per_cycle) || points_per_cycle < 4)
            $fatal(1, "plusarg points_per_cycle missing or below 4");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "plusarg record missing");

        from_logic = !$value$plusargs("schedule=%s", schedule_path);
        if (from_logic) begin
            if (!$value$plusargs("mode=%d", mode_select) || mode_select < 1 || mode_select > 2)
                $fatal(1, "plusarg schedule, or mode=1|2, missing");
            if (!$value$plusargs("symbols=%d", symbol_count) || symbol_count < 1)
                $fatal(1, "plusarg symbols missing or below 1");
            if (!$value$plusargs("symbol_record=%s", symbol_path))
                $fatal(1, "plusarg symbol_record missing");
        end
    end

    // ------------------------------------------------------------------------
    // model
    // ------------------------------------------------------------------------
    logic model_i;
    logic model_q;
    logic schedule_i;
    logic schedule_q;
    logic model_band;
    logic sample = 1'b0;
    real  rfout;
    real  incident;

    gleqa_model model (
        .i         (model_i),
        .q         (model_q),
        .band      (model_band),
        .level_dbm (level),
        .sample    (sample),
        .rfout     (rfout),
        .incident  (incident)
    );

    // ------------------------------------------------------------------------
    // symbol logic
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode;
    logic       i_sym;
    logic       q_sym;

    gleqa_ctrl ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode   (mode),
        .i_data (1'b0),
        .q_data (1'b0),
        .i_sym  (i_sym),
        .q_sym  (q_sym)
    );

    assign model_i = from_logic ? i_sym : schedule_i;
    assign model_q = from_logic ? q_sym : schedule_q;

    // ------------------------------------------------------------------------
    // logic stimulus
    // ------------------------------------------------------------------------
    // Reset is asserted from t = 0 by a nonblocking write, so the flops see
    // its falling edge. It is released on a falling clock edge, half a clock
    // from the sampling edge, and the clock stops after the last symbol.
    initial begin : logic_stimulus
        int edge_count;

        #0;
        if (from_logic) begin
            mode  = mode_select[1:0];
            rst_n <= 1'b0;
            for (edge_count = 1; edge_count <= 2 * (RESET_CLOCKS + symbol_count); edge_count++) begin
                #(edge_count * CLOCK_PERIOD / 2.0 - $realtime);
                clk = ~clk;
                if (edge_count == 2 * RESET_CLOCKS)
                    rst_n = 1'b1;
            end
        end
    end

    // symbol record, one line a change of the model's input
    int  symbol_file;
    real last_change = -1.0;
    int  symbol_now;

    assign symbol_now = model.symbol_of(model_i, model_q);

    initial begin
        #0;
        if (from_logic) begin
            symbol_file = $fopen(symbol_path, "w");
            if (symbol_file == 0)
                $fatal(1, "cannot write %s", symbol_path);
            $fdisplay(symbol_file, "time_s symbol");
        end
    end

    always @(i_sym, q_sym) begin
        if (from_logic && $realtime * 1e-9 != last_change) begin
            last_change = $realtime * 1e-9;
            $fstrobe(symbol_file, "%.12e %0d", last_change, symbol_now);
        end
    end

    // ------------------------------------------------------------------------
    // schedule stimulus
    // ------------------------------------------------------------------------
    initial begin : schedule_stimulus
        int  schedule_file;
        int  fields;
        int  line;
        real time_s;
        int  i_bit;
        int  q_bit;

        #0;
        if (!from_logic) begin
            schedule_file = $fopen(schedule_path, "r");
            if (schedule_file == 0)
                $fatal(1, "cannot read %s", schedule_path);
            line = 0;
            while (!$feof(schedule_file)) begin
                fields = $fscanf(schedule_file, " %f %d %d ", time_s, i_bit, q_bit);
                line++;
                if (fields != 3)
                    $fatal(1, "%s line %0d: expected time_s i q", schedule_path, line);
                if (time_s * 1e9 < $realtime || i_bit < 0 || i_bit > 1 || q_bit < 0 || q_bit > 1)
                    $fatal(1, "%s line %0d: time goes back or bit is not 0 or 1", schedule_path, line);
                #(time_s * 1e9 - $realtime);
                schedule_i = i_bit[0];
                schedule_q = q_bit[0];
            end
        end
    end

    // ------------------------------------------------------------------------
    // record, uniform in time up to the first sample at or past the stop
    // ------------------------------------------------------------------------
    initial begin : record
        int     record_file;
        real    step;
        longint count;
        longint n;

        #0;
        model_band  = band_select[0];
        record_file = $fopen(record_path, "w");
        if (record_file == 0)
            $fatal(1, "cannot write %s", record_path);
        $fdisplay(record_file, "time rfout incident");

        // The model evaluates on the rising edge of sample, and the #0 lets
        // it do so before the row is written.
        step  = 1e9 / (carrier_freq(band_select) * points_per_cycle);
        count = longint'($ceil(stop_s * 1e9 / step - 1e-6)) + 1;
        for (n = 0; n < count; n++) begin
            #(n * step - $realtime);
            sample = 1'b1;
            #0;
            $fdisplay(record_file, "%.12e %.9e %.9e", $realtime * 1e-9, rfout, incident);
            sample = 1'b0;
        end

        $fclose(record_file);
        if (from_logic)
            $fclose(symbol_file);
        $display("model run finished at %.6e s, %0d samples", $realtime * 1e-9, count);
        $finish;
    end

endmodule

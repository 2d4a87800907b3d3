// ----------------------------------------------------------------------------
// gleqa_model.sv   Gleqa real-number model of the modulator
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

// Parameters of one corner, written into the run folder by benches/modelsim.py
`include "gleqa_model_params.svh"

module gleqa_model
    import gleqa_model_params::*;
(
    input  logic i,
    input  logic q,
    input  logic band,
    input  real  level_dbm,
    input  logic sample,
    output real  rfout,
    output real  incident
);

    localparam real PI       = 3.14159265358979323846;
    localparam real LOAD_OHM = 50.0;

    // ------------------------------------------------------------------------
    // symbol map and carrier level
    // ------------------------------------------------------------------------
    function automatic int symbol_of(input logic i_bit, input logic q_bit);
        case ({i_bit, q_bit})
            2'b10:   return 0;
            2'b11:   return 1;
            2'b01:   return 2;
            2'b00:   return 3;
            default: return -1;
        endcase
    endfunction

    // incident peak voltage into 50 ohm
    function automatic real incident_peak(input real level);
        return $sqrt(2.0 * LOAD_OHM * 1e-3 * 10.0 ** (level / 10.0));
    endfunction

    // ------------------------------------------------------------------------
    // complex gain of a symbol at a carrier level
    // ------------------------------------------------------------------------
    // The pair tables are interpolated linearly in dBm and held at their ends.
    task automatic symbol_gain(input int band_index, input int symbol, input real level,
                               output real gain_re, output real gain_im);
        int  index;
        int  pair;
        real fraction;
        real change_db;
        real change_deg;
        real magnitude;
        real angle;

        pair  = symbol % 2;
        index = 0;
        while (index < LEVEL_COUNT - 2 && level > level_point_dbm(index + 1))
            index++;
        fraction = (level - level_point_dbm(index))
                 / (level_point_dbm(index + 1) - level_point_dbm(index));
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;

        change_db  = pair_gain_db(band_index, pair, index)
                   + fraction * (pair_gain_db(band_index, pair, index + 1)
                                 - pair_gain_db(band_index, pair, index));
        change_deg = pair_phase_deg(band_index, pair, index)
                   + fraction * (pair_phase_deg(band_index, pair, index + 1)
                                 - pair_phase_deg(band_index, pair, index));

        // G A(k) and phi(k), moved by the pair's change with level
        magnitude = gain(band_index) * amplitude(band_index, symbol) * 10.0 ** (change_db / 20.0);
        angle     = (phase_deg(band_index, symbol) + change_deg) * PI / 180.0;
        gain_re   = magnitude * $cos(angle);
        gain_im   = magnitude * $sin(angle);
    endtask

    // ------------------------------------------------------------------------
    // envelope, first order between symbols
    // ------------------------------------------------------------------------
    int  symbol      = -1;
    int  from_symbol = -1;
    real edge_s      = -1.0;
    real tau_s       = 1.0;
    real start_re    = 0.0;
    real start_im    = 0.0;
    real target_re   = 0.0;
    real target_im   = 0.0;
    real omega       = 0.0;
    real peak        = 0.0;

    task envelope(input real time_s, output real value_re, output real value_im);
        real decay;

        decay    = $exp(-(time_s - edge_s) / tau_s);
        value_re = target_re + (start_re - target_re) * decay;
        value_im = target_im + (start_im - target_im) * decay;
    endtask

    // A change starts from the envelope where it stands. Two changes at one
    // instant (I and Q from separate events) count as one transition from
    // the symbol held before them.
    always @(i, q, band, level_dbm) begin : change
        real now_s;
        real now_re;
        real now_im;
        int  next;

        now_s = $realtime * 1e-9;
        envelope(now_s, now_re, now_im);
        next  = $isunknown(band) ? -1 : symbol_of(i, q);
        omega = $isunknown(band) ? 0.0 : 2.0 * PI * carrier_freq(band);
        peak  = incident_peak(level_dbm);
        if (now_s != edge_s)
            from_symbol = symbol;

        if (next < 0) begin
            // unknown select bits give no carrier
            target_re = 0.0;
            target_im = 0.0;
            start_re  = 0.0;
            start_im  = 0.0;
        end else begin
            symbol_gain(band, next, level_dbm, target_re, target_im);
            if (from_symbol < 0 || from_symbol == next) begin
                // first defined symbol, or a band or level change, settles at once
                start_re = target_re;
                start_im = target_im;
            end else begin
                start_re = now_re;
                start_im = now_im;
                tau_s    = transition_tau(band, from_symbol, next);
            end
        end
        symbol = next;
        edge_s = now_s;
    end

    // ------------------------------------------------------------------------
    // output, y(t) = G A(k) cos(wt + phi(k)) on the moving envelope
    // ------------------------------------------------------------------------
    always @(posedge sample) begin : output_sample
        real time_s;
        real value_re;
        real value_im;

        time_s = $realtime * 1e-9;
        envelope(time_s, value_re, value_im);
        rfout    = peak * $hypot(value_re, value_im)
                 * $cos(omega * time_s + $atan2(value_im, value_re));
        incident = peak * $cos(omega * time_s);
    end

endmodule

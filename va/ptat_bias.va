// ============================================================================
// ptat_bias.va    behavioural model of the PTAT bias cell
// ============================================================================
// The temperature law carries the xhigh_po coefficients of the kit's
// libs.tech/combined model set, as signoff loads it with the body restored.
// The libs.tech/ngspice set applies a weaker body tc1, so a transistor-level
// run with that set gives a flatter slope than this model. The other values
// are taken from the extracted cell at tt (studies/va_model/report.md).

`include "disciplines.vams"
`include "constants.vams"

module ptat_bias(VDD, VSS, IOUT0, IOUT1, IOUT2, IOUT3);
    inout VDD, VSS, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical VDD, VSS, IOUT0, IOUT1, IOUT2, IOUT3;

    // ------------------------------------------------------------------------
    // Output current
    // ------------------------------------------------------------------------
    // each output at tref, vref and vout_ref
    parameter real i0             = 0.9905e-6  from (0:inf);          // A
    parameter real tref           = 27.0       from (-273.15:inf);    // C
    parameter real vref           = 1.8        from (0:inf);          // V
    parameter real vout_ref       = 0.6;                              // V
    parameter real r_scale        = 1.0        from (0:inf);          // R over its typical value

    // ------------------------------------------------------------------------
    // xhigh_po string of the core
    // ------------------------------------------------------------------------
    parameter real sheet          = 2000.0     from (0:inf);          // ohm/sq, typical
    parameter real tc1_fixed      = -1.47e-3;                         // 1/K
    parameter real tc1_sheet      = -5.0e-7;                          // 1/K per ohm/sq
    parameter real tc2            = 2.7e-6;                           // 1/K^2
    parameter real head_tc1       = -4.3e-4;                          // 1/K
    parameter real head_tc2       = -1.3e-5;                          // 1/K^2
    parameter real tnom           = 25.0       from (-273.15:inf);    // C
    parameter real head_share     = 0.02795    from [0:1);            // heads over R at tnom

    // ------------------------------------------------------------------------
    // Supply and output voltage
    // ------------------------------------------------------------------------
    parameter real line           = 2.0e-4;                           // 1/V, core over VDD
    parameter real out_slope      = 6.3e-4;                           // 1/V, output over VDD - IOUT
    parameter real headroom       = 0.372      from (0:inf);          // V, VDD - IOUT where the knee takes 1 %
    parameter real headroom_tc    = 1.44e-3;                          // V/K
    parameter real drop_vt        = 0.657;                            // V
    parameter real drop_vt_tc     = -2.95e-3;                         // V/K
    parameter real drop_vov       = 0.446      from (0:inf);          // V
    parameter real drop_vov_tc    = 1.81e-3;                          // V/K
    parameter real drop_n         = 1.22       from (0:inf);
    parameter real drop_knee      = 8.44       from (0:inf);

    // ------------------------------------------------------------------------
    // Supply current
    // ------------------------------------------------------------------------
    parameter real quiescent      = 3.736      from [0:inf);          // inner current over one output
    parameter real quiescent_line = 8.8e-3;                           // 1/V
    parameter real quiescent_vmin = 0.05       from (0:inf);          // V

    real temp_k, tref_k, delta, sheet_tc1, body, head, resistance, resistance_ref, law;
    real vdd, ut, thermal, vt, vov, soft, drive, hold, core, knee;

    // 2.6467 = atanh(0.99), so an output is 1 % down at a headroom of knee_v
    analog function real output_current;
        input core_a, slope, headroom_v, headroom_ref, knee_v;
        real core_a, slope, headroom_v, headroom_ref, knee_v;
        output_current = core_a * (1 + slope * (headroom_v - headroom_ref))
                         * tanh(2.646652412 * headroom_v / knee_v);
    endfunction

    analog begin
        // --------------------------------------------------------------------
        // Temperature law
        // --------------------------------------------------------------------
        temp_k    = $temperature;
        tref_k    = tref + `P_CELSIUS0;
        sheet_tc1 = tc1_fixed + tc1_sheet * sheet * r_scale;

        delta      = temp_k - `P_CELSIUS0 - tnom;
        body       = 1 + sheet_tc1 * delta + tc2 * delta * delta;
        head       = 1 + head_tc1 * delta + head_tc2 * delta * delta;
        resistance = (1 - head_share) * body + head_share * head;

        delta          = tref - tnom;
        body           = 1 + sheet_tc1 * delta + tc2 * delta * delta;
        head           = 1 + head_tc1 * delta + head_tc2 * delta * delta;
        resistance_ref = (1 - head_share) * body + head_share * head;

        law = i0 / r_scale * (temp_k / tref_k) * (resistance_ref / resistance);

        // --------------------------------------------------------------------
        // Supply limit
        // --------------------------------------------------------------------
        // Below the supply where the core holds, PG rests near VSS and the
        // sources follow a MOS law of VDD alone: square law above drop_vt,
        // exponential under it, limited smoothly to the cell's current.
        vdd     = V(VDD, VSS);
        ut      = `P_K * temp_k / `P_Q;
        thermal = 2 * drop_n * ut;
        vt      = drop_vt + drop_vt_tc * (temp_k - tref_k);
        vov     = max(drop_vov + drop_vov_tc * (temp_k - tref_k), 0.02);
        soft    = max(vdd - vt, 0) + thermal * ln(1 + exp(-abs(vdd - vt) / thermal));
        drive   = (soft / vov) * (soft / vov);
        hold    = drive / pow(1 + pow(drive, drop_knee), 1 / drop_knee);

        core = law * (1 + line * (vdd - vref)) * hold;
        knee = max(headroom + headroom_tc * (temp_k - tref_k), 0.05);

        // --------------------------------------------------------------------
        // Outputs
        // --------------------------------------------------------------------
        I(VDD, IOUT0) <+ output_current(core, out_slope, V(VDD, IOUT0), vref - vout_ref, knee);
        I(VDD, IOUT1) <+ output_current(core, out_slope, V(VDD, IOUT1), vref - vout_ref, knee);
        I(VDD, IOUT2) <+ output_current(core, out_slope, V(VDD, IOUT2), vref - vout_ref, knee);
        I(VDD, IOUT3) <+ output_current(core, out_slope, V(VDD, IOUT3), vref - vout_ref, knee);

        // --------------------------------------------------------------------
        // Inner branches
        // --------------------------------------------------------------------
        I(VDD, VSS) <+ quiescent * law * (1 + quiescent_line * (vdd - vref)) * hold
                       * tanh(vdd / quiescent_vmin);
    end
endmodule

// Behavioural model of the tsense temperature front end, fitted to its extracted netlist at tt.

`include "disciplines.vams"
`include "constants.vams"

module tsense(VDD, VSS, EN, VBE, VBE8);
    inout VDD, VSS, EN, VBE, VBE8;
    electrical VDD, VSS, EN, VBE, VBE8;
    electrical lag, lag8;

    // FITTED PARAMETERS
    `include "tsense_fit.vams"

    parameter real enable_width = 0.01 from (0:inf);  // V, of the EN threshold at half the supply

    real ratio, thermal, supply, offset;
    real vbe, dvbe, idd, enable, error, error8;
    real recovery_voltage, recovery_vbe, recovery_vbe8, excess, excess8;

    // Beyond the knee the excursion is limited smoothly to recovery_below and
    // recovery_above, so that the exponential stays bounded far from the target.
    analog function real excursion;
        input deviation, knee, limit_below, limit_above;
        real deviation, knee, limit_below, limit_above, beyond, share;
        begin
            beyond = max(deviation - knee, 0) + min(deviation + knee, 0);
            share = beyond < 0 ? beyond / limit_below : beyond / limit_above;
            excursion = beyond / sqrt(sqrt(1 + share * share * share * share));
        end
    endfunction

    analog begin
        // OUTPUTS AGAINST TEMPERATURE AND SUPPLY
        ratio = $temperature / reference_temperature;
        thermal = `P_K * $temperature / `P_Q;

        // The fit covers 1.6 to 2.0 V only, so the supply is held to that range.
        supply = min(max(V(VDD, VSS), supply_low), supply_high);
        offset = supply - reference_supply;

        vbe = vbe_gap - (vbe_gap - vbe_reference) * ratio - vbe_curvature * thermal * ln(ratio)
            + (vbe_supply + vbe_supply_temperature * (ratio - 1)) * offset + vbe_supply_square * offset * offset;
        dvbe = dvbe_reference * ratio + dvbe_curvature * ratio * ln(ratio)
            + (dvbe_supply + dvbe_supply_temperature * (ratio - 1)) * offset + dvbe_supply_square * offset * offset;
        idd = idd_reference * (1 + idd_temperature * (ratio - 1) + idd_temperature_square * (ratio - 1) * (ratio - 1))
                * (1 + idd_supply * offset)
            + leakage_reference * exp(leakage_temperature * (ratio - 1) + offset / (leakage_ideality * thermal));

        // ENABLE
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / enable_width));
        error = V(VBE, VSS) - enable * vbe;
        error8 = V(VBE8, VSS) - enable * (vbe - dvbe);

        // OUTPUT NETWORK
        // The lag nodes follow the outputs' errors with the loop's corner. Above it the
        // outputs see g + h, below it the loop's own g.
        I(lag, VSS) <+ V(lag, VSS) - error + tau_loop * ddt(V(lag, VSS));
        I(lag8, VSS) <+ V(lag8, VSS) - error8 + tau_loop * ddt(V(lag8, VSS));
        I(VBE, VSS) <+ (g11 + h11) * error + (g12 + h12) * error8 - h11 * V(lag, VSS) - h12 * V(lag8, VSS);
        I(VBE8, VSS) <+ (g21 + h21) * error + (g22 + h22) * error8 - h21 * V(lag, VSS) - h22 * V(lag8, VSS);
        I(VBE, VSS) <+ c_vbe * ddt(V(VBE, VSS));
        I(VBE8, VSS) <+ c_vbe8 * ddt(V(VBE8, VSS));
        I(VBE, VBE8) <+ c_between * ddt(V(VBE, VBE8));

        // LARGE-SIGNAL RECOVERY
        // Within recovery_knee of the target the correction is zero, so the fitted
        // small-signal network holds unchanged there.
        recovery_voltage = recovery_scale * thermal;
        recovery_vbe = recovery_current_vbe * pow(ratio, recovery_temperature);
        recovery_vbe8 = recovery_current_vbe8 * pow(ratio, recovery_temperature);
        excess = excursion(error, recovery_knee, recovery_below, recovery_above) / recovery_voltage;
        excess8 = excursion(error8, recovery_knee, recovery_below, recovery_above) / recovery_voltage;
        I(VBE, VSS) <+ enable * recovery_vbe * (exp(excess) - 1 - excess);
        I(VBE8, VSS) <+ enable * recovery_vbe8 * (exp(excess8) - 1 - excess8);

        // DISCHARGE SWITCHES
        I(VBE, VSS) <+ (1 - enable) * V(VBE, VSS) / r_discharge_vbe;
        I(VBE8, VSS) <+ (1 - enable) * V(VBE8, VSS) / r_discharge_vbe8;

        // SUPPLY
        I(VDD, VSS) <+ enable * idd + (1 - enable) * idd_off;
    end
endmodule

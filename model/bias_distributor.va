// Bias-current distributor model
`include "disciplines.vams"

module bias_distributor(VDD, VSS, VREF, RANGE, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4,
                        IOUT0, IOUT1, IOUT2, IOUT3);
    inout VDD, VSS, VREF, RANGE, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    inout IOUT0, IOUT1, IOUT2, IOUT3;
    electrical VDD, VSS, VREF, RANGE, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical IOUT0, IOUT1, IOUT2, IOUT3;

    // output current at code 16 in the 10 uA range, 27 C, VREF of vref_nom and the mid output voltage
    parameter real i16_27 = 10e-6 from (0:inf);
    parameter real tnom_c = 27.0;
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;

    // trim DAC: base units and units at code 16
    parameter integer base_units = 53 from [1:inf);
    parameter integer mid_units = 69 from [1:inf);

    // range and output resistance of one output in each range
    parameter real range_ratio = 4.0 from (0:inf);
    parameter real r_out_lo = 1e9 from (0:inf);
    parameter real r_out_hi = 2.5e8 from (0:inf);
    parameter real v_out_mid = 0.9;

    // V-to-I stage: R_SET over its diode, V_GS referred to VREF
    parameter real vref_nom = 1.2 from (0:inf);
    parameter real r_set = 43.3e3 from (0:inf);
    parameter real v_gs = 0.77;
    parameter real r_diode = 11.8e3 from [0:inf);

    // own supply current in each range and in power-down
    parameter real idd_lo = 37e-6 from [0:inf);
    parameter real idd_hi = 39e-6 from [0:inf);
    parameter real idd_pd = 0.0 from [0:inf);

    // compliance knee of one output in each range
    parameter real v_knee_lo = 0.25 from (0:inf);
    parameter real v_knee_hi = 0.25 from (0:inf);
    parameter real knee_order = 4.0 from [1:inf);

    real threshold, dt, drift, i16, code, high_range, off, iout, r_out;
    real i_r_nom, i_r, i_r_floor, vref_scale, v_knee;
    real x0, x1, x2, x3, fold0, fold1, fold2, fold3;

    analog function real fold;
        input x, order;
        real x, order;
        begin
            // The power form reads 0/0 at the origin, where the curve is x itself to within x^(2 order).
            if (x > 1e-3)
                fold = pow(tanh(pow(x, order)), 1.0 / order);
            else
                fold = x;
        end
    endfunction

    analog begin
        threshold = V(VDD, VSS) / 2;

        // read the pins as logic levels
        code = (V(TRIM0, VSS) > threshold ? 1 : 0) + (V(TRIM1, VSS) > threshold ? 2 : 0)
             + (V(TRIM2, VSS) > threshold ? 4 : 0) + (V(TRIM3, VSS) > threshold ? 8 : 0)
             + (V(TRIM4, VSS) > threshold ? 16 : 0);
        high_range = V(RANGE, VSS) > threshold ? 1 : 0;
        off = V(PD, VSS) > threshold ? 1 : 0;

        // I_R = (VREF - V_GS) / R_SET, with V_GS rising by r_diode I_R
        i_r_nom = (vref_nom - v_gs) / r_set;
        i_r = (V(VREF, VSS) - v_gs + r_diode * i_r_nom) / (r_set + r_diode);

        // Keep I_R from going negative while VREF ramps up, through a smooth max that moves the
        // nominal current by a few parts in 10^7.
        i_r_floor = 1e-3 * i_r_nom;
        i_r = (i_r + sqrt(i_r * i_r + i_r_floor * i_r_floor)) / 2;
        vref_scale = i_r / i_r_nom;

        // scale the code-16 current by temperature, VREF, code and range
        dt = $temperature - 273.15 - tnom_c;
        drift = 1 + tc1 * dt + tc2 * dt * dt;
        i16 = i16_27 * drift * vref_scale;
        iout = i16 * (base_units + code) / mid_units * (high_range ? range_ratio : 1);
        r_out = high_range ? r_out_hi : r_out_lo;
        v_knee = high_range ? v_knee_hi : v_knee_lo;

        // fold each output back below its knee, a smooth min of the source and a triode conductance
        x0 = V(IOUT0, VSS) / v_knee;
        x1 = V(IOUT1, VSS) / v_knee;
        x2 = V(IOUT2, VSS) / v_knee;
        x3 = V(IOUT3, VSS) / v_knee;
        fold0 = fold(x0, knee_order);
        fold1 = fold(x1, knee_order);
        fold2 = fold(x2, knee_order);
        fold3 = fold(x3, knee_order);

        // sink each output, with its finite output resistance about the mid voltage
        I(IOUT0, VSS) <+ (off ? 0 : (iout + (V(IOUT0, VSS) - v_out_mid) / r_out) * fold0);
        I(IOUT1, VSS) <+ (off ? 0 : (iout + (V(IOUT1, VSS) - v_out_mid) / r_out) * fold1);
        I(IOUT2, VSS) <+ (off ? 0 : (iout + (V(IOUT2, VSS) - v_out_mid) / r_out) * fold2);
        I(IOUT3, VSS) <+ (off ? 0 : (iout + (V(IOUT3, VSS) - v_out_mid) / r_out) * fold3);

        // own supply current, the copies of I_R following it
        I(VDD, VSS) <+ (off ? idd_pd : (high_range ? idd_hi : idd_lo) * drift * vref_scale);
    end
endmodule

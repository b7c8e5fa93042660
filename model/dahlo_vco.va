// ==============================================================================
// dahlo_vco.va    Behavioural model of the DAHLO core, bias and buffer
// ==============================================================================

`include "disciplines.vams"

module dahlo_vco_model(tankp, tankn, vvar, vfine, en, iref, trim0, trim1, trim2,
                       code0, code1, code2, code3, outp, outn, vdd, vss);

    inout tankp, tankn, vvar, vfine, en, iref, trim0, trim1, trim2;
    inout code0, code1, code2, code3;
    inout outp, outn, vdd, vss;
    electrical tankp, tankn, vvar, vfine, en, iref, trim0, trim1, trim2;
    electrical code0, code1, code2, code3;
    electrical outp, outn, vdd, vss;
    electrical followp, follown, swing;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    // Logic inputs
    parameter real v_logic      = 0.03     from (0:inf);   // width of a pin's switching law (V)
    parameter real code_width   = 0.05     from (0:inf);   // width of a unit's switching law in the decoded code

    // Reference pin
    parameter real r_iref       = 30e3     from (0:inf);   // input resistance of iref (ohm)
    parameter real i_iref       = 20e-6    from (0:inf);   // iref of the characterisation (A)

    // Trim, in units of the bias mirror
    parameter real trim_base    = 9.0      from (0:inf);
    parameter real trim_bit0    = 1.0      from [0:inf);
    parameter real trim_bit1    = 2.0      from [0:inf);
    parameter real trim_bit2    = 4.0      from [0:inf);

    // Array current at trim 4, base source and unit k (A)
    parameter real i_base       = 27e-6;
    parameter real i_unit1      = 10e-6;
    parameter real i_unit2      = 10e-6;
    parameter real i_unit3      = 10e-6;
    parameter real i_unit4      = 7e-6;
    parameter real i_unit5      = 7e-6;
    parameter real i_unit6      = 7e-6;
    parameter real i_unit7      = 7e-6;
    parameter real i_unit8      = 7e-6;
    parameter real i_unit9      = 7e-6;
    parameter real i_unit10     = 7e-6;
    parameter real i_unit11     = 7e-6;
    parameter real i_unit12     = 7e-6;
    parameter real i_unit13     = 7e-6;
    parameter real i_unit14     = 7e-6;
    parameter real i_unit15     = 7e-6;

    // Ladder at code 15 and R(k-1) - R(k), negative for a segment that opens at code k (ohm)
    parameter real r_base       = 4e3      from (0:inf);
    parameter real r_seg1       = 300;
    parameter real r_seg2       = 300;
    parameter real r_seg3       = 300;
    parameter real r_seg4       = 300;
    parameter real r_seg5       = 300;
    parameter real r_seg6       = 300;
    parameter real r_seg7       = 300;
    parameter real r_seg8       = 300;
    parameter real r_seg9       = 300;
    parameter real r_seg10      = 300;
    parameter real r_seg11      = 300;
    parameter real r_seg12      = 300;
    parameter real r_seg13      = 300;
    parameter real r_seg14      = 300;
    parameter real r_seg15      = 300;

    // Fine current into vvar, a cubic about vfine = 0.6 V whose terms grow with vvar
    parameter real fine_0       = 0.0;                     // A
    parameter real fine_1       = -20e-6;                  // A/V
    parameter real fine_2       = 0.0;                     // A/V2
    parameter real fine_3       = 0.0;                     // A/V3
    parameter real fine_v1      = 0.0;                     // A/V2
    parameter real fine_v2      = 0.0;                     // A/V3
    parameter real fine_v3      = 0.0;                     // A/V4

    // Capacitance from vvar to vdd, c_vvar_0 + c_vvar_1 * vvar (F, F/V)
    parameter real c_vvar_0     = 14e-12   from (0:inf);
    parameter real c_vvar_1     = 0.0;

    // Kick: each line's capacitor, driven from a supply of kick_ratio * scale * i_base * r_base,
    // which stays kick_drop below vdd at least
    parameter real kick_ratio   = 8.0      from [0:inf);
    parameter real kick_drop    = 0.04     from (0:inf);   // V
    parameter real c_kick1      = 0.7e-12  from [0:inf);   // F
    parameter real c_kick2      = 0.7e-12  from [0:inf);
    parameter real c_kick3      = 0.7e-12  from [0:inf);
    parameter real c_kick4      = 0.7e-12  from [0:inf);
    parameter real c_kick5      = 0.7e-12  from [0:inf);
    parameter real c_kick6      = 0.7e-12  from [0:inf);
    parameter real c_kick7      = 0.7e-12  from [0:inf);
    parameter real c_kick8      = 0.7e-12  from [0:inf);
    parameter real c_kick9      = 0.7e-12  from [0:inf);
    parameter real c_kick10     = 0.7e-12  from [0:inf);
    parameter real c_kick11     = 0.7e-12  from [0:inf);
    parameter real c_kick12     = 0.7e-12  from [0:inf);
    parameter real c_kick13     = 0.7e-12  from [0:inf);
    parameter real c_kick14     = 0.7e-12  from [0:inf);
    parameter real c_kick15     = 0.7e-12  from [0:inf);

    // Tank capacitance a side against u = Vtank - vvar, a quartic about 0.8 V (F, F/V^n)
    parameter real c_tank_0     = 1.5e-12  from (0:inf);
    parameter real c_tank_1     = 1.0e-12;
    parameter real c_tank_2     = 0.0;
    parameter real c_tank_3     = 0.0;
    parameter real c_tank_4     = 0.0;
    parameter real u_centre     = 0.8;
    parameter real c_code_0     = 0.0;                     // change a side per band code off the path at one u, from the
    parameter real c_code_1     = 0.0;                     // tail's swing, a quadratic about u_centre (F, F/V, F/V2)
    parameter real c_code_2     = 0.0;

    // The path, the code whose vvar at fine input 0.6 V and trim 4 lies at vvar, a cubic
    parameter real path_centre  = 0.35;                    // V
    parameter real path_0       = 7.5;
    parameter real path_1       = 0.0;                     // 1/V
    parameter real path_2       = 0.0;                     // 1/V2
    parameter real path_3       = 0.0;                     // 1/V3
    parameter real c_common     = 0.2e-12  from (0:inf);   // part of it to vss, for the common mode (F)

    // Varactor charge moved onto vvar by the swing, k_swing(u) * vd^2, a quadratic about u_centre (F/V^n)
    parameter real k_swing_0    = 0.0;
    parameter real k_swing_1    = 0.0;
    parameter real k_swing_2    = 0.0;
    parameter real tau_swing    = 0.3e-9   from (0:inf);   // time constant of the mean square swing (s)

    // Charge that follows the swing within the cycle, k_ripple(u) * (vd^2 less its mean), a line (F/V^n)
    parameter real k_ripple_0   = 0.0;
    parameter real k_ripple_1   = 0.0;

    // Tail current and its limiting voltage
    parameter real tail_code0   = 5.4e-3   from (0:inf);   // tail at code 0 (A)
    parameter real tail_step    = 0.16e-3;                 // tail lost per code (A)
    parameter real tail_share   = 0.375    from [0:1];     // share of the tail that follows iref
    parameter real v_limit_0    = 0.15     from (0:inf);   // tanh voltage at code 0 (V)
    parameter real v_limit_15   = 0.15     from (0:inf);   // tanh voltage at code 15 (V)
    parameter real drive        = 1.0      from (0:inf);   // swing gain of the pair over a plain tanh at code 7.5, from the held runs
    parameter real drive_slope  = 0.0;                     // its change per band code

    // Buffer
    parameter real buffer_gain  = 0.8;                     // follower gain
    parameter real buffer_level = 0.53;                    // follower output, tank at vdd (V)
    parameter real buffer_rout  = 50       from (0:inf);   // follower output resistance (ohm)
    parameter real c_couple     = 400e-15  from (0:inf);   // coupling capacitor (F)

    // Supply current besides the tail and the arrays (A)
    parameter real i_other      = 3.0e-3   from [0:inf);

    // ------------------------------------------------------------------------------
    // Variables
    // ------------------------------------------------------------------------------

    real half, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14, w15;
    real band, code, enable, scale, iref_ratio;
    real i_array, i_dump, r_ladder, x_fine, i_fine, kick_law, kick_top, v_kick;
    real u, du, dv, path, c_side, k_swing, k_ripple, vd, tail, v_limit;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin

        // ------------------------------------------------------------------------------
        // Logic levels
        // ------------------------------------------------------------------------------

        // The decoder's thermometer lines, each gated by en. Unit k turns on
        // from band code k on.
        half   = 0.5 * V(vdd, vss);
        enable = level(V(en, vss), half, v_logic);
        band   = level(V(code0, vss), half, v_logic) + 2 * level(V(code1, vss), half, v_logic)
               + 4 * level(V(code2, vss), half, v_logic) + 8 * level(V(code3, vss), half, v_logic);
        w1  = enable * level(band, 0.5, code_width);
        w2  = enable * level(band, 1.5, code_width);
        w3  = enable * level(band, 2.5, code_width);
        w4  = enable * level(band, 3.5, code_width);
        w5  = enable * level(band, 4.5, code_width);
        w6  = enable * level(band, 5.5, code_width);
        w7  = enable * level(band, 6.5, code_width);
        w8  = enable * level(band, 7.5, code_width);
        w9  = enable * level(band, 8.5, code_width);
        w10 = enable * level(band, 9.5, code_width);
        w11 = enable * level(band, 10.5, code_width);
        w12 = enable * level(band, 11.5, code_width);
        w13 = enable * level(band, 12.5, code_width);
        w14 = enable * level(band, 13.5, code_width);
        w15 = enable * level(band, 14.5, code_width);
        code = w1 + w2 + w3 + w4 + w5 + w6 + w7 + w8 + w9 + w10 + w11 + w12 + w13 + w14 + w15;

        // ------------------------------------------------------------------------------
        // Reference and trim
        // ------------------------------------------------------------------------------

        I(iref, vss) <+ V(iref, vss) / r_iref;
        iref_ratio = V(iref, vss) / r_iref / i_iref;
        scale = iref_ratio
              * (trim_base + trim_bit0 * level(V(trim0, vss), half, v_logic)
                           + trim_bit1 * level(V(trim1, vss), half, v_logic)
                           + trim_bit2 * level(V(trim2, vss), half, v_logic))
              / (trim_base + trim_bit2);

        // ------------------------------------------------------------------------------
        // Varactor bias
        // ------------------------------------------------------------------------------

        // Array current, I(code, trim). Units off the code are dumped to vss.
        i_array = scale * (i_base + w1 * i_unit1 + w2 * i_unit2 + w3 * i_unit3 + w4 * i_unit4
                         + w5 * i_unit5 + w6 * i_unit6 + w7 * i_unit7 + w8 * i_unit8
                         + w9 * i_unit9 + w10 * i_unit10 + w11 * i_unit11 + w12 * i_unit12
                         + w13 * i_unit13 + w14 * i_unit14 + w15 * i_unit15);
        i_dump  = scale * ((1 - w1) * i_unit1 + (1 - w2) * i_unit2 + (1 - w3) * i_unit3
                         + (1 - w4) * i_unit4 + (1 - w5) * i_unit5 + (1 - w6) * i_unit6
                         + (1 - w7) * i_unit7 + (1 - w8) * i_unit8 + (1 - w9) * i_unit9
                         + (1 - w10) * i_unit10 + (1 - w11) * i_unit11 + (1 - w12) * i_unit12
                         + (1 - w13) * i_unit13 + (1 - w14) * i_unit14 + (1 - w15) * i_unit15);

        // Ladder, R(code)
        r_ladder = r_base + (1 - w1) * r_seg1 + (1 - w2) * r_seg2 + (1 - w3) * r_seg3
                 + (1 - w4) * r_seg4 + (1 - w5) * r_seg5 + (1 - w6) * r_seg6
                 + (1 - w7) * r_seg7 + (1 - w8) * r_seg8 + (1 - w9) * r_seg9
                 + (1 - w10) * r_seg10 + (1 - w11) * r_seg11 + (1 - w12) * r_seg12
                 + (1 - w13) * r_seg13 + (1 - w14) * r_seg14 + (1 - w15) * r_seg15;

        // Fine current, I(vfine), whose inputs' drains sit on vvar
        x_fine = V(vfine, vss) - 0.6;
        i_fine = fine_0 + x_fine * (fine_1 + x_fine * (fine_2 + x_fine * fine_3))
               + V(vvar, vss) * x_fine * (fine_v1 + x_fine * (fine_v2 + x_fine * fine_v3));

        // VVAR = R(code) * (I(code, trim) + I(vfine)), with its decoupling
        I(vdd, vvar) <+ i_array;
        I(vdd, vss)  <+ i_dump;
        I(vss, vvar) <+ i_fine;
        I(vvar, vss) <+ V(vvar, vss) / r_ladder;
        I(vdd, vvar) <+ ddt(c_vvar_0 * V(vdd, vvar) - 0.5 * c_vvar_1 * V(vvar, vss) * V(vvar, vss));

        // Each thermometer line that rises lifts its kick capacitor's far
        // plate to the kick supply, which follows the array's I * R and
        // saturates kick_drop below vdd. The capacitors' own load on vvar is
        // in c_vvar. The supply's droop and recovery are left out.
        kick_law = kick_ratio * scale * i_base * r_base;
        kick_top = V(vdd, vss) - kick_drop;
        v_kick   = 0.5 * (kick_law + kick_top - sqrt((kick_law - kick_top) * (kick_law - kick_top) + 1e-4));
        I(vss, vvar) <+ ddt(v_kick * (w1 * c_kick1 + w2 * c_kick2 + w3 * c_kick3 + w4 * c_kick4
                                    + w5 * c_kick5 + w6 * c_kick6 + w7 * c_kick7 + w8 * c_kick8
                                    + w9 * c_kick9 + w10 * c_kick10 + w11 * c_kick11 + w12 * c_kick12
                                    + w13 * c_kick13 + w14 * c_kick14 + w15 * c_kick15));

        // ------------------------------------------------------------------------------
        // Tank
        // ------------------------------------------------------------------------------

        // Each side holds C(u), the large-signal capacitance against the tank's
        // common level less vvar, and a term in the code, whose tail sets the
        // swing that the large-signal capacitance depends on. c_common of it
        // goes to vss and the rest lies between the sides, so the charge stays
        // linear in the swing.
        vd = V(tankp, tankn);
        u  = 0.5 * (V(tankp, vss) + V(tankn, vss)) - V(vvar, vss);
        du = u - u_centre;
        dv = V(vvar, vss) - path_centre;
        path = path_0 + dv * (path_1 + dv * (path_2 + dv * path_3));
        c_side = c_tank_0 + du * (c_tank_1 + du * (c_tank_2 + du * (c_tank_3 + du * c_tank_4)))
               + (code - path) * (c_code_0 + du * (c_code_1 + du * c_code_2));
        I(tankp, tankn) <+ ddt(0.5 * (c_side - c_common) * vd);
        I(tankp, vss)   <+ ddt(c_common * V(tankp, vss));
        I(tankn, vss)   <+ ddt(c_common * V(tankn, vss));

        // The varactors' C(V) is not linear, so their mean charge on vvar
        // shifts with the swing, and vvar relaxes back through R(code). The
        // charge is drawn from vdd, where the coil's centre tap returns it,
        // since the tank's own common mode holds too little capacitance to
        // give it without a large common-mode step.
        k_swing  = k_swing_0 + du * (k_swing_1 + du * k_swing_2);
        k_ripple = k_ripple_0 + k_ripple_1 * du;
        I(swing, vss)   <+ V(swing, vss) - vd * vd + ddt(tau_swing * V(swing, vss));
        I(vdd, vvar)    <+ ddt(k_swing * V(swing, vss) + k_ripple * (vd * vd - V(swing, vss)));

        // Cross-coupled pair, a tanh of the differential voltage on the code's tail
        tail = enable * (tail_code0 - tail_step * code) * (1 - tail_share + tail_share * iref_ratio);
        v_limit = v_limit_0 + (v_limit_15 - v_limit_0) * code / 15;
        I(tankp, vss) <+ 0.5 * tail * (1 - (drive + drive_slope * (code - 7.5)) * tanh(vd / v_limit));
        I(tankn, vss) <+ 0.5 * tail * (1 + (drive + drive_slope * (code - 7.5)) * tanh(vd / v_limit));

        // ------------------------------------------------------------------------------
        // Buffer
        // ------------------------------------------------------------------------------

        I(followp, vss) <+ (V(followp, vss) - enable * (buffer_level + buffer_gain * V(tankp, vdd))) / buffer_rout;
        I(follown, vss) <+ (V(follown, vss) - enable * (buffer_level + buffer_gain * V(tankn, vdd))) / buffer_rout;
        I(followp, outp) <+ ddt(c_couple * V(followp, outp));
        I(follown, outn) <+ ddt(c_couple * V(follown, outn));

        // ------------------------------------------------------------------------------
        // Supply
        // ------------------------------------------------------------------------------

        I(vdd, vss) <+ i_other * enable;

    end

endmodule

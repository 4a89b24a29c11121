// ================================================================================================
// poibias.va   behavioural model of the poibias bias macro
// ================================================================================================
`include "disciplines.vams"
`include "constants.vams"

module poibias(VDD, VSS, PD, IOUT0, IOUT1, IOUT2, IOUT3, RDY, EN0, EN1, EN2, EN3,
               TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
    inout VDD, VSS, PD, IOUT0, IOUT1, IOUT2, IOUT3, RDY, EN0, EN1, EN2, EN3;
    inout TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical VDD, VSS, PD, IOUT0, IOUT1, IOUT2, IOUT3, RDY, EN0, EN1, EN2, EN3;
    electrical TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical lag, share;

    // ---- settled output current (fitted by the model bench at each corner) ----------------------
    parameter real iout_nom  = 20e-6  from (0:inf);     // A, at vdd_nom and temp_nom
    parameter real tc1       = 0.0;                     // 1/K
    parameter real tc2       = 0.0;                     // 1/K^2
    parameter real line      = 0.0;                     // 1/V
    parameter real line_tc   = 0.0;                     // 1/(V K)
    parameter real vdd_nom   = 1.2    from (0:inf);     // V
    parameter real temp_nom  = 27.0;                    // C

    // ---- trim code: the current goes as exp(code_k1 d + code_k2 d^2), d = code - code_nom -------
    parameter real code_nom  = 18.0;
    parameter real code_k1   = 0.0;                     // 1/code
    parameter real code_k2   = 0.0;                     // 1/code^2

    // ---- wake-up -------------------------------------------------------------------------------
    parameter real t_delay   = 50e-9  from (0:inf);     // s, PD falling to the outputs leaving zero
    parameter real tau       = 0.25e-6 from (0:inf);    // s, first-order rise after the delay
    parameter real t_off     = 2e-9   from (0:inf);     // s, outputs and lag node falling in PD

    // ---- ready flag, power-down and supply -----------------------------------------------------
    parameter real rdy_share = 0.95   from (0:1);       // output share of final at which RDY rises
    parameter real i_off     = 1e-9   from [0:inf);     // A, each output with PD high
    parameter real i_overhead = 50e-6 from [0:inf);     // A, supply current less the outputs, at final
    parameter real i_pd      = 50e-9  from [0:inf);     // A, supply current with PD high
    parameter real vdd_min   = 0.9    from (0:inf);     // V, below this the loop is taken as stopped
    parameter real v_knee    = 0.05   from (0:inf);     // V, output compliance knee below VDD
    parameter real r_rdy     = 1e3    from (0:inf);     // ohm, RDY driver

    real vdd, temp_c, dt, dv, run, rate, enable, iset, icomp, rdy, on0, on1, on2, on3, code, dc;

    // Logistic step with width w: 0 well below zero, 1 well above, smooth everywhere.
    analog function real step;
        input x, w;
        real x, w;
        step = 1.0 / (1.0 + exp(-min(max(x / w, -80.0), 80.0)));
    endfunction

    analog begin
        vdd    = V(VDD, VSS);
        temp_c = $temperature - `P_CELSIUS0;
        dt     = temp_c - temp_nom;
        dv     = vdd - vdd_nom;

        // ---- settled current --------------------------------------------------------------------
        code = step(V(TRIM0, VSS) - vdd / 2.0, 0.02) + 2.0 * step(V(TRIM1, VSS) - vdd / 2.0, 0.02)
             + 4.0 * step(V(TRIM2, VSS) - vdd / 2.0, 0.02) + 8.0 * step(V(TRIM3, VSS) - vdd / 2.0, 0.02)
             + 16.0 * step(V(TRIM4, VSS) - vdd / 2.0, 0.02);
        dc = code - code_nom;
        iset = iout_nom * (1.0 + tc1 * dt + tc2 * dt * dt + line * dv + line_tc * dv * dt)
               * exp(code_k1 * dc + code_k2 * dc * dc);

        // ---- state ------------------------------------------------------------------------------
        // run is 1 with PD low and the supply up. The lag node rises through 1 after t_delay and
        // falls in t_off, so a short PD pulse restarts the whole delay, as the clamps do in the
        // macro. Each node rises slowly, falls fast and settles exactly on its target.
        run = step(vdd / 2.0 - V(PD, VSS), 0.02) * step(vdd - vdd_min, 0.01);
        rate = ln(2.0) / t_delay + step(V(lag) - 2.0 * run, 1e-4) / t_off;
        I(lag) <+ ddt(V(lag)) - (2.0 * run - V(lag)) * rate;

        enable = run * step(V(lag) - 1.0, 0.02);
        rate = 1.0 / tau + step(V(share) - enable, 1e-4) / t_off;
        I(share) <+ ddt(V(share)) - (enable - V(share)) * rate;

        // ---- outputs ----------------------------------------------------------------------------
        // A disabled output's current goes to VSS inside the macro, so the supply does not change.
        on0 = step(V(EN0, VSS) - vdd / 2.0, 0.02);
        on1 = step(V(EN1, VSS) - vdd / 2.0, 0.02);
        on2 = step(V(EN2, VSS) - vdd / 2.0, 0.02);
        on3 = step(V(EN3, VSS) - vdd / 2.0, 0.02);
        icomp = tanh((vdd - V(IOUT0, VSS)) / v_knee);
        I(VDD, IOUT0) <+ (V(share) * iset * on0 + i_off) * icomp;
        icomp = tanh((vdd - V(IOUT1, VSS)) / v_knee);
        I(VDD, IOUT1) <+ (V(share) * iset * on1 + i_off) * icomp;
        icomp = tanh((vdd - V(IOUT2, VSS)) / v_knee);
        I(VDD, IOUT2) <+ (V(share) * iset * on2 + i_off) * icomp;
        icomp = tanh((vdd - V(IOUT3, VSS)) / v_knee);
        I(VDD, IOUT3) <+ (V(share) * iset * on3 + i_off) * icomp;
        I(VDD, VSS) <+ V(share) * iset * (4.0 - on0 - on1 - on2 - on3);

        // ---- supply, ready flag -----------------------------------------------------------------
        I(VDD, VSS) <+ i_pd + V(share) * i_overhead * iset / iout_nom;
        rdy = vdd * run * step(V(share) - rdy_share, 0.01);
        I(RDY, VSS) <+ (V(RDY, VSS) - rdy) / r_rdy;
    end
endmodule

// ISFET bench macromodel after Martinoia and Massobrio, "A behavioral macromodel of the ISFET in
// SPICE" (Sensors and Actuators B 62, 1999)

`include "constants.vams"
`include "disciplines.vams"

module isfet(d, g, s, b, ph);
    inout d, g, s, b;
    input ph;
    electrical d, g, s, b, ph;
    electrical sol, surf;

    // electrochemical terms
    parameter real e_ref = 0.205;                      // Ag/AgCl reference electrode (V)
    parameter real chi_sol = 3.0e-3;                   // surface dipole potential of the solvent (V)
    parameter real slope = 52.0e-3 from (0:inf);       // surface potential slope at 298 K (V/pH)
    // The point of zero charge sits at pH 7, inside the range reported for silicon nitride
    // membranes. The surface potential then vanishes at pH 7 at every temperature, so the
    // pH 7 temperature drift comes from the threshold and the MOS terms alone.
    parameter real ph_pzc = 7.0;
    parameter real r_el = 5.0e3 from (0:inf);          // reference electrode and solution (ohm)
    parameter real c_dl = 0.2 from (0:inf);            // Helmholtz and diffuse layer in series (F/m2)

    // MOS terms
    // vth_mos lumps -phi_Si/q - (Q_ox + Q_ss + Q_B)/C_ox + 2 phi_F at tnom. It puts V_G at 1.000 V
    // at pH 7 and 27 C in the transistor CVCC, with S at 0.400 V.
    parameter real vth_mos = 0.2182;
    // tc_vth was set once with the cvcc_dc bench at tt (signoff sim signoff/lugtec.toml cvcc_dc
    // --corner tt --samples 0, Ids 9.99 uA), so that vg_tc_mv_per_c = (V_G(65 C) - V_G(0 C))/65
    // reads +1.420 at pH 7.
    // It is never retuned per corner.
    parameter real tc_vth = 1.0509e-3;                 // (V/K)
    parameter real tnom = 27.0;                        // (C)
    parameter real kp = 20.0e-6 from (0:inf);          // mu0 C_ox (A/V2)
    parameter real c_ox = 3.45e-4 from (0:inf);        // 100 nm oxide equivalent (F/m2)
    // sensing gate 800 um by 20 um: 8.8 uA at Vov near 0.16 V, C_ox about 5.5 pF
    parameter real w = 800.0e-6 from (0:inf);
    parameter real l = 20.0e-6 from (0:inf);
    parameter real n = 1.3 from [1:inf);               // subthreshold slope factor
    parameter real lambda = 0.02 from [0:inf);         // (1/V)
    parameter real c_ov = 0.3e-9 from [0:inf);         // gate overlap per width (F/m)
    parameter real c_j = 0.1e-12 from [0:inf);         // each diffusion to bulk (F)

    real t_k, t_nom_k, ut, beta, psi0, vth, vgs, vds, x_f, x_r, q_f, q_r, ids, area;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0.0)
                softplus = x + ln(1.0 + exp(-x));
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        t_k = $temperature;
        t_nom_k = tnom + `P_CELSIUS0;
        ut = $vt;
        area = w * l;

        // threshold in the Martinoia and Massobrio form
        psi0 = slope * (t_k / 298.0) * (ph_pzc - V(ph));
        vth = e_ref + chi_sol - psi0 + vth_mos + tc_vth * (t_k - t_nom_k);

        // smooth square law, source referenced
        beta = kp * (w / l) * pow(t_k / t_nom_k, -1.5);
        vgs = V(sol, s);
        vds = V(d, s);
        x_f = (vgs - vth) / (2.0 * n * ut);
        x_r = (vgs - vth - n * vds) / (2.0 * n * ut);
        q_f = softplus(x_f);
        q_r = softplus(x_r);
        ids = 2.0 * n * beta * ut * ut * (q_f * q_f - q_r * q_r) * (1.0 + lambda * sqrt(vds * vds + 1.0e-4));
        I(d, s) <+ ids;

        // electrode and solution
        I(g, sol) <+ V(g, sol) / r_el;
        I(g, sol) <+ white_noise(4.0 * `P_K * t_k / r_el, "electrode");

        // double layer in series with the gate oxide, with a leak that only fixes surf at DC
        I(sol, surf) <+ c_dl * area * ddt(V(sol, surf)) + 1.0e-12 * V(sol, surf);
        I(surf, s) <+ c_ox * area * ddt(V(surf, s));

        // overlaps and junctions
        I(sol, d) <+ c_ov * w * ddt(V(sol, d));
        I(sol, s) <+ c_ov * w * ddt(V(sol, s));
        I(d, b) <+ c_j * ddt(V(d, b));
        I(s, b) <+ c_j * ddt(V(s, b));
    end
endmodule

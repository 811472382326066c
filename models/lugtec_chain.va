// Lugtec analog chain as its equations: CVCC gate voltage, pnp divider, trimmed summer, comparator

`include "constants.vams"
`include "disciplines.vams"

module lugtec_chain(vdd, vss, vref, ph, tie, cmp_en, d0, d1, d2, d3, d4, d5, vout, cmp);
    inout vdd, vss, vref;
    input ph, tie, cmp_en, d0, d1, d2, d3, d4, d5;
    output vout, cmp;
    electrical vdd, vss, vref, ph, tie, cmp_en, d0, d1, d2, d3, d4, d5, vout, cmp;

    // The defaults are the model bench's fit at tt (signoff sim signoff/lugtec.toml model --corner tt
    // on 7db9811), so the logic bench and the calibration record see the typical chain.

    // reference ladder taps, as fractions of VREF
    parameter real f_cm = 0.625;                        // VCM, 15 of 24 units
    parameter real f_tc = 0.91667;                      // VTC, 22 of 24 units
    parameter real vref_nom = 1.19773;                      // VREF at which the fitted levels hold (V)
    // current that the chain draws from VREF, ladder, trim string and bias_gen
    parameter real i_vref = 2.27292e-05;                    // at 25 C (A)
    parameter real i_vref_tc = -1.11321e-08;                     // (A/C)

    // CVCC gate voltage V_G (REFE) at the held Vds and Ids
    parameter real vg_7 = 0.997057;                          // at pH 7, 25 C (V)
    parameter real vg_tc = 0.00142469;                    // (V/C)
    parameter real vg_tc2 = -4.41232e-07;                        // (V/C2)
    parameter real vg_slope = 0.0520253;                  // at 298.15 K (V/pH)
    parameter real vg_vref = 0.41313;                    // dV_G/dVREF, the source follows VSREF
    // gate amplifier output span: V_G stops here however far the pH goes
    parameter real vg_min = 0.0156544;
    parameter real vg_max = 1.78267;

    // pnp divider, V_T at the VT pin with the summer in run mode
    parameter real vt_25 = 0.620782;                        // (V)
    parameter real vt_tc = -0.00102237;                    // (V/C)
    parameter real vt_tc2 = -3.97875e-07;                        // (V/C2)

    // summer path gains (Rf over each input's resistance) and output offset
    parameter real gain_g = 0.999257;                        // REFE through Ri
    parameter real gain_t = 1.37502;                       // VT pin through Rt
    parameter real gain_trim = 0.277417;                    // VTRIM through Rtrim and the tap resistance
    parameter real gain_tc = 0.25;                      // VTC through Rtc
    parameter real vos_sum = -0.000558655;                       // output offset, the same in run and tie (V)
    parameter real vos_tc = -4.8666e-06;                        // its drift from 25 C (V/C)
    parameter real vos_tc2 = 6.60369e-08;                       // (V/C2)
    parameter real vout_min = 0.00575886;                     // output stage range (V)
    parameter real vout_max = 1.6583;
    // Closed-loop settling, slower than the 0.18 us of the transistor chain (887 kHz output
    // bandwidth at tt, make datasheet), so the logic bench sees a slow chain.
    parameter real tau_out = 0.5e-6 from (0:inf);       // (s)

    // trim DAC level seen by the summer, as a fraction of VREF: mid code, step and bow
    parameter real trim_mid = 0.361145;
    parameter real trim_step = 0.00224654;
    parameter real trim_bow = -1.25754e-06;
    parameter real trim_tc = 1.07917e-05;                       // drift of every level from 25 C (1/C)

    // comparator: VOUT against VCM
    parameter real vos_cmp = 0.0;                       // input offset (V)
    parameter real cmp_width = 50.0e-6 from (0:inf);    // input that swings the output half way (V)

    real dt, vcm, vtc, vg, vt, code, vtrim, tie_on, vg_in, vt_in, target, vdd_v;

    // logic level of a pin against half the supply
    analog function real level;
        input v, supply;
        real v, supply;
        begin
            level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / 0.02));
        end
    endfunction

    // smooth limit of x to lo..hi, the corners rounded over w
    analog function real limit;
        input x, lo, hi, w;
        real x, lo, hi, w, upper;
        begin
            upper = 0.5 * (x + hi - sqrt((x - hi) * (x - hi) + w * w));
            limit = 0.5 * (upper + lo + sqrt((upper - lo) * (upper - lo) + w * w));
        end
    endfunction

    analog begin
        dt = $temperature - 298.15;
        vdd_v = V(vdd, vss);
        I(vref, vss) <+ i_vref + i_vref_tc * dt;

        // references
        vcm = f_cm * V(vref, vss);
        vtc = f_tc * V(vref, vss);

        // sensor voltages
        vg = vg_7 + vg_vref * (V(vref, vss) - vref_nom) + vg_tc * dt + vg_tc2 * dt * dt
             + vg_slope * ($temperature / 298.15) * (V(ph, vss) - 7.0);
        vg = limit(vg, vg_min, vg_max, 5.0e-3);
        vt = vt_25 + vt_tc * dt + vt_tc2 * dt * dt;

        // trim code and level
        code = level(V(d0, vss), vdd_v) + 2.0 * level(V(d1, vss), vdd_v)
               + 4.0 * level(V(d2, vss), vdd_v) + 8.0 * level(V(d3, vss), vdd_v)
               + 16.0 * level(V(d4, vss), vdd_v) + 32.0 * level(V(d5, vss), vdd_v);
        vtrim = V(vref, vss) * (trim_mid + trim_step * (code - 32.0)
                                + trim_bow * (code - 32.0) * (code - 32.0) + trim_tc * dt);

        // In tie both sensor paths come from VCM and add nothing to the output.
        tie_on = level(V(tie, vss), vdd_v);
        vg_in = vg + tie_on * (vcm - vg);
        vt_in = vt + tie_on * (vcm - vt);

        // inverting summer about VCM
        target = vcm + gain_g * (vcm - vg_in) + gain_t * (vcm - vt_in)
                 + gain_trim * (vcm - vtrim) + gain_tc * (vcm - vtc)
                 + vos_sum + vos_tc * dt + vos_tc2 * dt * dt;
        target = limit(target, vout_min, vout_max, 5.0e-3);
        V(vout, vss) <+ target - tau_out * ddt(V(vout, vss));

        // comparator, high while VOUT is above VCM; low when disabled
        V(cmp, vss) <+ vdd_v * level(V(cmp_en, vss), vdd_v)
                       * 0.5 * (1.0 + tanh((V(vout, vss) - vcm - vos_cmp) / cmp_width));
    end
endmodule

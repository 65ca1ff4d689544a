// -----------------------------------------------------------------------------
// kq_osc.va -- behavioural model of the kaza-quad oscillator
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kq_osc(iref, en, code5, code4, code3, code2, code1, code0, iout, qout, vdd, vss);

    inout iref, en, code5, code4, code3, code2, code1, code0, iout, qout, vdd, vss;
    electrical iref, en, code5, code4, code3, code2, code1, code0, iout, qout, vdd, vss;

    // Section A nodes
    electrical a_in, a_p, a_n, a_pf, a_nf, a_zn, a_y;
    // Section B nodes
    electrical b_in, b_p, b_n, b_pf, b_nf, b_zn, b_y;
    // Amplitude loop integrator and control voltage
    electrical vint, vctl;

    branch (a_pf, vss) a_lp;
    branch (a_nf, vss) a_ln;
    branch (b_pf, vss) b_lp;
    branch (b_nf, vss) b_ln;

    // -------------------------------------------------------------------------
    // Section A parameters
    // -------------------------------------------------------------------------
    // Set by the fit in kaza_quad/model.py for each temperature and supply.
    parameter real a_k     = -1.0      from [-10:10];         // current gain at unity loop gain
    parameter real a_tau   = 20e-9     from [0:1e-6];         // pair and output mirror pole
    parameter real a_tn    = 10e-9     from [0:1e-6];         // n mirror pole
    parameter real a_go    = 0         from [-1e-4:1e-4];     // output conductance at the next input
    parameter real a_r     = 16e3      from (0:inf);
    parameter real a_rf    = 200       from (0:inf);          // FVF input at p and n
    parameter real a_lf    = 6e-6      from [0:1e-3];
    parameter real a_coff  = 4e-15     from [-1e-13:1e-13];   // to vss per open bank unit
    parameter real a_c0    = 6.6e-12   from (0:inf);
    parameter real a_cb0   = 8e-14     from [0:inf);          // bit weights
    parameter real a_cb1   = 1.6e-13   from [0:inf);
    parameter real a_cb2   = 3.2e-13   from [0:inf);
    parameter real a_cb3   = 6.4e-13   from [0:inf);
    parameter real a_cb4   = 1.28e-12  from [0:inf);
    parameter real a_cb5   = 2.56e-12  from [0:inf);
    parameter real a_x01   = 0         from [-1e-12:1e-12];   // bank net coupling, bits i and j, one of them on
    parameter real a_x02   = 0         from [-1e-12:1e-12];
    parameter real a_x03   = 0         from [-1e-12:1e-12];
    parameter real a_x04   = 0         from [-1e-12:1e-12];
    parameter real a_x05   = 0         from [-1e-12:1e-12];
    parameter real a_x12   = 0         from [-1e-12:1e-12];
    parameter real a_x13   = 0         from [-1e-12:1e-12];
    parameter real a_x14   = 0         from [-1e-12:1e-12];
    parameter real a_x15   = 0         from [-1e-12:1e-12];
    parameter real a_x23   = 0         from [-1e-12:1e-12];
    parameter real a_x24   = 0         from [-1e-12:1e-12];
    parameter real a_x25   = 0         from [-1e-12:1e-12];
    parameter real a_x34   = 0         from [-1e-12:1e-12];
    parameter real a_x35   = 0         from [-1e-12:1e-12];
    parameter real a_x45   = 0         from [-1e-12:1e-12];

    // -------------------------------------------------------------------------
    // Section B parameters
    // -------------------------------------------------------------------------
    parameter real b_k     = 1.0       from [-10:10];
    parameter real b_tau   = 20e-9     from [0:1e-6];
    parameter real b_tn    = 10e-9     from [0:1e-6];
    parameter real b_go    = 0         from [-1e-4:1e-4];
    parameter real b_r     = 16e3      from (0:inf);
    parameter real b_rf    = 200       from (0:inf);
    parameter real b_lf    = 6e-6      from [0:1e-3];
    parameter real b_coff  = 4e-15     from [-1e-13:1e-13];
    parameter real b_c0    = 6.6e-12   from (0:inf);
    parameter real b_cb0   = 8e-14     from [0:inf);
    parameter real b_cb1   = 1.6e-13   from [0:inf);
    parameter real b_cb2   = 3.2e-13   from [0:inf);
    parameter real b_cb3   = 6.4e-13   from [0:inf);
    parameter real b_cb4   = 1.28e-12  from [0:inf);
    parameter real b_cb5   = 2.56e-12  from [0:inf);
    parameter real b_x01   = 0         from [-1e-12:1e-12];
    parameter real b_x02   = 0         from [-1e-12:1e-12];
    parameter real b_x03   = 0         from [-1e-12:1e-12];
    parameter real b_x04   = 0         from [-1e-12:1e-12];
    parameter real b_x05   = 0         from [-1e-12:1e-12];
    parameter real b_x12   = 0         from [-1e-12:1e-12];
    parameter real b_x13   = 0         from [-1e-12:1e-12];
    parameter real b_x14   = 0         from [-1e-12:1e-12];
    parameter real b_x15   = 0         from [-1e-12:1e-12];
    parameter real b_x23   = 0         from [-1e-12:1e-12];
    parameter real b_x24   = 0         from [-1e-12:1e-12];
    parameter real b_x25   = 0         from [-1e-12:1e-12];
    parameter real b_x34   = 0         from [-1e-12:1e-12];
    parameter real b_x35   = 0         from [-1e-12:1e-12];
    parameter real b_x45   = 0         from [-1e-12:1e-12];

    // -------------------------------------------------------------------------
    // Amplitude loop, pins and supply
    // -------------------------------------------------------------------------
    // These are not fitted. The loop values settle the envelope within 1 uA
    // of 50 uA about 12 us after enable, with a 30 % overshoot.
    parameter real amp_set  = 10e-6    from (0:inf);     // loop current at the set point, 10 uA reference
    parameter real iref_nom = 10e-6    from (0:inf);
    parameter real r_iref   = 50e3     from (0:inf);     // reference input, 0.5 V at 10 uA
    parameter real k_det    = 1e4      from (0:inf);     // detector, V per A of envelope
    parameter real gm_ota   = 2.5e-6   from (0:inf);
    parameter real c_int    = 2e-12    from (0:inf);
    parameter real r_zero   = 2e6      from [0:inf);     // series resistor of the integrator
    parameter real vctl_one = 0.55     from (0:inf);     // vctl at unity loop gain
    parameter real gain_pre = 1.035    from [0:inf);     // loop gain preset while en is low
    parameter real r_hold   = 1e3      from (0:inf);
    parameter real gain_max = 2        from (0:inf);     // vctl clamp, as a loop gain
    parameter real out_gain = 5        from (0:inf);     // xo over x+
    parameter real c_kick   = 100e-15  from [0:inf);     // enable edge into section A
    parameter real idd_on   = 0.73e-3  from [0:inf);     // supply current while enabled, tt
    parameter real v_smooth = 20e-3    from (0:inf);
    parameter real r_unit   = 1e3      from (0:inf);     // scale of the current-carrying nodes

    real vsup, on, bit0, bit1, bit2, bit3, bit4, bit5, code;
    real a_c, b_c, a_cp, b_cp;
    real a_iz, b_iz, gain, a_x, b_x, envelope, iset, error, over, under;

    analog begin

        // ---------------------------------------------------------------------
        // Logic inputs
        // ---------------------------------------------------------------------
        vsup = V(vdd, vss);
        on   = 0.5 * (1 + tanh((V(en, vss)    - 0.5 * vsup) / v_smooth));
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - 0.5 * vsup) / v_smooth));
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - 0.5 * vsup) / v_smooth));
        bit2 = 0.5 * (1 + tanh((V(code2, vss) - 0.5 * vsup) / v_smooth));
        bit3 = 0.5 * (1 + tanh((V(code3, vss) - 0.5 * vsup) / v_smooth));
        bit4 = 0.5 * (1 + tanh((V(code4, vss) - 0.5 * vsup) / v_smooth));
        bit5 = 0.5 * (1 + tanh((V(code5, vss) - 0.5 * vsup) / v_smooth));
        code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5;

        // ---------------------------------------------------------------------
        // Capacitor banks
        // ---------------------------------------------------------------------
        a_c  = a_c0
               + a_cb0 * bit0
               + a_cb1 * bit1
               + a_cb2 * bit2
               + a_cb3 * bit3
               + a_cb4 * bit4
               + a_cb5 * bit5
               + a_x01 * (bit0 + bit1 - 2 * bit0 * bit1)
               + a_x02 * (bit0 + bit2 - 2 * bit0 * bit2)
               + a_x03 * (bit0 + bit3 - 2 * bit0 * bit3)
               + a_x04 * (bit0 + bit4 - 2 * bit0 * bit4)
               + a_x05 * (bit0 + bit5 - 2 * bit0 * bit5)
               + a_x12 * (bit1 + bit2 - 2 * bit1 * bit2)
               + a_x13 * (bit1 + bit3 - 2 * bit1 * bit3)
               + a_x14 * (bit1 + bit4 - 2 * bit1 * bit4)
               + a_x15 * (bit1 + bit5 - 2 * bit1 * bit5)
               + a_x23 * (bit2 + bit3 - 2 * bit2 * bit3)
               + a_x24 * (bit2 + bit4 - 2 * bit2 * bit4)
               + a_x25 * (bit2 + bit5 - 2 * bit2 * bit5)
               + a_x34 * (bit3 + bit4 - 2 * bit3 * bit4)
               + a_x35 * (bit3 + bit5 - 2 * bit3 * bit5)
               + a_x45 * (bit4 + bit5 - 2 * bit4 * bit5);
        b_c  = b_c0
               + b_cb0 * bit0
               + b_cb1 * bit1
               + b_cb2 * bit2
               + b_cb3 * bit3
               + b_cb4 * bit4
               + b_cb5 * bit5
               + b_x01 * (bit0 + bit1 - 2 * bit0 * bit1)
               + b_x02 * (bit0 + bit2 - 2 * bit0 * bit2)
               + b_x03 * (bit0 + bit3 - 2 * bit0 * bit3)
               + b_x04 * (bit0 + bit4 - 2 * bit0 * bit4)
               + b_x05 * (bit0 + bit5 - 2 * bit0 * bit5)
               + b_x12 * (bit1 + bit2 - 2 * bit1 * bit2)
               + b_x13 * (bit1 + bit3 - 2 * bit1 * bit3)
               + b_x14 * (bit1 + bit4 - 2 * bit1 * bit4)
               + b_x15 * (bit1 + bit5 - 2 * bit1 * bit5)
               + b_x23 * (bit2 + bit3 - 2 * bit2 * bit3)
               + b_x24 * (bit2 + bit4 - 2 * bit2 * bit4)
               + b_x25 * (bit2 + bit5 - 2 * bit2 * bit5)
               + b_x34 * (bit3 + bit4 - 2 * bit3 * bit4)
               + b_x35 * (bit3 + bit5 - 2 * bit3 * bit5)
               + b_x45 * (bit4 + bit5 - 2 * bit4 * bit5);
        a_cp = a_coff * (63 - code);
        b_cp = b_coff * (63 - code);

        // ---------------------------------------------------------------------
        // Section A
        // ---------------------------------------------------------------------
        I(a_in, a_p)   <+ V(a_in, a_p) / a_r;
        I(a_in, a_n)   <+ ddt(a_c * V(a_in, a_n));
        I(a_in, vss)   <+ ddt(a_cp * V(a_in, vss));
        I(a_p, a_pf)   <+ V(a_p, a_pf) / a_rf;
        V(a_lp)        <+ a_lf * ddt(I(a_lp));
        I(a_n, a_nf)   <+ V(a_n, a_nf) / a_rf;
        V(a_ln)        <+ a_lf * ddt(I(a_ln));

        // In through the n mirror, then Iz = In - Ip through the pair's pole
        I(a_zn, vss)   <+ V(a_zn, vss) / r_unit + ddt(a_tn * V(a_zn, vss) / r_unit) - I(a_ln);
        a_iz = V(a_zn, vss) / r_unit - I(a_lp);
        I(a_y, vss)    <+ V(a_y, vss) / r_unit + ddt(a_tau * V(a_y, vss) / r_unit) - a_iz;

        // ---------------------------------------------------------------------
        // Section B
        // ---------------------------------------------------------------------
        I(b_in, b_p)   <+ V(b_in, b_p) / b_r;
        I(b_in, b_n)   <+ ddt(b_c * V(b_in, b_n));
        I(b_in, vss)   <+ ddt(b_cp * V(b_in, vss));
        I(b_p, b_pf)   <+ V(b_p, b_pf) / b_rf;
        V(b_lp)        <+ b_lf * ddt(I(b_lp));
        I(b_n, b_nf)   <+ V(b_n, b_nf) / b_rf;
        V(b_ln)        <+ b_lf * ddt(I(b_ln));

        I(b_zn, vss)   <+ V(b_zn, vss) / r_unit + ddt(b_tn * V(b_zn, vss) / r_unit) - I(b_ln);
        b_iz = V(b_zn, vss) / r_unit - I(b_lp);
        I(b_y, vss)    <+ V(b_y, vss) / r_unit + ddt(b_tau * V(b_y, vss) / r_unit) - b_iz;

        // ---------------------------------------------------------------------
        // Loop
        // ---------------------------------------------------------------------
        // Both pair tails follow vctl, so one gain scales both sections.
        gain = V(vctl, vss) / vctl_one;
        a_x  = on * gain * a_k * V(a_y, vss) / r_unit;
        b_x  = on * gain * b_k * V(b_y, vss) / r_unit;
        I(b_in, vss)   <+ -a_x + a_go * V(b_in, vss);
        I(a_in, vss)   <+ -b_x + b_go * V(a_in, vss);

        // The enable edge couples a small charge into section A, so start-up
        // never waits on numerical noise.
        I(a_in, vss)   <+ -c_kick * ddt(V(en, vss));

        // ---------------------------------------------------------------------
        // Amplitude loop
        // ---------------------------------------------------------------------
        // The two section outputs are in quadrature, so their envelope needs no
        // peak hold.
        I(iref, vss)   <+ V(iref, vss) / r_iref;
        iset     = amp_set * V(iref, vss) / (r_iref * iref_nom);
        envelope = sqrt(a_x * a_x + b_x * b_x + 1e-24);
        error    = k_det * (iset - envelope);
        I(vint, vss)   <+ ddt(c_int * V(vint, vss)) - on * gm_ota * error
                          + (1 - on) * (V(vint, vss) - gain_pre * vctl_one) / r_hold;
        I(vctl, vss)   <+ (V(vctl, vss) - V(vint, vss) - on * r_zero * gm_ota * error) / r_unit;

        // Soft clamps hold vint between 0 and gain_max times vctl_one. Without
        // them the integrator has no operating point while en is high and the
        // loop is silent.
        over = V(vint, vss) - gain_max * vctl_one;
        under = -V(vint, vss);
        I(vint, vss)   <+ (max(over, 0) + v_smooth * ln(1 + exp(-abs(over) / v_smooth))
                           - max(under, 0) - v_smooth * ln(1 + exp(-abs(under) / v_smooth))) / r_hold;

        // ---------------------------------------------------------------------
        // Outputs and supply
        // ---------------------------------------------------------------------
        I(iout, vss)   <+ -out_gain * a_x;
        I(qout, vss)   <+ out_gain * b_x;
        I(vdd, vss)    <+ on * idd_on;

    end

endmodule

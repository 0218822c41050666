// =============================================================================
// lo_doubler.va      behavioural model of the quadrature LO doubler
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

// Smooth step from 0 to 1 as x passes 0
`define step(x) (0.5 * (1 + tanh(x)))

module lo_doubler(VDD, VSS, IN_IP, IN_IN, IN_QP, IN_QN, LO_IP, LO_IN, LO_QP, LO_QN,
                  EN, TRIM2, TRIM1, TRIM0, IREF);
    inout VDD, VSS, IN_IP, IN_IN, IN_QP, IN_QN, LO_IP, LO_IN, LO_QP, LO_QN;
    inout EN, TRIM2, TRIM1, TRIM0, IREF;
    electrical VDD, VSS, IN_IP, IN_IN, IN_QP, IN_QN, LO_IP, LO_IN, LO_QP, LO_QN;
    electrical EN, TRIM2, TRIM1, TRIM0, IREF;

    // Settling states, one volt for settled
    electrical front_timer, front, late_timer, late;

    // Input port, per side to VSS at 13 GHz
    parameter real r_in        = 100     from (0:inf);
    parameter real c_in        = 0       from [-1e-12:1e-12];

    // Conversion: pad to buffer13 collector, collector to open core tank
    parameter real gain13      = 1.0     from (0:inf);
    parameter real conversion  = 1.0     from (0:inf);

    // Core and tank source impedance per side at 26 GHz
    parameter real r_core      = 30      from [0:inf);
    parameter real x_core      = 0;

    // buffer26 per trim code: tank-to-pin gain and input admittance
    parameter real gain26_0    = 10      from (0:inf);
    parameter real gain26_1    = 10      from (0:inf);
    parameter real gain26_2    = 10      from (0:inf);
    parameter real gain26_3    = 10      from (0:inf);
    parameter real gain26_4    = 10      from (0:inf);
    parameter real gain26_5    = 10      from (0:inf);
    parameter real gain26_6    = 10      from (0:inf);
    parameter real gain26_7    = 10      from (0:inf);
    parameter real g26_0       = 0       from [0:inf);
    parameter real g26_1       = 0       from [0:inf);
    parameter real g26_2       = 0       from [0:inf);
    parameter real g26_3       = 0       from [0:inf);
    parameter real g26_4       = 0       from [0:inf);
    parameter real g26_5       = 0       from [0:inf);
    parameter real g26_6       = 0       from [0:inf);
    parameter real g26_7       = 0       from [0:inf);
    parameter real c26_0       = 0       from [0:inf);
    parameter real c26_1       = 0       from [0:inf);
    parameter real c26_2       = 0       from [0:inf);
    parameter real c26_3       = 0       from [0:inf);
    parameter real c26_4       = 0       from [0:inf);
    parameter real c26_5       = 0       from [0:inf);
    parameter real c26_6       = 0       from [0:inf);
    parameter real c26_7       = 0       from [0:inf);

    // I/Q error budget and 13 GHz feedthrough, collector to LO pin
    parameter real gain_error  = 0       from (-1:inf);
    parameter real phase_error = 0;
    parameter real feedthrough = 0       from [0:inf);

    // buffer26 gain change per volt of supply, about the fitting supply
    parameter real supply_gain = 0;
    parameter real v_fit       = 1.2     from (0:inf);

    // buffer26 output compression, single-ended amplitude at -3 dB
    parameter real a_sat       = 10      from (0:inf);

    // LO pin level below VDD
    parameter real lo_drop     = 0;

    // Supply current and reference pin
    parameter real i_off       = 0       from [0:inf);
    parameter real i_bias      = 0       from [0:inf);
    parameter real i_front     = 0       from [0:inf);
    parameter real i_late      = 0       from [0:inf);
    parameter real r_iref      = 20e3    from (0:inf);

    // Wake-up: buffer13 and core, then buffer26, each a delay and a lag,
    // and the time constant at which each delay is undone with EN low
    parameter real t_front     = 3e-9    from (0:inf);
    parameter real tau_front   = 0.5e-9  from (0:inf);
    parameter real reset_front = 1e-9    from (0:inf);
    parameter real t_late      = 5e-9    from (0:inf);
    parameter real tau_late    = 0.5e-9  from (0:inf);
    parameter real reset_late  = 1e-9    from (0:inf);
    parameter real v_logic     = 0.6     from (0:inf);
    parameter real v_edge      = 0.02    from (0:inf);

    real vdd, enable, b2, b1, b0, front_on, late_on;
    real w0, w1, w2, w3, w4, w5, w6, w7;
    real gain26, g26, b26, load_re, load_im, load;
    real col_i, col_q, tank_i, tank_q, lo_i, lo_q, envelope, theta;
    real linear, compression;

    analog begin
        vdd = V(VDD, VSS);

        // Enable and trim bits. The threshold is a fixed level, because
        // one that follows VDD couples the supply current to the supply.
        enable = `step((V(EN, VSS) - v_logic) / v_edge);
        b2 = `step((V(TRIM2, VSS) - v_logic) / v_edge);
        b1 = `step((V(TRIM1, VSS) - v_logic) / v_edge);
        b0 = `step((V(TRIM0, VSS) - v_logic) / v_edge);

        // Code weights
        w0 = (1 - b2) * (1 - b1) * (1 - b0);
        w1 = (1 - b2) * (1 - b1) * b0;
        w2 = (1 - b2) * b1 * (1 - b0);
        w3 = (1 - b2) * b1 * b0;
        w4 = b2 * (1 - b1) * (1 - b0);
        w5 = b2 * (1 - b1) * b0;
        w6 = b2 * b1 * (1 - b0);
        w7 = b2 * b1 * b0;
        gain26 = (w0*gain26_0 + w1*gain26_1 + w2*gain26_2 + w3*gain26_3
                + w4*gain26_4 + w5*gain26_5 + w6*gain26_6 + w7*gain26_7)
               * (1 + supply_gain * (vdd - v_fit));
        g26 = w0*g26_0 + w1*g26_1 + w2*g26_2 + w3*g26_3
            + w4*g26_4 + w5*g26_5 + w6*g26_6 + w7*g26_7;
        b26 = 2 * `M_PI * 26e9 * (w0*c26_0 + w1*c26_1 + w2*c26_2 + w3*c26_3
                                 + w4*c26_4 + w5*c26_5 + w6*c26_6 + w7*c26_7);

        // Tank loaded by buffer26: |1 + Z_core Y_26|
        load_re = 1 + r_core * g26 - x_core * b26;
        load_im = r_core * b26 + x_core * g26;
        load = sqrt(load_re * load_re + load_im * load_im);

        // Settling. Each delay is an RC timer that charges with EN high and
        // crosses half way after t_front or t_late. The lag follows the
        // timer's crossing gated by EN, so it ends at once with EN.
        I(front_timer) <+ ddt(t_front / ln(2) * V(front_timer)) - enable * (1 - V(front_timer))
                          + (1 - enable) * V(front_timer) * t_front / ln(2) / reset_front;
        front_on = enable * `step((V(front_timer) - 0.5) / 0.02);
        I(front) <+ V(front) - front_on;
        I(front) <+ ddt(tau_front * V(front));
        I(late_timer) <+ ddt(t_late / ln(2) * V(late_timer)) - enable * (1 - V(late_timer))
                         + (1 - enable) * V(late_timer) * t_late / ln(2) / reset_late;
        late_on = enable * `step((V(late_timer) - 0.5) / 0.02);
        I(late) <+ V(late) - late_on;
        I(late) <+ ddt(tau_late * V(late));
        envelope = V(front) * V(late);

        // Input ports
        I(IN_IP, VSS) <+ V(IN_IP, VSS) / r_in + ddt(c_in * V(IN_IP, VSS));
        I(IN_IN, VSS) <+ V(IN_IN, VSS) / r_in + ddt(c_in * V(IN_IN, VSS));
        I(IN_QP, VSS) <+ V(IN_QP, VSS) / r_in + ddt(c_in * V(IN_QP, VSS));
        I(IN_QN, VSS) <+ V(IN_QN, VSS) / r_in + ddt(c_in * V(IN_QN, VSS));

        // Doubling: I*I - Q*Q gives cos 2wt, 2*I*Q gives sin 2wt
        col_i = gain13 * 0.5 * V(IN_IP, IN_IN);
        col_q = gain13 * 0.5 * V(IN_QP, IN_QN);
        tank_i = conversion * (col_i * col_i - col_q * col_q) / load;
        tank_q = conversion * 2 * col_i * col_q / load;

        // Compression on the output amplitude. The I and Q tank levels are
        // in quadrature, so their root sum of squares is the amplitude itself
        // and no filter is needed.
        linear = gain26 * sqrt(tank_i * tank_i + tank_q * tank_q + 1e-18);
        compression = 1 / sqrt(1 + (linear / a_sat) * (linear / a_sat));

        // Q path with the error budget, Q lagging I by 90 deg plus phase_error
        theta = phase_error * `M_PI / 180;
        lo_i = envelope * compression * gain26 * tank_i;
        lo_q = envelope * compression * gain26 * (1 + gain_error) * (tank_q * cos(theta) - tank_i * sin(theta));

        // LO pins
        V(LO_IP, VSS) <+ vdd - lo_drop + lo_i + envelope * feedthrough * col_i;
        V(LO_IN, VSS) <+ vdd - lo_drop - lo_i + envelope * feedthrough * col_i;
        V(LO_QP, VSS) <+ vdd - lo_drop + lo_q + envelope * feedthrough * col_q;
        V(LO_QN, VSS) <+ vdd - lo_drop - lo_q + envelope * feedthrough * col_q;

        // Supply and reference
        I(VDD, VSS) <+ i_off + i_bias * enable + i_front * V(front) + i_late * V(late);
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
    end
endmodule

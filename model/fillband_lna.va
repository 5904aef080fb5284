`include "constants.vams"
`include "disciplines.vams"

module fillband_lna(in, out);
    inout in, out;
    electrical in, out;
    electrical noise, lp1, bp1, lp2, bp2;

    // PORTS
    (* type="instance" *) parameter real zport = 50 from (0:inf);

    // POLE PAIRS
    (* type="instance" *) parameter real f1 = 1e9 from (0:inf);        // Hz
    (* type="instance" *) parameter real q1 = 0.5 from (0:inf);
    (* type="instance" *) parameter real f2 = 1e9 from (0:inf);        // Hz
    (* type="instance" *) parameter real q2 = 0.5 from (0:inf);

    // NUMERATORS: WEIGHTS OF EACH SECTION'S LOW-, BAND- AND HIGH-PASS OUTPUT
    (* type="instance" *) parameter real n1_0 = 1;
    (* type="instance" *) parameter real n1_1 = 0;
    (* type="instance" *) parameter real n1_2 = 0;
    (* type="instance" *) parameter real n2_0 = 1;
    (* type="instance" *) parameter real n2_1 = 0;
    (* type="instance" *) parameter real n2_2 = 0;

    // NOISE AND DISTORTION
    (* type="instance" *) parameter real en = 0 from [0:inf);          // V/sqrt(Hz)
    (* type="instance" *) parameter real c3 = 0;                       // 1/V^2

    real w1, w2, u, hp1, x2, hp2, y;

    analog begin
        w1 = `M_TWO_PI * f1;
        w2 = `M_TWO_PI * f2;

        I(in) <+ V(in) / zport;                                      // input termination

        I(noise) <+ V(noise);                                        // input noise voltage
        I(noise) <+ white_noise(en * en, "input");

        u = V(in) - c3 * V(in) * V(in) * V(in) + V(noise);           // cubic

        hp1 = u - V(lp1) - V(bp1) / q1;                              // section 1 high-pass
        I(lp1) <+ ddt(V(lp1)) / w1 - V(bp1);                         // section 1 low-pass state
        I(bp1) <+ ddt(V(bp1)) / w1 - hp1;                            // section 1 band-pass state
        x2 = n1_0 * V(lp1) + n1_1 * V(bp1) + n1_2 * hp1;             // section 1 numerator

        hp2 = x2 - V(lp2) - V(bp2) / q2;                             // section 2 high-pass
        I(lp2) <+ ddt(V(lp2)) / w2 - V(bp2);                         // section 2 low-pass state
        I(bp2) <+ ddt(V(bp2)) / w2 - hp2;                            // section 2 band-pass state
        y = n2_0 * V(lp2) + n2_1 * V(bp2) + n2_2 * hp2;              // section 2 numerator

        I(out) <+ (V(out) - 2 * y) / zport;                          // output source behind zport
    end
endmodule

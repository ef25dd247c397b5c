`include "constants.vams"
`include "disciplines.vams"

// Smooth weight of a code pin, 1 for a pin at VDD and 0 for a pin at VSS
`define WEIGHT(pin) (0.5 * (1 + tanh((V(pin, VSS) - 0.5 * V(VDD, VSS)) / code_width)))

// One ladder section: leg of two units from the series node to the switch
// node, and the switch to VREFH or VREFL by the pin's weight
`define SECTION(pin, n, s, r_leg, ron_h, ron_l) \
    weight = `WEIGHT(pin); \
    I(n, s) <+ V(n, s) / r_leg; \
    I(s, VREFH) <+ weight * V(s, VREFH) / ron_h; \
    I(s, VREFL) <+ (1 - weight) * V(s, VREFL) / ron_l;

module venbia(VDDH, VDD, VSS, VREFH, VREFL, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7,
              HALF, CMP_CLK, CMP, TARGET, OUT);
    inout VDDH, VDD, VSS, VREFH, VREFL, CMP, OUT;
    input CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7, HALF, CMP_CLK, TARGET;
    electrical VDDH, VDD, VSS, VREFH, VREFL, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7;
    electrical HALF, CMP_CLK, CMP, TARGET, OUT;
    electrical st, n0, n1, n2, n3, n4, n5, n6, n7, n8, s0, s1, s2, s3, s4, s5, s6, s7, s8;
    electrical vlad, tap, first, second;

    // LADDER
    parameter real code_width = 0.02 from (0:inf);         // V, pin level to switch weight
    parameter real r_term = 40e3 from (0:inf);             // two units, LSB end
    parameter real ron_term = 80 from (0:inf);             // dummy switch to VREFL
    parameter real r_series0 = 20e3 from (0:inf);
    parameter real r_series1 = 20e3 from (0:inf);
    parameter real r_series2 = 20e3 from (0:inf);
    parameter real r_series3 = 20e3 from (0:inf);
    parameter real r_series4 = 20e3 from (0:inf);
    parameter real r_series5 = 20e3 from (0:inf);
    parameter real r_series6 = 20e3 from (0:inf);
    parameter real r_series7 = 20e3 from (0:inf);
    parameter real r_leg0 = 40e3 from (0:inf);
    parameter real r_leg1 = 40e3 from (0:inf);
    parameter real r_leg2 = 40e3 from (0:inf);
    parameter real r_leg3 = 40e3 from (0:inf);
    parameter real r_leg4 = 40e3 from (0:inf);
    parameter real r_leg5 = 40e3 from (0:inf);
    parameter real r_leg6 = 40e3 from (0:inf);
    parameter real r_leg7 = 40e3 from (0:inf);
    parameter real r_leg8 = 40e3 from (0:inf);
    parameter real ron_h0 = 80 from (0:inf);               // switch to VREFH
    parameter real ron_h1 = 80 from (0:inf);
    parameter real ron_h2 = 80 from (0:inf);
    parameter real ron_h3 = 80 from (0:inf);
    parameter real ron_h4 = 80 from (0:inf);
    parameter real ron_h5 = 80 from (0:inf);
    parameter real ron_h6 = 40 from (0:inf);
    parameter real ron_h7 = 40 from (0:inf);
    parameter real ron_h8 = 40 from (0:inf);
    parameter real ron_l0 = 80 from (0:inf);               // switch to VREFL
    parameter real ron_l1 = 80 from (0:inf);
    parameter real ron_l2 = 80 from (0:inf);
    parameter real ron_l3 = 80 from (0:inf);
    parameter real ron_l4 = 80 from (0:inf);
    parameter real ron_l5 = 80 from (0:inf);
    parameter real ron_l6 = 40 from (0:inf);
    parameter real ron_l7 = 40 from (0:inf);
    parameter real ron_l8 = 40 from (0:inf);
    parameter real r_strap = 260 from (0:inf);             // ladder output to the buffer input

    // BUFFER
    parameter real a0 = 1e4 from (0:inf);                  // open-loop gain, OUT over the input difference
    parameter real fp1 = 100 from (0:inf);                 // Hz
    parameter real fp2 = 5e6 from (0:inf);                 // Hz
    parameter real fz = 20e6 from (0:inf);                 // Hz, left half plane
    parameter real vos = 0;                                // V, input offset, IN side
    parameter real slew_rate = 4e6 from (0:inf);           // V/s
    parameter real i_source = 200e-6 from (0:inf);         // output stage limits
    parameter real i_sink = 2e-3 from (0:inf);
    parameter real r_out = 100 from (0:inf);
    parameter real ratio = 2 from (1:inf);                 // OUT over TAP
    parameter real r_divider = 50e3 from (0:inf);

    // COMPARATOR
    parameter real cmp_vos = 0;                            // V, TAP side
    parameter real cmp_width = 1e-4 from (0:inf);          // V, input for a full swing of CMP
    parameter real r_cmp = 1e3 from (0:inf);

    // First stage: a unit capacitance carries the dominant pole and the slew limit.
    real c1, r1, gm1, i_slew, tz, tp2, weight, difference, drive, i_up, i_down, level;

    analog begin
        c1 = 1e-12;
        r1 = 1 / (`M_TWO_PI * fp1 * c1);
        gm1 = a0 / r1;
        i_slew = slew_rate * c1;
        tz = 1 / (`M_TWO_PI * fz);
        tp2 = 1 / (`M_TWO_PI * fp2);

        // LADDER
        I(n0, st) <+ V(n0, st) / r_term;
        I(st, VREFL) <+ V(st, VREFL) / ron_term;
        `SECTION(HALF, n0, s0, r_leg0, ron_h0, ron_l0)
        `SECTION(CODE0, n1, s1, r_leg1, ron_h1, ron_l1)
        `SECTION(CODE1, n2, s2, r_leg2, ron_h2, ron_l2)
        `SECTION(CODE2, n3, s3, r_leg3, ron_h3, ron_l3)
        `SECTION(CODE3, n4, s4, r_leg4, ron_h4, ron_l4)
        `SECTION(CODE4, n5, s5, r_leg5, ron_h5, ron_l5)
        `SECTION(CODE5, n6, s6, r_leg6, ron_h6, ron_l6)
        `SECTION(CODE6, n7, s7, r_leg7, ron_h7, ron_l7)
        `SECTION(CODE7, n8, s8, r_leg8, ron_h8, ron_l8)
        I(n0, n1) <+ V(n0, n1) / r_series0;
        I(n1, n2) <+ V(n1, n2) / r_series1;
        I(n2, n3) <+ V(n2, n3) / r_series2;
        I(n3, n4) <+ V(n3, n4) / r_series3;
        I(n4, n5) <+ V(n4, n5) / r_series4;
        I(n5, n6) <+ V(n5, n6) / r_series5;
        I(n6, n7) <+ V(n6, n7) / r_series6;
        I(n7, n8) <+ V(n7, n8) / r_series7;
        I(n8, vlad) <+ V(n8, vlad) / r_strap;

        // BUFFER
        difference = V(vlad, tap) - vos;
        I(first, VSS) <+ -i_slew * tanh(gm1 * difference / i_slew);
        I(first, VSS) <+ V(first, VSS) / r1 + c1 * ddt(V(first, VSS));

        // Pole fp2 and zero fz, written as a unit conductance
        I(second, VSS) <+ V(second, first) + tp2 * ddt(V(second, VSS)) - tz * ddt(V(first, VSS));

        // Output stage, sourcing from VDDH and sinking to VSS up to its limits
        drive = V(second, OUT) / r_out;
        i_up = drive > 0 ? i_source * tanh(drive / i_source) : 0;
        i_down = drive < 0 ? i_sink * tanh(-drive / i_sink) : 0;
        I(VDDH, OUT) <+ i_up;
        I(OUT, VSS) <+ i_down;

        I(OUT, tap) <+ V(OUT, tap) * ratio / (r_divider * (ratio - 1));
        I(tap, VSS) <+ V(tap, VSS) * ratio / r_divider;

        // COMPARATOR
        // Continuous in time, so CMP_CLK is not read and CMP follows TAP at once.
        level = 0.5 * (1 + tanh((V(tap, TARGET) - cmp_vos) / cmp_width));
        I(CMP, VSS) <+ (V(CMP, VSS) - level * V(VDD, VSS)) / r_cmp;
    end
endmodule

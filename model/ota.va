// Neefil OTA model

`include "constants.vams"
`include "disciplines.vams"

module neefil_ota(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // Currents after each pole, in amperes across 1 Ohm nodes
    electrical feed, mirror, source;

    parameter real gm = 100e-6 from (0:inf);   // transconductance, output current per differential input volt
    parameter real a3 = 0.0;                   // third-order coefficient, 1/V^2
    parameter real fx = 1e9 from (0:inf);      // pole of the pair's feed into the mirror array, Hz
    parameter real fp = 100e6 from (0:inf);    // mirror pole at the array's diode node, Hz
    parameter real fq = 1e9 from (0:inf);      // pole of the PMOS mirror on the source path, Hz
    parameter real go = 1e-7 from [0:inf);     // output conductance of each side
    parameter real co = 100e-15 from [0:inf);  // output capacitance of each side
    parameter real ci = 50e-15 from [0:inf);   // input capacitance of each side
    parameter real vcm = 0.5;                  // output common mode
    parameter real gcm = 1e-3 from [0:inf);    // common-mode hold of the outputs

    real vd, ipair, iout, vocm;

    analog begin
        // Pair current with its third-order term
        vd = V(inp, inn);
        ipair = gm * (vd - a3 * vd * vd * vd);

        // Feed pole
        I(feed) <+ V(feed) - ipair;
        I(feed) <+ ddt(V(feed)) / (`M_TWO_PI * fx);

        // Mirror pole
        I(mirror) <+ V(mirror) - V(feed);
        I(mirror) <+ ddt(V(mirror)) / (`M_TWO_PI * fp);

        // PMOS mirror pole
        I(source) <+ V(source) - V(mirror);
        I(source) <+ ddt(V(source)) / (`M_TWO_PI * fq);

        // Half the output current flows through the array alone, half through the PMOS mirror
        // A positive input draws current from outp, as the PMOS pair does.
        iout = 0.5 * (V(mirror) + V(source));
        I(outp) <+ iout;
        I(outn) <+ -iout;

        // Output conductance and capacitance of each side
        vocm = 0.5 * (V(outp) + V(outn));
        I(outp) <+ go * (V(outp) - vocm) + ddt(co * V(outp));
        I(outn) <+ go * (V(outn) - vocm) + ddt(co * V(outn));

        // Common-mode hold in place of the common-mode loop
        I(outp) <+ gcm * (vocm - vcm);
        I(outn) <+ gcm * (vocm - vcm);

        // Input capacitance of each side
        I(inp) <+ ddt(ci * V(inp));
        I(inn) <+ ddt(ci * V(inn));
    end
endmodule

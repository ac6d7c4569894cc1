// Segloc injection-locked LC tank, differential, for OpenVAF

`include "disciplines.vams"
`include "constants.vams"

module segloc_ilo(tank_p, tank_n, ref_p, ref_n, inj_mon, osc_mon);
    inout tank_p, tank_n;
    input ref_p, ref_n;
    output inj_mon, osc_mon;
    electrical tank_p, tank_n, ref_p, ref_n, inj_mon, osc_mon;
    electrical buffered1, buffered2, fold;
    branch (tank_p, tank_n) coil;

    // tank
    parameter real l = 2.4e-9 from (0:inf);        // differential coil inductance
    parameter real c = 100e-15 from (0:inf);       // differential tank capacitance of the code, Cp excluded
    parameter real r = 2e3 from (0:inf);           // differential parallel loss
    parameter real rcm = 10e3 from (0:inf);        // common mode of each tank node to ground

    // core
    parameter real itail = 0.7e-3 from (0:inf);    // pair current, differential peak
    parameter real vswitch = 0.1 from (0:inf);     // tanh scale of the pair, V differential

    // injector
    parameter real iinj = 1e-3 from (0:inf);       // common-source current steered, differential peak
    parameter real vsteer = 0.05 from (0:inf);     // tanh scale of the steering, V at the buffered input
    parameter real fbuffer = 20e9 from (0:inf);    // each of the two input poles
    parameter real gcg = 60e-3 from (0:inf);       // common-gate transconductance at the fold node
    parameter real cfold = 0.35e-12 from (0:inf);  // fold-node capacitance
    parameter real cp = 6e-15 from [0:inf);        // injector capacitance on the tank, differential
    parameter integer polarity = 1 from [-1:1] exclude 0;

    real vtank, tau, icore, itank;

    analog begin
        vtank = V(tank_p, tank_n);
        tau = 1 / (`M_TWO_PI * fbuffer);

        // input buffer: two equal poles, as conductance and capacitance onto unit nodes
        I(buffered1) <+ 1e-3 * (V(buffered1) - V(ref_p, ref_n)) + 1e-3 * tau * ddt(V(buffered1));
        I(buffered2) <+ 1e-3 * (V(buffered2) - V(buffered1)) + 1e-3 * tau * ddt(V(buffered2));

        // common-source pair steers iinj into the fold node, common gate passes it on
        I(fold) <+ cfold * ddt(V(fold)) + gcg * V(fold) - polarity * iinj * tanh(V(buffered2) / vsteer);
        itank = gcg * V(fold);

        // cross-coupled pair
        icore = itail * tanh(vtank / vswitch);

        // tank, with the injected and core currents flowing into tank_p
        V(coil) <+ l * ddt(I(coil));
        I(tank_p, tank_n) <+ (c + cp) * ddt(vtank) + vtank / r - icore - itank;
        I(tank_p) <+ V(tank_p) / rcm;
        I(tank_n) <+ V(tank_n) / rcm;

        // current monitors, 1 V per A
        V(inj_mon) <+ itank;
        V(osc_mon) <+ icore;
    end
endmodule

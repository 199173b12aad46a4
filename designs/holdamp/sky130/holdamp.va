// holdamp: the as-drawn small-signal model of the hold amplifier at tt
// Written by `ensign-poles verilog-a --kit sky130` from the operating point of designs/holdamp/sky130/holdamp.spice; do not edit.
`include "disciplines.vams"

module holdamp(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical vx, vy, vm, v1, vr;
    parameter real gm1 = 1.265850450e-05;
    parameter real gx = 5.973532350e-07;
    parameter real Cx = 1.834399865e-13;
    parameter real gm6 = 5.772293600e-05;
    parameter real gmb6 = 1.193690400e-05;
    parameter real gds6 = 5.519188800e-07;
    parameter real gm3 = 2.486017221e-05;
    parameter real Cm = 1.151527906e-12;
    parameter real g1 = 9.963044000e-09;
    parameter real C1 = 3.631400123e-14;
    parameter real gm2 = 2.276670000e-05;
    parameter real ROUT = 8.813058047e+06;
    parameter real COUT = 1.259101155e-14;
    parameter real Cc = 1.049760000e-12;
    parameter real Rc = 2.085000000e+02;
    parameter real Cin = 3.557362680e-13;

    analog begin
        // input pair, half the signal into each folding node
        I(vx, vss) <+ gm1 / 2 * V(inp, inn);
        I(vss, vy) <+ gm1 / 2 * V(inp, inn);

        // folding node vx and the common gate M6
        I(vx, vss) <+ gx * V(vx, vss) + ddt(Cx * V(vx, vss));
        I(vx, v1) <+ (gm6 + gmb6) * V(vx, vss);
        I(v1, vx) <+ gds6 * V(v1, vx);

        // folding node vy and the common gate M5
        I(vy, vss) <+ gx * V(vy, vss) + ddt(Cx * V(vy, vss));
        I(vy, vm) <+ (gm6 + gmb6) * V(vy, vss);
        I(vm, vy) <+ gds6 * V(vm, vy);

        // mirror M3 and M4
        I(vm, vss) <+ gm3 * V(vm, vss) + ddt(Cm * V(vm, vss));
        I(v1, vss) <+ gm3 * V(vm, vss);

        // first-stage output
        I(v1, vss) <+ g1 * V(v1, vss) + ddt(C1 * V(v1, vss));

        // Rc and Cc from out into vx
        I(out, vr) <+ V(out, vr) / Rc;
        I(vr, vx) <+ ddt(Cc * V(vr, vx));

        // second stage, its output resistance and the devices' own capacitance
        I(out, vss) <+ gm2 * V(v1, vss);
        I(out, vss) <+ V(out, vss) / ROUT + ddt(COUT * V(out, vss));

        // gates of the input pair
        I(inp, vss) <+ ddt(Cin * V(inp, vss));
        I(inn, vss) <+ ddt(Cin * V(inn, vss));
    end
endmodule

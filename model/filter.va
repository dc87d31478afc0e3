`include "constants.vams"
`include "disciplines.vams"

module filter(inp, inn, outp, outn, sensep, sensen, kick, vss, route, trim);
inout inp, inn, outp, outn, sensep, sensen, kick, vss, route, trim;
electrical inp, inn, outp, outn, sensep, sensen, kick, vss, route, trim;

// ladder nodes, each the differential voltage of its pair
electrical n1, n2, n3, n4;

// lagged copies of the cell inputs and of the sense path
electrical d0, d1, d2, d3, d4, ds;

parameter integer mode = 0 from [0:2];
parameter real vcm = 0.9;

// unit transconductor
parameter real gm = 25e-6 from (0:inf);
parameter real go = 0 from [0:inf);
parameter real tau = 0 from [0:inf);
parameter real cin = 0 from [0:inf);
parameter real vota = 1e3 from (0:inf);

// node capacitance in normal mode and with the node's own section selected
parameter real c1 = 1.6e-12 from (0:inf);
parameter real c2 = 3.87e-12 from (0:inf);
parameter real c3 = 3.87e-12 from (0:inf);
parameter real c4 = 1.6e-12 from (0:inf);
parameter real c1t = 1.6e-12 from (0:inf);
parameter real c2t = 3.87e-12 from (0:inf);
parameter real c3t = 3.87e-12 from (0:inf);
parameter real c4t = 1.6e-12 from (0:inf);

// integrating MIM element of each node, the part that a capacitor fault moves
parameter real cm1 = 0.8e-12 from [0:inf);
parameter real cm2 = 3.4e-12 from [0:inf);
parameter real cm3 = 3.4e-12 from [0:inf);
parameter real cm4 = 0.8e-12 from [0:inf);

// positive-feedback cell: sharpened tanh curve, output conductance and lag of the sense path
parameter real gpf = 0 from [0:inf);
parameter real ipf = 5e-6 from (0:inf);
parameter real kpf = 0 from [0:inf);
parameter real gopf = 0 from [0:inf);
parameter real taupf = 0 from [0:inf);
parameter real ckick = 10e-15 from [0:inf);

// trim: the code as a voltage, and each node's capacitance for one code step
parameter real trimdef = 32 from [0:63];
parameter real ct1 = 0 from [0:inf);
parameter real ct2 = 0 from [0:inf);
parameter real ct3 = 0 from [0:inf);
parameter real ct4 = 0 from [0:inf);

// route: the cut coupler's input taken from the oscillating node, with its input capacitance there
parameter real vroute = 0.9 from (0:inf);
parameter real wroute = 0.05 from (0:inf);
parameter real croute = 0 from [0:inf);

parameter real dev_gin = 1 from [0:inf);
parameter real dev_gt1 = 1 from [0:inf);
parameter real dev_g12 = 1 from [0:inf);
parameter real dev_g21 = 1 from [0:inf);
parameter real dev_g23 = 1 from [0:inf);
parameter real dev_g32 = 1 from [0:inf);
parameter real dev_g34 = 1 from [0:inf);
parameter real dev_g43 = 1 from [0:inf);
parameter real dev_gt4 = 1 from [0:inf);
parameter real dev_pf = 1 from [0:inf);
parameter real dev_c1 = 1 from (0:inf);
parameter real dev_c2 = 1 from (0:inf);
parameter real dev_c3 = 1 from (0:inf);
parameter real dev_c4 = 1 from (0:inf);

real gin, gt1, g12, g21, g23, g32, g34, g43, gt4;
real cn1, cn2, cn3, cn4;
real vsel, upf, ipos, routed, g32r, g23r, steps;
real x0, x1, x2, x3, x4;

analog begin
    // the splitting switches cut the input cells and the couplers between sections
    gin = (mode == 0) ? 2 * gm * dev_gin : 0;
    g23 = (mode == 0) ? gm * dev_g23 : 0;
    g32 = (mode == 0) ? gm * dev_g32 : 0;
    gt1 = gm * dev_gt1;
    g12 = gm * dev_g12;
    g21 = gm * dev_g21;
    g34 = gm * dev_g34;
    g43 = gm * dev_g43;
    gt4 = gm * dev_gt4;

    // a smooth step keeps the solver from stalling on the logic edge
    routed = (mode == 0) ? 0 : 0.5 * (1 + tanh((V(route, vss) - vroute) / wroute));
    g32r = (mode == 1) ? routed * gm * dev_g32 : 0;
    g23r = (mode == 2) ? routed * gm * dev_g23 : 0;

    // the banks move every node by the same number of steps from the characterised code
    steps = V(trim, vss) - trimdef;
    cn1 = ((mode == 1) ? c1t + routed * croute : c1) + (dev_c1 - 1) * cm1 + steps * ct1;
    cn2 = ((mode == 1) ? c2t : c2) + (dev_c2 - 1) * cm2 + steps * ct2;
    cn3 = ((mode == 2) ? c3t : c3) + (dev_c3 - 1) * cm3 + steps * ct3;
    cn4 = ((mode == 2) ? c4t + routed * croute : c4) + (dev_c4 - 1) * cm4 + steps * ct4;

    // cell lag
    I(d0, vss) <+ gm * (V(d0, vss) - V(inp, inn) + tau * ddt(V(d0, vss)));
    I(d1, vss) <+ gm * (V(d1, vss) - V(n1, vss) + tau * ddt(V(d1, vss)));
    I(d2, vss) <+ gm * (V(d2, vss) - V(n2, vss) + tau * ddt(V(d2, vss)));
    I(d3, vss) <+ gm * (V(d3, vss) - V(n3, vss) + tau * ddt(V(d3, vss)));
    I(d4, vss) <+ gm * (V(d4, vss) - V(n4, vss) + tau * ddt(V(d4, vss)));

    // cell compression over its linear range
    x0 = vota * tanh(V(d0, vss) / vota);
    x1 = vota * tanh(V(d1, vss) / vota);
    x2 = vota * tanh(V(d2, vss) / vota);
    x3 = vota * tanh(V(d3, vss) / vota);
    x4 = vota * tanh(V(d4, vss) / vota);

    // ladder
    I(n1, vss) <+ ddt(cn1 * V(n1, vss)) + 4 * go * V(n1, vss) - gin * x0 + gt1 * x1 + g21 * x2;
    I(n2, vss) <+ ddt(cn2 * V(n2, vss)) + 2 * go * V(n2, vss) - (g12 + g32r) * x1 + g32 * x3;
    I(n3, vss) <+ ddt(cn3 * V(n3, vss)) + 2 * go * V(n3, vss) - g23 * x2 + (g43 + g23r) * x4;
    I(n4, vss) <+ ddt(cn4 * V(n4, vss)) + 2 * go * V(n4, vss) - g34 * x3 + gt4 * x4;

    // test path
    vsel = (mode == 2) ? V(n4, vss) : V(n1, vss);
    I(ds, vss) <+ gm * (V(ds, vss) - vsel + taupf * ddt(V(ds, vss)));
    upf = gpf * V(ds, vss) / ipf;
    ipos = ipf * dev_pf * tanh(upf + kpf * upf * upf * upf);
    if (mode == 1) begin
        I(n1, vss) <+ gopf * V(n1, vss) - ipos - ckick * ddt(V(kick, vss));
    end else if (mode == 2) begin
        I(n4, vss) <+ gopf * V(n4, vss) - ipos - ckick * ddt(V(kick, vss));
    end

    // pins
    I(inp, inn) <+ cin * ddt(V(inp, inn));
    I(inp, vss) <+ 1e-12 * V(inp, vss);
    I(inn, vss) <+ 1e-12 * V(inn, vss);
    I(kick, vss) <+ 1e-12 * V(kick, vss) + ckick * ddt(V(kick, vss));
    I(route, vss) <+ 1e-12 * V(route, vss);
    I(trim, vss) <+ 1e-12 * V(trim, vss);
    V(outp, vss) <+ vcm + V(n4, vss) / 2;
    V(outn, vss) <+ vcm - V(n4, vss) / 2;
    V(sensep, vss) <+ vcm + vsel / 2;
    V(sensen, vss) <+ vcm - vsel / 2;
end

endmodule

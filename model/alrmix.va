// Behavioural model of the Alrmix down-conversion mixer, pin for pin with ip/alrmix.spice.

`include "constants.vams"
`include "disciplines.vams"

module alrmix(vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d0, d1, d2, d3, d4, d5, clk, cal, pre, cmp);
  inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn;
  input d0, d1, d2, d3, d4, d5, clk, cal, pre;
  output cmp;
  electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d0, d1, d2, d3, d4, d5, clk, cal, pre, cmp;
  electrical gp, gn, lgp, lgn, xp, xn;

  // INPUT NETWORK (each side, pad to the gm gate)
  parameter real rin = 10 from (0:inf);              // series loss, ohm
  parameter real cin = 0.45e-12 from (0:inf);        // gate side capacitance to vss, F

  // TRANSCONDUCTOR (differential)
  parameter real gm = 18e-3 from (0:inf);            // differential current over differential gate voltage, S
  parameter real k3 = 2.0 from [0:inf);              // third-order term, 1/V^2: i = gm (v - k3 v^3)
  parameter real itail = 1.4e-3 from [0:inf);        // core DC current, both sides, A

  // GM DRAIN NODE (quad sources)
  parameter real gsw = 20e-3 from (0:inf);           // conductance into the on switches, S
  parameter real cd = 0.3e-12 from [0:inf);          // capacitance at each gm drain, F

  // LO PATH AND COMMUTATION
  parameter real rlo = 5 from (0:inf);               // series loss, ohm
  parameter real clo = 0.4e-12 from (0:inf);         // LO pad load to vss, F
  parameter real vsw = 0.1 from (0:inf);             // differential LO at the pads that steers tanh(1) of the current, V

  // LOADS AND HEADROOM
  parameter real rl = 640 from (0:inf);              // each load, ohm
  parameter real cif = 0.3e-12 from [0:inf);         // IF node capacitance inside the IP, each side, F
  parameter real vknee = 0.45 from [0:inf);          // IF voltage where the delivered current halves, V
  parameter real vsoft = 0.05 from (0:inf);          // softness of that knee, V

  // IF OFFSET AND TRIM (differential at the IF pins, through rl)
  parameter real vos = 0 ;                           // ifp - ifn at code 32 with cal low, V
  parameter real step0 = 3.4e-3 from [0:inf);        // rise of ifp - ifn as each bit goes high, V
  parameter real step1 = 6.8e-3 from [0:inf);
  parameter real step2 = 13.6e-3 from [0:inf);
  parameter real step3 = 27.2e-3 from [0:inf);
  parameter real step4 = 54.4e-3 from [0:inf);
  parameter real step5 = 108.8e-3 from [0:inf);
  parameter real vcal = 1.7e-3 from [0:inf);         // fall of ifp - ifn while cal is high, V

  // COMPARATOR
  parameter real vcmp = 0;                           // ifp - ifn at which cmp goes high, V
  parameter real vres = 20e-6 from (0:inf);          // width of its decision, V

  // LOGIC INPUTS
  parameter real vlogic = 0.05 from (0:inf);         // width of a logic input's threshold, V

  real supply, vg, irf, iq, steer, lo;
  real b0, b1, b2, b3, b4, b5, bcal, vtrim;
  real hp, hn;

  analog function real level;
    input x, half, width;
    real x, half, width;
    level = 0.5 * (1 + tanh((x - half) / width));
  endfunction

  analog function real headroom;
    input v, knee, soft;
    real v, knee, soft;
    headroom = 0.5 * (1 + tanh((v - knee) / soft));
  endfunction

  analog begin
    supply = V(vdd, vss);

    // INPUT NETWORK
    I(rfp, gp) <+ V(rfp, gp) / rin;
    I(rfn, gn) <+ V(rfn, gn) / rin;
    I(gp, vss) <+ ddt(cin * V(gp, vss));
    I(gn, vss) <+ ddt(cin * V(gn, vss));

    // TRANSCONDUCTOR
    vg = V(gp, gn);
    irf = gm * (vg - k3 * vg * vg * vg);

    // GM DRAIN NODE: the RF current splits between the switches and the drain capacitance
    I(xp, vss) <+ -0.5 * irf + gsw * V(xp, vss) + ddt(cd * V(xp, vss));
    I(xn, vss) <+ 0.5 * irf + gsw * V(xn, vss) + ddt(cd * V(xn, vss));
    iq = gsw * V(xp, xn);

    // LO PATH AND COMMUTATION
    I(lop, lgp) <+ V(lop, lgp) / rlo;
    I(lon, lgn) <+ V(lon, lgn) / rlo;
    I(lgp, vss) <+ ddt(clo * V(lgp, vss));
    I(lgn, vss) <+ ddt(clo * V(lgn, vss));
    lo = V(lgp, lgn);
    steer = tanh(lo / vsw);

    // LOADS
    I(vdd, ifp) <+ V(vdd, ifp) / rl;
    I(vdd, ifn) <+ V(vdd, ifn) / rl;
    I(ifp, vss) <+ ddt(cif * V(ifp, vss));
    I(ifn, vss) <+ ddt(cif * V(ifn, vss));

    // CORE CURRENT WITH HEADROOM COMPRESSION
    hp = headroom(V(ifp, vss), vknee, vsoft);
    hn = headroom(V(ifn, vss), vknee, vsoft);
    I(ifp, vss) <+ hp * (0.5 * itail + 0.5 * steer * iq);
    I(ifn, vss) <+ hn * (0.5 * itail - 0.5 * steer * iq);

    // IF OFFSET AND TRIM
    b0 = level(V(d0, vss), 0.5 * supply, vlogic);
    b1 = level(V(d1, vss), 0.5 * supply, vlogic);
    b2 = level(V(d2, vss), 0.5 * supply, vlogic);
    b3 = level(V(d3, vss), 0.5 * supply, vlogic);
    b4 = level(V(d4, vss), 0.5 * supply, vlogic);
    b5 = level(V(d5, vss), 0.5 * supply, vlogic);
    bcal = level(V(cal, vss), 0.5 * supply, vlogic);
    vtrim = vos + step0 * b0 + step1 * b1 + step2 * b2 + step3 * b3 + step4 * b4 + step5 * (b5 - 1) - vcal * bcal;
    I(ifp, vss) <+ -0.5 * vtrim / rl;
    I(ifn, vss) <+ 0.5 * vtrim / rl;

    // COMPARATOR
    V(cmp, vss) <+ supply * level(V(ifp, ifn), vcmp, vres);
  end
endmodule

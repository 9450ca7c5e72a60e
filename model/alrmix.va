// Behavioural model of the Alrmix down-conversion mixer, pin for pin with ip/alrmix.spice.

`include "constants.vams"
`include "disciplines.vams"

module alrmix(vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d0, d1, d2, d3, d4, d5, clk, cal, pre, cmp,
              cn0, cn1, cn2, cn3, cn4);
  inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn;
  input d0, d1, d2, d3, d4, d5, clk, cal, pre;
  input cn0, cn1, cn2, cn3, cn4;  // bank code: no drain-to-gate path is modelled, so it has no effect
  output cmp;
  electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn, d0, d1, d2, d3, d4, d5, clk, cal, pre, cmp;
  electrical cn0, cn1, cn2, cn3, cn4;
  electrical rp, rn, gp, gn, lgp, lgn, xp, xn;

  // INPUT NETWORK (each side, pad to the gm gate)
  parameter real rin = 0.08 from (0:inf);            // series loss, ohm
  parameter real cc = 20e-12 from (0:inf);           // coupling capacitor, F
  parameter real cin = 0.72e-12 from (0:inf);        // gate shunt with the pair's gate capacitance, F
  parameter real rb = 220e3 from (0:inf);            // gate bias resistor, ohm

  // TRANSCONDUCTOR (differential)
  parameter real gm = 10.1e-3 from (0:inf);          // differential drain current over differential gate voltage, S
  parameter real k3 = 4.1 from [0:inf);              // third-order term, 1/V^2: i = gm (v - k3 v^3)
  parameter real itail = 1.26e-3 from [0:inf);       // net DC current of both loads (core less DAC), A

  // GM DRAIN NODE (quad sources)
  parameter real gsw = 10.2e-3 from (0:inf);         // conductance into the on switches, each side, S
  parameter real cd = 0.37e-12 from [0:inf);         // capacitance at each gm drain, F

  // LO PATH AND COMMUTATION (each side, pad to the switch gates)
  parameter real clo = 1e-12 from (0:inf);           // coupling capacitor, F
  parameter real csw = 0.59e-12 from (0:inf);        // gate shunt with the switches' gate capacitance, F
  parameter real rlo = 20e3 from (0:inf);            // gate bias resistor, ohm
  parameter real vsw = 0.15 from (0:inf);            // differential LO at the switch gates that steers tanh(1) of the current, V

  // LOADS AND HEADROOM
  parameter real rl = 708 from (0:inf);              // each load, ohm
  parameter real rq = 1.8e3 from (0:inf);            // differential output resistance of the quad at rest, each side, ohm
  parameter real cif = 0.46e-12 from [0:inf);        // IF node capacitance inside the IP, each side, F
  parameter real vknee = 0.35 from [0:inf);          // IF voltage where the delivered current halves, V
  parameter real vsoft = 0.06 from (0:inf);          // softness of that knee, V

  // IF OFFSET AND TRIM (differential at the IF pins, through rl)
  parameter real vos = 0;                           // ifp - ifn at code 32 with cal low, V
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
    I(rfp, rp) <+ V(rfp, rp) / rin;
    I(rfn, rn) <+ V(rfn, rn) / rin;
    I(rp, gp) <+ ddt(cc * V(rp, gp));
    I(rn, gn) <+ ddt(cc * V(rn, gn));
    I(gp, vss) <+ ddt(cin * V(gp, vss)) + V(gp, vss) / rb;
    I(gn, vss) <+ ddt(cin * V(gn, vss)) + V(gn, vss) / rb;

    // TRANSCONDUCTOR
    vg = V(gp, gn);
    irf = gm * (vg - k3 * vg * vg * vg);

    // GM DRAIN NODE: the RF current splits between the switches and the drain capacitance
    I(xp, vss) <+ -0.5 * irf + gsw * V(xp, vss) + ddt(cd * V(xp, vss));
    I(xn, vss) <+ 0.5 * irf + gsw * V(xn, vss) + ddt(cd * V(xn, vss));
    iq = gsw * V(xp, xn);

    // LO PATH AND COMMUTATION
    I(lop, lgp) <+ ddt(clo * V(lop, lgp));
    I(lon, lgn) <+ ddt(clo * V(lon, lgn));
    I(lgp, vss) <+ ddt(csw * V(lgp, vss)) + V(lgp, vss) / rlo;
    I(lgn, vss) <+ ddt(csw * V(lgn, vss)) + V(lgn, vss) / rlo;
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

    // QUAD OUTPUT CONDUCTANCE
    // A pair sharing its current as (1 +- steer) / 2 loads the IF in proportion to the product of the
    // shares, and not at all once one switch is off. It acts about vtrim, so the trim steps keep their
    // size whatever the LO does.
    I(ifp, ifn) <+ (1 - steer * steer) * (V(ifp, ifn) - vtrim) / (2 * rq);

    // COMPARATOR
    V(cmp, vss) <+ supply * level(V(ifp, ifn), vcmp, vres);
  end
endmodule

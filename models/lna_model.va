// ============================================================================
// lna_model.va  behavioural model of the two-range LNA
// ============================================================================
// Every internal node carries signal only, so its operating point is zero.
// The quiescent currents are separate DC terms on vdd, outp, outn and iref.
// Continuous in time throughout, as OpenVAF requires.
`include "disciplines.vams"
`include "constants.vams"

module lna_model(inp, inn, outp, outn, gsel, iref, vdd, vss);
  inout inp, inn, outp, outn, gsel, iref, vdd, vss;
  electrical inp, inn, outp, outn, gsel, iref, vdd, vss;
  electrical gp, gn, gip, gin, sp, sn, lsp, lsn, dp, dn, lip, lin, cp, cn;

  branch (sp, lsp) source_p;
  branch (sn, lsn) source_n;
  branch (dp, lip) interstage_p;
  branch (dn, lin) interstage_n;
  branch (outp, vdd) tank_p;
  branch (outn, vdd) tank_n;

  // --------------------------------------------------------------------------
  // Input as drawn
  // --------------------------------------------------------------------------
  parameter real c_in   = 2.41e-12;  // m1 bench: Cin alone, Im Y at 2.45 GHz
  parameter real r_feed = 25.5e3;    // m1 bench: gate feed alone, 1/Re Y
  parameter real c_feed = 2.4e-15;   // m1 bench: gate feed alone, Im Y
  parameter real c_n    = 9.8e-15;   // m1 bench: Cn alone, Im Y

  // --------------------------------------------------------------------------
  // M1 at the bias of the joined circuit
  // --------------------------------------------------------------------------
  // The gate row is written as Cgs, Cgd and Cgb, the drain and source rows as
  // the device's capacitance matrix against the bulk, all after the series
  // gate resistance is taken off the Y-parameters.
  parameter real r_gate  = 41.5;      // m1 bench: series RLC fit of 1/Ygg, 2.2 to 2.7 GHz
  parameter real c_gs    = 124e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_gd    = 75e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_gb    = 3.1e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_dg    = -71e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_dd    = 149e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_ds    = 82e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_sg    = -127e-15;  // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_sd    = -49e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_ss    = 74e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real gm1     = 36.7e-3;   // m1 bench: DC sweep, linear term
  parameter real gm3     = 0.068;     // m1 bench: DC sweep, cubic term (A/V^3)
  parameter real gds     = 3.1e-3;    // m1 bench: Re Ydd
  parameter real gmb     = 3.1e-3;    // m1 bench: -Re Yds less gm and gds
  parameter real i_drain = 3.64e-3;   // m1 bench: operating point

  // --------------------------------------------------------------------------
  // Inductors as drawn
  // --------------------------------------------------------------------------
  parameter real l_s  = 1.6e-9;       // top cell: Ls
  parameter real q_s  = 10;           // top cell: Ls
  parameter real l_is = 0.4e-9;       // top cell: Lis
  parameter real q_is = 10;           // top cell: Lis

  // --------------------------------------------------------------------------
  // Cascode trio in each range
  // --------------------------------------------------------------------------
  // Y-parameters of the trio between the cascode node (c) and the output
  // (o), the other terminals held at their bias. The current split a of the
  // range is g_oc/g_cc, 0.99 in the high range and 0.25 in the low range.
  parameter real g_cc_high = 38.7e-3;   // output bench, high: Re Ycc
  parameter real c_cc_high = 355e-15;   // output bench, high: Im Ycc
  parameter real g_oc_high = -38.7e-3;  // output bench, high: Re Yoc
  parameter real c_oc_high = 98e-15;    // output bench, high: Im Yoc
  parameter real g_co_high = -1.42e-3;  // output bench, high: Re Yco
  parameter real c_co_high = -0.4e-15;  // output bench, high: Im Yco
  parameter real g_oo_high = 1.42e-3;   // output bench, high: Re Yoo
  parameter real c_oo_high = 111e-15;   // output bench, high: Im Yoo
  parameter real share_high = 1;        // output bench, high: DC tank current over cascode current
  parameter real g_cc_low  = 38.7e-3;   // output bench, low: Re Ycc
  parameter real c_cc_low  = 355e-15;   // output bench, low: Im Ycc
  parameter real g_oc_low  = -9.66e-3;  // output bench, low: Re Yoc
  parameter real c_oc_low  = 24e-15;    // output bench, low: Im Yoc
  parameter real g_co_low  = -0.35e-3;  // output bench, low: Re Yco
  parameter real c_co_low  = -0.1e-15;  // output bench, low: Im Yco
  parameter real g_oo_low  = 0.35e-3;   // output bench, low: Re Yoo
  parameter real c_oo_low  = 100e-15;   // output bench, low: Im Yoo
  parameter real share_low  = 0.25;     // output bench, low: DC tank current over cascode current

  // --------------------------------------------------------------------------
  // Output limit in each range
  // --------------------------------------------------------------------------
  // The tank current is x/(1 + (x/i_limit)^(2 knee))^(1/(2 knee)) of its
  // linear value x, so a larger knee gives a sharper clip.
  parameter real i_limit_high = 5.2e-3;   // output bench, high: stepped gate tone
  parameter real knee_high    = 2;        // output bench, high: stepped gate tone
  parameter real i_limit_low  = 2.8e-3;   // output bench, low: stepped gate tone
  parameter real knee_low     = 1;        // output bench, low: stepped gate tone

  // --------------------------------------------------------------------------
  // Tank per side, Ld, Ct and Rp in parallel
  // --------------------------------------------------------------------------
  parameter real l_tank = 3.06e-9;    // output bench: parallel RLC fit of Ld and Ct alone
  parameter real c_tank = 1.05e-12;   // output bench: parallel RLC fit of Ld and Ct alone
  parameter real r_tank = 458;        // output bench: parallel RLC fit of Ld and Ct alone

  // --------------------------------------------------------------------------
  // Wiring capacitance of the core netlist under test
  // --------------------------------------------------------------------------
  // A pair of nets without an element here is split to ground at both ends.
  parameter real c_wire_in              = 0;  // core netlist: in to ground
  parameter real c_wire_gate            = 0;  // core netlist: gate to ground
  parameter real c_wire_source          = 0;  // core netlist: source to ground
  parameter real c_wire_drain           = 0;  // core netlist: drain to ground
  parameter real c_wire_cascode         = 0;  // core netlist: cascode node to ground
  parameter real c_wire_out             = 0;  // core netlist: out to ground
  parameter real c_wire_in_gate         = 0;  // core netlist: within a half
  parameter real c_wire_gate_source     = 0;  // core netlist: within a half
  parameter real c_wire_gate_drain      = 0;  // core netlist: within a half
  parameter real c_wire_drain_source    = 0;  // core netlist: within a half
  parameter real c_wire_cascode_out     = 0;  // core netlist: within a half
  parameter real c_wire_gate_gate       = 0;  // core netlist: between the halves
  parameter real c_wire_source_source   = 0;  // core netlist: between the halves
  parameter real c_wire_drain_drain     = 0;  // core netlist: between the halves
  parameter real c_wire_cascode_cascode = 0;  // core netlist: between the halves
  parameter real c_wire_out_out         = 0;  // core netlist: between the halves
  parameter real c_wire_gate_drain_cross   = 0;  // core netlist: gate to the other drain
  parameter real c_wire_gate_source_cross  = 0;  // core netlist: gate to the other source
  parameter real c_wire_drain_source_cross = 0;  // core netlist: drain to the other source

  // --------------------------------------------------------------------------
  // Supply, reference and range
  // --------------------------------------------------------------------------
  parameter real i_supply_high = 7.47e-3;  // joined bench, high: vdd current at the operating point
  parameter real i_supply_low  = 7.47e-3;  // joined bench, low: vdd current at the operating point
  parameter real r_iref     = 6.14e3;      // joined bench: iref voltage over 100 uA
  parameter real gsel_width = 0.05;        // fixed: tanh width of the range switch (V)

  real frequency, high, g_cc, c_cc, g_oc, c_oc, g_co, c_co, g_oo, c_oo;
  real share, i_limit, knee, r_source, r_interstage, c_end_s, c_end_is;
  real vgs_p, vgs_n, id_p, id_n, vo_p, vo_n, it_p, it_n;

  analog begin
    frequency    = 2.45e9;
    r_source     = 2*`M_PI*frequency*l_s/q_s;
    r_interstage = 2*`M_PI*frequency*l_is/q_is;
    c_end_s      = 2.5e-15*l_s/1e-9;
    c_end_is     = 2.5e-15*l_is/1e-9;

    // Range, smooth in gsel
    high    = 0.5*(1 + tanh((V(gsel, vss) - 0.5*V(vdd, vss))/gsel_width));
    g_cc    = g_cc_low + high*(g_cc_high - g_cc_low);
    c_cc    = c_cc_low + high*(c_cc_high - c_cc_low);
    g_oc    = g_oc_low + high*(g_oc_high - g_oc_low);
    c_oc    = c_oc_low + high*(c_oc_high - c_oc_low);
    g_co    = g_co_low + high*(g_co_high - g_co_low);
    c_co    = c_co_low + high*(c_co_high - c_co_low);
    g_oo    = g_oo_low + high*(g_oo_high - g_oo_low);
    c_oo    = c_oo_low + high*(c_oo_high - c_oo_low);
    share   = share_low + high*(share_high - share_low);
    i_limit = i_limit_low + high*(i_limit_high - i_limit_low);
    knee    = knee_low + high*(knee_high - knee_low);

    // Input coupling, gate feed and neutralisation
    I(inp, gp) <+ c_in*ddt(V(inp, gp));
    I(inn, gn) <+ c_in*ddt(V(inn, gn));
    I(gp, vss) <+ V(gp, vss)/r_feed + c_feed*ddt(V(gp, vss));
    I(gn, vss) <+ V(gn, vss)/r_feed + c_feed*ddt(V(gn, vss));
    I(gp, dn)  <+ c_n*ddt(V(gp, dn));
    I(gn, dp)  <+ c_n*ddt(V(gn, dp));
    I(gp, gip) <+ V(gp, gip)/r_gate;
    I(gn, gin) <+ V(gn, gin)/r_gate;

    // M1, gate row. Each row of the matrix is the charge current into one
    // terminal alone, so Cgs and Cgd are not also branches to the source and
    // drain, whose own rows already hold them.
    I(gip, vss) <+ ddt((c_gs + c_gd + c_gb)*V(gip, vss) - c_gd*V(dp, vss) - c_gs*V(sp, vss));
    I(gin, vss) <+ ddt((c_gs + c_gd + c_gb)*V(gin, vss) - c_gd*V(dn, vss) - c_gs*V(sn, vss));

    // M1, drain current with the degeneration through the source node
    vgs_p = V(gip, sp);
    vgs_n = V(gin, sn);
    id_p  = gm1*vgs_p + gm3*vgs_p*vgs_p*vgs_p + gds*V(dp, sp) - gmb*V(sp, vss);
    id_n  = gm1*vgs_n + gm3*vgs_n*vgs_n*vgs_n + gds*V(dn, sn) - gmb*V(sn, vss);
    I(dp, sp) <+ id_p;
    I(dn, sn) <+ id_n;

    // M1, drain and source rows of the capacitance matrix
    I(dp, vss) <+ ddt(c_dg*V(gip, vss) + c_dd*V(dp, vss) + c_ds*V(sp, vss));
    I(dn, vss) <+ ddt(c_dg*V(gin, vss) + c_dd*V(dn, vss) + c_ds*V(sn, vss));
    I(sp, vss) <+ ddt(c_sg*V(gip, vss) + c_sd*V(dp, vss) + c_ss*V(sp, vss));
    I(sn, vss) <+ ddt(c_sg*V(gin, vss) + c_sd*V(dn, vss) + c_ss*V(sn, vss));

    // Ls and Lis, each an inductor with its series loss and end capacitors
    V(source_p) <+ l_s*ddt(I(source_p));
    V(source_n) <+ l_s*ddt(I(source_n));
    I(lsp, vss) <+ V(lsp, vss)/r_source;
    I(lsn, vss) <+ V(lsn, vss)/r_source;
    I(sp, vss)  <+ c_end_s*ddt(V(sp, vss));
    I(sn, vss)  <+ c_end_s*ddt(V(sn, vss));

    V(interstage_p) <+ l_is*ddt(I(interstage_p));
    V(interstage_n) <+ l_is*ddt(I(interstage_n));
    I(lip, cp)  <+ V(lip, cp)/r_interstage;
    I(lin, cn)  <+ V(lin, cn)/r_interstage;
    I(dp, vss)  <+ c_end_is*ddt(V(dp, vss));
    I(dn, vss)  <+ c_end_is*ddt(V(dn, vss));
    I(cp, vss)  <+ c_end_is*ddt(V(cp, vss));
    I(cn, vss)  <+ c_end_is*ddt(V(cn, vss));

    // Cascode trio; only the current it passes to the tank is limited
    vo_p = V(outp, vdd);
    vo_n = V(outn, vdd);
    it_p = g_oc*V(cp, vss);
    it_n = g_oc*V(cn, vss);
    it_p = it_p/pow(1 + pow((it_p/i_limit)*(it_p/i_limit), knee), 0.5/knee);
    it_n = it_n/pow(1 + pow((it_n/i_limit)*(it_n/i_limit), knee), 0.5/knee);
    // The range-blended capacitances sit inside ddt as charges, because a
    // voltage-dependent factor outside ddt makes OpenVAF add implicit
    // equations, on which the transient stalled with too small a timestep.
    I(cp, vss)   <+ g_cc*V(cp, vss) + ddt(c_cc*V(cp, vss)) + g_co*vo_p + ddt(c_co*vo_p);
    I(cn, vss)   <+ g_cc*V(cn, vss) + ddt(c_cc*V(cn, vss)) + g_co*vo_n + ddt(c_co*vo_n);
    I(outp, vss) <+ it_p + ddt(c_oc*V(cp, vss)) + g_oo*vo_p + ddt(c_oo*vo_p) + share*i_drain;
    I(outn, vss) <+ it_n + ddt(c_oc*V(cn, vss)) + g_oo*vo_n + ddt(c_oo*vo_n) + share*i_drain;

    // Tank
    V(tank_p) <+ l_tank*ddt(I(tank_p));
    V(tank_n) <+ l_tank*ddt(I(tank_n));
    I(outp, vdd) <+ V(outp, vdd)/r_tank;
    I(outn, vdd) <+ V(outn, vdd)/r_tank;
    I(outp, vss) <+ c_tank*ddt(V(outp, vss));
    I(outn, vss) <+ c_tank*ddt(V(outn, vss));

    // Wiring to ground
    I(inp, vss)  <+ c_wire_in*ddt(V(inp, vss));
    I(inn, vss)  <+ c_wire_in*ddt(V(inn, vss));
    I(gp, vss)   <+ c_wire_gate*ddt(V(gp, vss));
    I(gn, vss)   <+ c_wire_gate*ddt(V(gn, vss));
    I(sp, vss)   <+ c_wire_source*ddt(V(sp, vss));
    I(sn, vss)   <+ c_wire_source*ddt(V(sn, vss));
    I(dp, vss)   <+ c_wire_drain*ddt(V(dp, vss));
    I(dn, vss)   <+ c_wire_drain*ddt(V(dn, vss));
    I(cp, vss)   <+ c_wire_cascode*ddt(V(cp, vss));
    I(cn, vss)   <+ c_wire_cascode*ddt(V(cn, vss));
    I(outp, vss) <+ c_wire_out*ddt(V(outp, vss));
    I(outn, vss) <+ c_wire_out*ddt(V(outn, vss));

    // Wiring within each half
    I(inp, gp)  <+ c_wire_in_gate*ddt(V(inp, gp));
    I(inn, gn)  <+ c_wire_in_gate*ddt(V(inn, gn));
    I(gp, sp)   <+ c_wire_gate_source*ddt(V(gp, sp));
    I(gn, sn)   <+ c_wire_gate_source*ddt(V(gn, sn));
    I(gp, dp)   <+ c_wire_gate_drain*ddt(V(gp, dp));
    I(gn, dn)   <+ c_wire_gate_drain*ddt(V(gn, dn));
    I(dp, sp)   <+ c_wire_drain_source*ddt(V(dp, sp));
    I(dn, sn)   <+ c_wire_drain_source*ddt(V(dn, sn));
    I(cp, outp) <+ c_wire_cascode_out*ddt(V(cp, outp));
    I(cn, outn) <+ c_wire_cascode_out*ddt(V(cn, outn));

    // Wiring between the halves
    I(gp, gn)     <+ c_wire_gate_gate*ddt(V(gp, gn));
    I(sp, sn)     <+ c_wire_source_source*ddt(V(sp, sn));
    I(dp, dn)     <+ c_wire_drain_drain*ddt(V(dp, dn));
    I(cp, cn)     <+ c_wire_cascode_cascode*ddt(V(cp, cn));
    I(outp, outn) <+ c_wire_out_out*ddt(V(outp, outn));
    I(gp, dn)     <+ c_wire_gate_drain_cross*ddt(V(gp, dn));
    I(gn, dp)     <+ c_wire_gate_drain_cross*ddt(V(gn, dp));
    I(gp, sn)     <+ c_wire_gate_source_cross*ddt(V(gp, sn));
    I(gn, sp)     <+ c_wire_gate_source_cross*ddt(V(gn, sp));
    I(dp, sn)     <+ c_wire_drain_source_cross*ddt(V(dp, sn));
    I(dn, sp)     <+ c_wire_drain_source_cross*ddt(V(dn, sp));

    // Quiescent supply current and the reference input
    I(vdd, vss)  <+ i_supply_low + high*(i_supply_high - i_supply_low) - 2*share*i_drain;
    I(iref, vss) <+ V(iref, vss)/r_iref;
  end
endmodule

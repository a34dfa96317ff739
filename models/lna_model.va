// ============================================================================
// lna_model.va  behavioural model of the two-range LNA
// ============================================================================
// Every internal node but the range and the lags carries signal only, so its
// operating point is zero. The quiescent currents are separate DC terms on
// vdd, outp, outn and iref. Continuous in time throughout, as OpenVAF
// requires, so every delay is an RC lag on an internal node.
`include "disciplines.vams"
`include "constants.vams"

module lna_model(inp, inn, outp, outn, gsel, iref, vdd, vss);
  inout inp, inn, outp, outn, gsel, iref, vdd, vss;
  electrical inp, inn, outp, outn, gsel, iref, vdd, vss;
  electrical gp, gn, gip, gin, sp, sn, lsp, lsn, dp, dn, lip, lin, cp, cn;
  electrical slp, sln, clp, cln, range, damp;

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
  // The capacitances are a network of two-terminal capacitors, so the matrix
  // is reciprocal and conserves charge. The non-reciprocal part of the
  // measured matrix, Im Yds less Im Ysd, is a current g_delay (vs - vs')
  // with vs' the source node lagged by delay_m1. It is bounded by g_delay
  // out of band, where a plain transcapacitance would grow without bound.
  parameter real r_gate   = 41.5;      // m1 bench: series RLC fit of 1/Ygg, 2.2 to 2.7 GHz
  parameter real c_gs     = 124e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_gd     = 75e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_gb     = 3.1e-15;   // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_ds     = 49e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_db     = 25e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real c_sb     = 32e-15;    // m1 bench: Y-matrix at 2.45 GHz
  parameter real delay_m1 = 20e-12;    // fixed: lag of the non-reciprocal current
  parameter real g_delay  = 7.2e-3;    // m1 bench: Y-matrix at 2.45 GHz, Im Yds less Im Ysd
  parameter real gm1      = 36.7e-3;   // m1 bench: DC sweep, linear term
  parameter real gm2      = 0.120;     // m1 bench: DC sweep, square term (A/V^2)
  parameter real gm3      = 0.068;     // m1 bench: DC sweep, cubic term (A/V^3)
  parameter real gds      = 3.1e-3;    // m1 bench: Re Ydd
  parameter real gmb      = 3.7e-3;    // m1 bench: -Re Yds less gm1 and gds, plus g_delay's share
  parameter real i_drain  = 3.64e-3;   // m1 bench: operating point
  parameter real v_bound  = 0.25;      // fixed: vgs at which the transfer curve is held (V)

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
  // Im Yoc beyond the reciprocal c_co is the delay of the cascode current.
  parameter real g_cc_high     = 38.7e-3;   // output bench, high: Re Ycc
  parameter real c_cc_high     = 355e-15;   // output bench, high: Im Ycc
  parameter real g_oc_high     = -38.7e-3;  // output bench, high: Re Yoc
  parameter real delay_high    = 2.5e-12;   // output bench, high: Im Yoc less Im Yco over Re Yoc
  parameter real g_co_high     = -1.42e-3;  // output bench, high: Re Yco
  parameter real c_co_high     = -0.4e-15;  // output bench, high: Im Yco
  parameter real g_oo_high     = 1.42e-3;   // output bench, high: Re Yoo
  parameter real c_oo_high     = 111e-15;   // output bench, high: Im Yoo
  parameter real share_high    = 1;         // output bench, high: DC tank current over cascode current
  parameter real g_cc_low      = 38.7e-3;   // output bench, low: Re Ycc
  parameter real c_cc_low      = 355e-15;   // output bench, low: Im Ycc
  parameter real g_oc_low      = -9.66e-3;  // output bench, low: Re Yoc
  parameter real delay_low     = 2.5e-12;   // output bench, low: Im Yoc less Im Yco over Re Yoc
  parameter real g_co_low      = -0.35e-3;  // output bench, low: Re Yco
  parameter real c_co_low      = -0.1e-15;  // output bench, low: Im Yco
  parameter real g_oo_low      = 0.35e-3;   // output bench, low: Re Yoo
  parameter real c_oo_low      = 100e-15;   // output bench, low: Im Yoo
  parameter real share_low     = 0.25;      // output bench, low: DC tank current over cascode current

  // --------------------------------------------------------------------------
  // Output limit in each range
  // --------------------------------------------------------------------------
  // The differential tank current is x/(1 + cubic u + u^knee)^(1/(2 knee))
  // of its linear value x, with u = (x/i_limit)^2. The cubic term sets the compression at
  // small levels and the knee order the sharpness of the clip.
  parameter real i_limit_high = 5.2e-3;   // output bench, high: stepped gate tone
  parameter real knee_high    = 2;        // output bench, high: stepped gate tone
  parameter real cubic_high   = 0;        // output bench, high: stepped gate tone
  parameter real i_limit_low  = 2.8e-3;   // output bench, low: stepped gate tone
  parameter real knee_low     = 1;        // output bench, low: stepped gate tone
  parameter real cubic_low    = 0;        // output bench, low: stepped gate tone

  // --------------------------------------------------------------------------
  // Tank per side, Ld with its series loss, Ct and Rp in parallel
  // --------------------------------------------------------------------------
  // l_tank and r_tank give the parallel RLC fit at 2.45 GHz together with
  // r_series, so the DC drop across Ld is kept.
  parameter real l_tank   = 3.06e-9;  // output bench: parallel RLC fit of Ld and Ct alone
  parameter real c_tank   = 1.05e-12; // output bench: parallel RLC fit of Ld and Ct alone
  parameter real r_tank   = 24e3;     // output bench: parallel RLC fit less the loss of Ld
  parameter real r_series = 4.6;      // top cell: Ld, its Q at 2.45 GHz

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
  // The bias turns on with the supply and follows the reference current,
  // each through a tanh, so the model powers up smoothly.
  parameter real i_supply_high = 7.47e-3;  // joined bench, high: vdd current at the operating point
  parameter real i_supply_low  = 7.47e-3;  // joined bench, low: vdd current at the operating point
  parameter real r_iref        = 6.14e3;   // joined bench: iref voltage over 100 uA
  parameter real c_decap       = 10e-12;   // decap bench: Y of lna_decap, 10 MHz to 20 GHz
  parameter real c_damp        = 10e-12;   // decap bench: Y of lna_decap, 10 MHz to 20 GHz
  parameter real r_damp        = 5;        // decap bench: Y of lna_decap, 10 MHz to 20 GHz
  parameter real gsel_width    = 0.05;     // fixed: tanh width of the range switch (V)
  parameter real range_lag     = 1.3e-9;   // gsel bench: settle_ns of 3.3 ns at typ over ln(0.75/0.059)
  parameter real supply_on     = 0.7;      // fixed: vdd at half bias (V)
  parameter real supply_width  = 0.05;     // fixed: tanh width of the bias turn-on (V)

  real frequency, target, high, g_cc, c_cc, g_oc, delay, g_co, c_co, g_oo, c_oo;
  real share, i_limit, knee, cubic, r_source, r_interstage, c_end_s, c_end_is;
  real vgs_p, vgs_n, w_p, w_n, id_p, id_n, vo_p, vo_n, it_p, it_n, it_cm, it_dm, u;
  real reference, bias;

  analog begin
    frequency    = 2.45e9;
    r_source     = 2*`M_PI*frequency*l_s/q_s;
    r_interstage = 2*`M_PI*frequency*l_is/q_is;
    c_end_s      = 2.5e-15*l_s/1e-9;
    c_end_is     = 2.5e-15*l_is/1e-9;

    // Range, smooth in gsel and lagged as the steer and vcas nets settle
    target = 0.5*(1 + tanh((V(gsel, vss) - 0.5*V(vdd, vss))/gsel_width));
    I(range, vss) <+ V(range, vss) - target + range_lag*ddt(V(range, vss));
    high    = V(range, vss);
    g_cc    = g_cc_low + high*(g_cc_high - g_cc_low);
    c_cc    = c_cc_low + high*(c_cc_high - c_cc_low);
    g_oc    = g_oc_low + high*(g_oc_high - g_oc_low);
    delay   = delay_low + high*(delay_high - delay_low);
    g_co    = g_co_low + high*(g_co_high - g_co_low);
    c_co    = c_co_low + high*(c_co_high - c_co_low);
    g_oo    = g_oo_low + high*(g_oo_high - g_oo_low);
    c_oo    = c_oo_low + high*(c_oo_high - c_oo_low);
    share   = share_low + high*(share_high - share_low);
    i_limit = i_limit_low + high*(i_limit_high - i_limit_low);
    knee    = knee_low + high*(knee_high - knee_low);
    cubic   = cubic_low + high*(cubic_high - cubic_low);

    // Bias, on with vdd and in proportion to the reference current
    reference = V(iref, vss)/(r_iref*100e-6);
    bias      = 0.5*(1 + tanh((V(vdd, vss) - supply_on)/supply_width))
                *reference*0.5*(1 + tanh((reference - 0.3)/0.1));

    // Input coupling, gate feed and neutralisation
    I(inp, gp) <+ c_in*ddt(V(inp, gp));
    I(inn, gn) <+ c_in*ddt(V(inn, gn));
    I(gp, vss) <+ V(gp, vss)/r_feed + c_feed*ddt(V(gp, vss));
    I(gn, vss) <+ V(gn, vss)/r_feed + c_feed*ddt(V(gn, vss));
    I(gp, dn)  <+ c_n*ddt(V(gp, dn));
    I(gn, dp)  <+ c_n*ddt(V(gn, dp));
    I(gp, gip) <+ V(gp, gip)/r_gate;
    I(gn, gin) <+ V(gn, gin)/r_gate;

    // M1 capacitances
    I(gip, sp)  <+ c_gs*ddt(V(gip, sp));
    I(gin, sn)  <+ c_gs*ddt(V(gin, sn));
    I(gip, dp)  <+ c_gd*ddt(V(gip, dp));
    I(gin, dn)  <+ c_gd*ddt(V(gin, dn));
    I(gip, vss) <+ c_gb*ddt(V(gip, vss));
    I(gin, vss) <+ c_gb*ddt(V(gin, vss));
    I(dp, sp)   <+ c_ds*ddt(V(dp, sp));
    I(dn, sn)   <+ c_ds*ddt(V(dn, sn));
    I(dp, vss)  <+ c_db*ddt(V(dp, vss));
    I(dn, vss)  <+ c_db*ddt(V(dn, vss));
    I(sp, vss)  <+ c_sb*ddt(V(sp, vss));
    I(sn, vss)  <+ c_sb*ddt(V(sn, vss));

    // M1 non-reciprocal current, from the source node lagged
    I(slp, vss) <+ V(slp, vss) - V(sp, vss) + delay_m1*ddt(V(slp, vss));
    I(sln, vss) <+ V(sln, vss) - V(sn, vss) + delay_m1*ddt(V(sln, vss));

    // M1 drain current. vgs is held smoothly past v_bound, where the
    // polynomial of the DC sweep would otherwise grow without bound.
    vgs_p = V(gip, sp);
    vgs_n = V(gin, sn);
    w_p   = (vgs_p/v_bound)*(vgs_p/v_bound);
    w_n   = (vgs_n/v_bound)*(vgs_n/v_bound);
    vgs_p = vgs_p/pow(1 + w_p*w_p*w_p, 1.0/6);
    vgs_n = vgs_n/pow(1 + w_n*w_n*w_n, 1.0/6);
    id_p  = gm1*vgs_p + gm2*vgs_p*vgs_p + gm3*vgs_p*vgs_p*vgs_p + gds*V(dp, sp) - gmb*V(sp, vss)
            + g_delay*V(sp, slp);
    id_n  = gm1*vgs_n + gm2*vgs_n*vgs_n + gm3*vgs_n*vgs_n*vgs_n + gds*V(dn, sn) - gmb*V(sn, vss)
            + g_delay*V(sn, sln);
    I(dp, sp) <+ id_p;
    I(dn, sn) <+ id_n;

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

    // Cascode trio; only the current it passes to the tank is limited. The
    // range-dependent delay sits inside ddt: outside it OpenVAF made two
    // implicit equations that crept for hundreds of ns in an idle transient
    // and stalled the time step after about 600 ns.
    I(clp, vss) <+ V(clp, vss) - V(cp, vss) + ddt(delay*V(clp, vss));
    I(cln, vss) <+ V(cln, vss) - V(cn, vss) + ddt(delay*V(cln, vss));
    vo_p = V(outp, vdd);
    vo_n = V(outn, vdd);
    // Only the differential half of the current is limited. The common mode
    // holds M1's square term (DC and 2f), which the stepped fit already saw
    // in its fundamental, so limiting it too compressed the high range by
    // 0.6 dB more than the transistors at -10 dBm.
    it_cm = 0.5*g_oc*(V(clp, vss) + V(cln, vss));
    it_dm = 0.5*g_oc*(V(clp, vss) - V(cln, vss));
    u     = (it_dm/i_limit)*(it_dm/i_limit);
    it_dm = it_dm/pow(1 + cubic*u + pow(u, knee), 0.5/knee);
    it_p  = it_cm + it_dm;
    it_n  = it_cm - it_dm;
    // The range-blended capacitances sit inside ddt as charges, because a
    // voltage-dependent factor outside ddt makes OpenVAF add implicit
    // equations, on which the transient stalled with too small a timestep.
    I(cp, vss)   <+ g_cc*V(cp, vss) + g_co*vo_p + ddt(c_cc*V(cp, vss) + c_co*V(outp, vss));
    I(cn, vss)   <+ g_cc*V(cn, vss) + g_co*vo_n + ddt(c_cc*V(cn, vss) + c_co*V(outn, vss));
    I(outp, vss) <+ it_p + g_oo*vo_p + ddt(c_co*V(cp, vss) + c_oo*V(outp, vss)) + bias*share*i_drain;
    I(outn, vss) <+ it_n + g_oo*vo_n + ddt(c_co*V(cn, vss) + c_oo*V(outn, vss)) + bias*share*i_drain;

    // Tank
    V(tank_p) <+ l_tank*ddt(I(tank_p)) + r_series*I(tank_p);
    V(tank_n) <+ l_tank*ddt(I(tank_n)) + r_series*I(tank_n);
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

    // Supply decoupling as drawn in lna_decap
    I(vdd, vss)  <+ c_decap*ddt(V(vdd, vss));
    I(vdd, damp) <+ c_damp*ddt(V(vdd, damp));
    I(damp, vss) <+ V(damp, vss)/r_damp;

    // Quiescent supply current and the reference input
    I(vdd, vss)  <+ bias*(i_supply_low + high*(i_supply_high - i_supply_low) - 2*share*i_drain);
    I(iref, vss) <+ V(iref, vss)/r_iref;
  end
endmodule

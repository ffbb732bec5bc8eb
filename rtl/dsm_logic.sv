// dsm_logic: the detector logic of thinring_dsm (cell "logic"; "logic" is an SV keyword).
//
// Extended-phase detector (EPD) on cco2's taps, blanking window, the 18 sampling flops, the
// chopped DAC lines, DOUT, the chop divider and the reset.  Contracts: block contracts, "Timing
// of one clock period" and "The code"; plan, "Signal path"; design review DR-1, DR-7 to DR-10.
//
// Cells that set timing or that must keep their structure (phase XORs, the delay chain, the
// direction latch, lead's selectors, the popcount adders, the DAC line gates, DOUT's latches,
// the chop divider and the reset flop) are kit cells instantiated here; Yosys maps the rest
// onto sky130_fd_sc_hd.
// The whole circuit is simulated as cell transistors, so every cell is paid for at every time
// step: few cells, and little toggling at ring rate.
//
// Code: Φk = TAk ^ TBk, Uk = Φk ^ Q5, code = 16·cnt + ΣU (0..127), cnt = {Q7,Q6,Q5}.
// Count: a Gray count m of 4 bits, m = n + 4, where n is the half-cycle count; n = 0..7 is the
// 3-bit Gray count cnt of the contracts, and m = 0..3 / 12..15 track up to four half-cycles
// past each end, so that the count comes back continuously out of saturation (DR-9).  The
// count clamps at m = 0 and m = 15 (no wrap).  Gray: every step changes one flop, so a runt
// event pulse at the window's edge leaves the old or the new count, never a corrupt one.
module dsm_logic (
  input  logic [14:0] TA,     // ring A taps of cco2
  input  logic [14:0] TB,     // ring B taps of cco2
  input  logic        CLK,    // 16 MHz
  input  logic        RST_N,  // active-low reset
  output logic [17:0] DP,     // DAC lines, p side: {Q7,Q6,Q5,U[14:0]} of the sample XOR CH
  output logic [17:0] DN,     // DAC lines, n side: NOT DP, one inverter on each DP line
  output logic        CH, CHB,          // chop, f_CLK/8, changes on falling CLK edges
  output logic        GUARD, GUARDB,    // GUARD = 1 while CLK is low and during reset
  output logic        RST, RSTB,        // reset of the analog blocks, released on a rising CLK
  output logic [6:0]  DOUT              // code of the previous period's sample (see below)
);

  // ---------------------------------------------------------------- reset (DR-7)
  // RST follows RST_N low at once and is released by the first rising CLK edge after RST_N
  // rises (D = RST_N is 1 by then).  rstb is the asynchronous reset of every other flop.
  logic rstq, rstb;
  (* keep *) sky130_fd_sc_hd__dfrbp_2 u_rst (.CLK(CLK), .D(RST_N), .RESET_B(RST_N),
                                             .Q(rstq), .Q_N(RST));
  assign RSTB = rstq;
  // about 45 reset pins: one buffer keeps the release edge under 0.3 ns.  (The net is rstb and
  // the port RSTB: SPICE does not tell them apart, so the netlister renames the net.)
  (* keep *) sky130_fd_sc_hd__buf_4 u_rstbuf (.A(rstq), .X(rstb));

  // ---------------------------------------------------------------- clocks and window
  // The window opens when clkn falls (CLK rising) and closes when clkd rises: about 2.1 ns at tt
  // (1.5 to 3 ns at the corners) through five dlygate4sd3 and one dlygate4sd1 (about 0.39 and
  // 0.2 ns each on transistors at tt).  clk3, after three dlygate4sd3 and the dlygate4sd1
  // (about 1.4 ns), gives the sampling edge through the buf_4 below (1.48 ns at tt, 1.24 ns at
  // ss_1v71_m40 and ff_1v89_125: DR-10), 0.36 to 0.65 ns before the window closes (logic_gate).
  logic clkn, clk1, clk2, clk_s0, clk3, clk4, clkd, clk3n, sclk;
  (* keep *) sky130_fd_sc_hd__inv_2         u_clkn (.A(CLK),    .Y(clkn));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly1 (.A(CLK),    .X(clk1));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly2 (.A(clk1),   .X(clk2));
  (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 u_dly3 (.A(clk2),   .X(clk_s0));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly4 (.A(clk_s0), .X(clk3));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly5 (.A(clk3),   .X(clk4));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly6 (.A(clk4),   .X(clkd));
  // Sampling clock: clk3 through a buffer (fan-out 18 flops), low for the whole half period
  // from about 1.4 ns after the falling CLK edge until about 1.5 ns after the rising one.  The
  // sampling flops' masters follow the Φ lines all that time (a few fJ a clock), and the
  // low pulse is about 30 ns against 3 x 0.37 ns, the flop's minimum low pulse at ss_n40C_1v76
  // (DR-15).  Gating it from the rising CLK edge instead left a low pulse of 0.78 to 0.86 ns
  // at ss_1v71_m40 and ff_1v89_125.
  (* keep *) sky130_fd_sc_hd__buf_4 u_sclk (.A(clk3), .X(sclk));
  (* keep *) sky130_fd_sc_hd__inv_1 u_s3n  (.A(clk3), .Y(clk3n));

  // ---------------------------------------------------------------- phase lines
  logic [14:0] phi;
  for (genvar k = 0; k < 15; k++) begin : g_phi
    (* keep *) sky130_fd_sc_hd__xor2_1 u_phi (.A(TA[k]), .B(TB[k]), .X(phi[k]));
  end

  // ---------------------------------------------------------------- level detectors
  // AND(U) = Q5 ? NOR(Φ) : AND(Φ) and NOR(U) = Q5 ? AND(Φ) : NOR(Φ).  The direction latch is
  // kept on Φ: e = 1 when AND(Φ) was last high, 0 when NOR(Φ) was (or in reset).  The serving
  // direction, "UP when AND(U) was last high", is then e XOR Q5, and it needs no gate: in the
  // Gray count a fold at AND(Φ) always toggles bit 0 and a fold at NOR(Φ) always the bit left
  // of the lowest 1, whichever way the phase goes (see the count below).
  logic set_n, any_phi, e, eb;
  assign set_n   = ~(&phi & rstb);   // AND(Φ), masked in reset
  assign any_phi = |phi;             // NOT NOR(Φ)
  // NAND set-reset latch: set_n sets e, NOR(Φ) or reset clears it (reset wins).
  (* keep *) sky130_fd_sc_hd__nand2_1 u_e  (.A(set_n), .B(eb), .Y(e));
  (* keep *) sky130_fd_sc_hd__nand3_1 u_eb (.A(any_phi), .B(rstb), .C(e), .Y(eb));

  // ---------------------------------------------------------------- lead (DR-8, DR-21)
  // lead = 1 when ring B leads ring A (phase difference, modulo one cycle, in (0.5, 1)).
  // Each ring's taps 0, 5 and 10 have six edges a cycle, five stages (T2/6) apart; each edge
  // samples the other ring's same tap (rising edge: the tap; falling edge: its complement, so
  // every sample is "lead").  Both rings observe: the faster ring's edges are
  // the more frequent, so the update interval is at most T_fast/6 whichever way the phase runs
  // (DR-21: |Δf|max·(T_fast/6 + retiming) ≤ 0.4 cycle and < 31 ns).
  //   ring A, tap k:  rising TA_k takes TB_k;      falling TA_k takes NOT TB_k
  //   ring B, tap k:  rising TB_k takes NOT TA_k;  falling TB_k takes TA_k
  // At a fold the two edges coincide and a flop may go metastable.  Its value is written into
  // lead's latch a fixed time later, the same for both rings, so that writes land in the
  // order of their samples and the last write is the newest sample: each ring's edges of taps
  // 0, 5 and 10 toggle its parity p = T0 ^ T5 ^ T10, and p through eleven delay cells opens a
  // write pulse that four more cells close (the chain below).  A tap edge reaches its write
  // pulse 4.25 to 5.23 ns later at tt, 3.38 to 5.06 ns at ss_1v71_m40 and 3.20 to 4.42 ns at
  // ff_1v89_125 (DR-15: at least 3 ns; the same eleven cells and parity XOR on the whole epd
  // bench, schematic, 0.2 ns step), and the write pulse lasts at least 1.20 / 1.60 / 1.09 ns
  // (the same four pulse cells on the whole epd bench).  A retiming that follows the sampling
  // ring's own stages instead lets a slow ring's old sample land after a fresh one of the fast
  // ring (loop model: slips from 6.75 MHz at ff_1v89_125; doc/failures.md).
  // The samples: the six edges of a ring's taps 0, 5 and 10 run T0 up, T5 down, T10 up, T0
  // down, T5 up, T10 down, and each toggles the parity p = T0 ^ T5 ^ T10, so p falls at every
  // rising tap edge and rises at every falling one ((T0,T5,T10) = 010 -> 110 makes p 1 -> 0).
  // So two flops a ring, clocked by p's two edges, take the samples of all six edges: x on p
  // falling (rising tap edges), y on p rising (falling tap edges), each through a one-of-three
  // selector (a222oi) of the other ring's taps.  The selector's terms come from the ring's own
  // taps and hand over five stages away from the edges that use them, so the selected term is
  // the same just before and just after each of its edges (no select change at a clock):
  //   x (rising edges):  T0 up: T5 & ~T10;  T10 up: T0 & ~T5;   T5 up: T10 & ~T0
  //   y (falling edges): T5 down: T0 & ~T10; T0 down: T10 & ~T5; T10 down: T5 & ~T0
  // (each exactly one of three true at any time).  The AOI inverts: ring A's x stores NOT TB_k
  // (NOT lead's sample) and y NOT TB_k (the sample); ring B's x stores NOT TA_k (the sample) and
  // y NOT TA_k (NOT the sample).  The newest sample is y's while p is high, x's while it is low,
  // and holds until the ring's next tap edge, five stages later (about 7.6 ns at a 22 MHz ring),
  // after the write pulse has ended.  The flops' clock comes one XOR3 after the tap edge (0.34
  // to 0.40 ns, the kit's tt Liberty at 3 to 9 fF) and their data one AOI after the other
  // ring's tap (0.07 to 0.10 ns falling, 0.25 to 0.35 ns rising), so a flop takes the other
  // ring's tap up to about 0.3 ns later than a flop clocked by the tap itself: within that much
  // of a fold both rings' samples may say that the other ring leads (with flops on the taps,
  // within a setup time both said that they lead themselves), and the later write, which lands
  // last, names the ring whose edge came first.  (Before: six flops a ring, one for each tap
  // and edge direction, and a mux tree choosing the one that moved last; 252 transistors a
  // ring against 130 here.)
  logic pa, pb;
  logic [2:0] sxa, sya, sxb, syb;   // selector terms: index 0, 1, 2 = data of tap 0, 5, 10
  logic axa, aya, axb, ayb, xa, ya, xb, yb, xan, ybn;
  // ring A's terms (nor2b: Y = NOT A AND B_N)
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sxa0 (.A(TA[10]), .B_N(TA[5]),  .Y(sxa[0]));  // T5 & ~T10
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sxa2 (.A(TA[5]),  .B_N(TA[0]),  .Y(sxa[2]));  // T0 & ~T5
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sxa1 (.A(TA[0]),  .B_N(TA[10]), .Y(sxa[1]));  // T10 & ~T0
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sya1 (.A(TA[10]), .B_N(TA[0]),  .Y(sya[1]));  // T0 & ~T10
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sya0 (.A(TA[5]),  .B_N(TA[10]), .Y(sya[0]));  // T10 & ~T5
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sya2 (.A(TA[0]),  .B_N(TA[5]),  .Y(sya[2]));  // T5 & ~T0
  // ring B's terms, the same on TB
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sxb0 (.A(TB[10]), .B_N(TB[5]),  .Y(sxb[0]));
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sxb2 (.A(TB[5]),  .B_N(TB[0]),  .Y(sxb[2]));
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_sxb1 (.A(TB[0]),  .B_N(TB[10]), .Y(sxb[1]));
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_syb1 (.A(TB[10]), .B_N(TB[0]),  .Y(syb[1]));
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_syb0 (.A(TB[5]),  .B_N(TB[10]), .Y(syb[0]));
  (* keep *) sky130_fd_sc_hd__nor2b_1 u_syb2 (.A(TB[0]),  .B_N(TB[5]),  .Y(syb[2]));
  // selectors: NOT (the other ring's tap k), k chosen by the terms
  (* keep *) sky130_fd_sc_hd__a222oi_1 u_axa (.A1(sxa[0]), .A2(TB[0]), .B1(sxa[1]), .B2(TB[5]),
                                              .C1(sxa[2]), .C2(TB[10]), .Y(axa));
  (* keep *) sky130_fd_sc_hd__a222oi_1 u_aya (.A1(sya[0]), .A2(TB[0]), .B1(sya[1]), .B2(TB[5]),
                                              .C1(sya[2]), .C2(TB[10]), .Y(aya));
  (* keep *) sky130_fd_sc_hd__a222oi_1 u_axb (.A1(sxb[0]), .A2(TA[0]), .B1(sxb[1]), .B2(TA[5]),
                                              .C1(sxb[2]), .C2(TA[10]), .Y(axb));
  (* keep *) sky130_fd_sc_hd__a222oi_1 u_ayb (.A1(syb[0]), .A2(TA[0]), .B1(syb[1]), .B2(TA[5]),
                                              .C1(syb[2]), .C2(TA[10]), .Y(ayb));
  always_ff @(negedge pa or negedge rstb) if (!rstb) xa <= 1'b0; else xa <= axa;
  always_ff @(posedge pa or negedge rstb) if (!rstb) ya <= 1'b0; else ya <= aya;
  always_ff @(negedge pb or negedge rstb) if (!rstb) xb <= 1'b0; else xb <= axb;
  always_ff @(posedge pb or negedge rstb) if (!rstb) yb <= 1'b0; else yb <= ayb;
  // the newest sample of each ring, as lead's value
  logic ma, mb, wa, wb, set_a, rst_a, set_b, rst_b, lead, lead_n, rst_l;
  (* keep *) sky130_fd_sc_hd__inv_1  u_xan (.A(xa), .Y(xan));
  (* keep *) sky130_fd_sc_hd__inv_1  u_ybn (.A(yb), .Y(ybn));
  (* keep *) sky130_fd_sc_hd__mux2_1 u_ma (.A0(xan), .A1(ya),  .S(pa), .X(ma));
  (* keep *) sky130_fd_sc_hd__mux2_1 u_mb (.A0(xb),  .A1(ybn), .S(pb), .X(mb));
  (* keep *) sky130_fd_sc_hd__xor3_1 u_pa (.A(TA[0]), .B(TA[5]), .C(TA[10]), .X(pa));
  (* keep *) sky130_fd_sc_hd__xor3_1 u_pb (.A(TB[0]), .B(TB[5]), .C(TB[10]), .X(pb));
  // Retiming chains: each parity through eleven dlygate4sd3_1 (the retiming) and four
  // clkdlybuf4s50_1 (the write pulse).  On transistors a dlygate4sd3_1 is slowest at tt and a
  // clkdlybuf4s50_1 at ss_1v71_m40 (0.38 / 0.27 / 0.30 and 0.34 / 0.47 / 0.29 ns a cell at tt /
  // ss_1v71_m40 / ff_1v89_125, hand run of six-cell chains), so the pulse is widest where the
  // flops are slowest.  A chain that mixed the two kinds in the retiming as well was no longer
  // at ff_1v89_125 and cost 4% more time points (hand run of one chain at tt); fifteen cells a
  // ring, as many as the chain of fifteen dlygate4sd3_1 it replaces.
  logic [15:0] pad, pbd;   // the parities through the delay cells: pad[0] = pa
  assign pad[0] = pa;
  assign pbd[0] = pb;
  for (genvar n = 0; n < 15; n++) begin : g_rt
    if (n < 11) begin : g_sd3
      (* keep *) sky130_fd_sc_hd__dlygate4sd3_1   u_da (.A(pad[n]), .X(pad[n+1]));
      (* keep *) sky130_fd_sc_hd__dlygate4sd3_1   u_db (.A(pbd[n]), .X(pbd[n+1]));
    end else begin : g_s50
      (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_da (.A(pad[n]), .X(pad[n+1]));
      (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_db (.A(pbd[n]), .X(pbd[n+1]));
    end
  end
  // write pulses: from 11 to 15 cells after each edge
  (* keep *) sky130_fd_sc_hd__xor2_1 u_wa (.A(pad[11]), .B(pad[15]), .X(wa));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_wb (.A(pbd[11]), .B(pbd[15]), .X(wb));
  (* keep *) sky130_fd_sc_hd__and2_1  u_sa (.A(wa), .B(ma), .X(set_a));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_ra (.A_N(ma), .B(wa), .X(rst_a));
  (* keep *) sky130_fd_sc_hd__and2_1  u_sb (.A(wb), .B(mb), .X(set_b));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_rb (.A_N(mb), .B(wb), .X(rst_b));
  // NOR latch, cleared in reset.  A set wins over a reset while both are high, which happens
  // only when both rings' write pulses overlap at a fold, where either value reads within one
  // code; the one that ends later then writes alone.  (Without the priority, two unlike pulses
  // that end together would leave the latch to a race.)
  logic s_any, r_eff;
  (* keep *) sky130_fd_sc_hd__or2_1   u_sany (.A(set_a), .B(set_b), .X(s_any));
  (* keep *) sky130_fd_sc_hd__o21ba_1 u_reff (.A1(rst_a), .A2(rst_b), .B1_N(s_any), .X(r_eff));
  (* keep *) sky130_fd_sc_hd__inv_1   u_rstl (.A(rstb), .Y(rst_l));
  (* keep *) sky130_fd_sc_hd__nor3_1  u_lq   (.A(r_eff), .B(rst_l), .C(lead_n), .Y(lead));
  (* keep *) sky130_fd_sc_hd__nor2_1  u_lqn  (.A(s_any), .B(lead), .Y(lead_n));

  // ---------------------------------------------------------------- request and count
  // REQ = lead XOR Q5 is a level; an event is REQ outside the window, and its rising edge
  // clocks the count.  The count's new Q5 clears REQ through four clkdlybuf4s50_1 (slowest at
  // ss_1v71_m40, where the flops are slowest), so a served event lasts 1.56 ns or more at tt
  // and 2.05 ns or more at ss_1v71_m40 (epd bench; DR-15).  A request met by the window is held
  // until it closes (deferred, never dropped); served, it is gone (never doubled).  Reset:
  // m = 8 (n = 4, Gray 1100), lead = 0, e = 0.  Q5 is the parity of the Gray count.  REQ and the event gate are kit cells, so that
  // no synthesis can fold them into a two-level form with a hazard; a single input changes at
  // a time (lead, or one Gray bit), so the XOR tree gives clean edges.
  logic [3:0] g;       // Gray code of m
  logic p01, p23, q5, q5d1, q5d2, q5d3, q5d, req, ev;
  (* keep *) sky130_fd_sc_hd__xor2_1 u_p01 (.A(g[0]), .B(g[1]), .X(p01));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_p23 (.A(g[2]), .B(g[3]), .X(p23));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_q5  (.A(p01), .B(p23), .X(q5));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_q5d1 (.A(q5),   .X(q5d1));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_q5d2 (.A(q5d1), .X(q5d2));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_q5d3 (.A(q5d2), .X(q5d3));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_q5d4 (.A(q5d3), .X(q5d));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_req (.A(q5d), .B(lead), .X(req));
  // The event, in two terms (DR-15):
  //   hold = req AND (outside the window OR ev): clkn and clkd both low = inside the window,
  //          where a request waits; an event once started holds itself until the new Q5
  //          clears the request, so the window's opening defers an event but never shortens it;
  //   ev   = hold OR (ev AND NOT evd AND rstb): an event also lasts at least as long as ev takes
  //          through four clkdlybuf4s50_1 (evd), even when its request is a runt.  Runt requests
  //          come from a fold, where both rings' write pulses overlap and a lead flop that took
  //          coincident edges may still be resolving: lead then changes inside the write, and
  //          the plain hold gave a 0.22 ns event at tt (epd bench).  A runt request now gives a
  //          whole event; if lead has gone back, the next request undoes the step (a fold, where
  //          either count reads within one code).  rstb clears the loop in reset.  Narrowest
  //          event with both terms: 2.25 / 3.39 / 1.84 ns at tt / ss_1v71_m40 / ff_1v89_125
  //          (short runs of the epd bench's first case, schematic, 0.2 ns step).
  logic hold, evd1, evd2, evd3, evd, evdn;
  (* keep *) sky130_fd_sc_hd__o31a_1 u_hold (.A1(clkn), .A2(clkd), .A3(ev), .B1(req), .X(hold));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_evd1 (.A(ev),   .X(evd1));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_evd2 (.A(evd1), .X(evd2));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_evd3 (.A(evd2), .X(evd3));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_evd4 (.A(evd3), .X(evd));
  (* keep *) sky130_fd_sc_hd__inv_1  u_evdn (.A(evd), .Y(evdn));
  (* keep *) sky130_fd_sc_hd__a31o_1 u_ev   (.A1(ev), .A2(evdn), .A3(rstb), .B1(hold), .X(ev));
  always_ff @(posedge ev or negedge rstb)
    if (!rstb) g <= 4'b1100;
    else begin
      g[0] <= g[0] ^ e;                               // fold at AND(Φ)
      g[1] <= g[1] ^ (~e &  g[0]);                    // fold at NOR(Φ): left of lowest 1
      g[2] <= g[2] ^ (~e & ~g[0] &  g[1]);
      g[3] <= g[3] ^ (~e & ~g[0] & ~g[1] & g[2]);     // m = 0 and 15 toggle nothing: clamp
    end

  // ---------------------------------------------------------------- sampling (DR-10)
  // 18 flops take Φ and the count at sclk's rising edge, about 1.5 ns into the window: after
  // a last event's clock-to-Q and the parity XORs, and while events are held.  Gray bit 2 of m
  // is 1 exactly in range (m = 4..11).  Past an end the sample is forced to full scale: Φs = 0
  // and count 7 (Gray 1110, Q5 = 1, so U = 1: code 127) or 0 (Gray 0110, Q5 = 0: code 0).
  // The Φ flops and s0 are cleared from the sampling edge to the window's end (rb_s);
  // s1 takes 1.  The sampled Gray bit 2 is then always 1 and is not stored.
  logic [14:0] ps;
  logic s0, s1, s3, rb_s;
  assign rb_s = rstb & (g[2] | clk3n | clkd);
  always_ff @(posedge sclk or negedge rb_s)
    if (!rb_s) begin ps <= '0; s0 <= 1'b0; end
    else begin ps <= phi; s0 <= g[0]; end
  always_ff @(posedge sclk or negedge rstb)
    if (!rstb) begin s1 <= 1'b0; s3 <= 1'b1; end   // reset sample: m = 8, code 64
    else begin s1 <= g[1] | ~g[2]; s3 <= g[3]; end

  // Binary of the sample: Q7 = s3, Q6 = NOT (s3 XOR s1), Q5 = Q6 XOR s0.
  logic q7s, q6s, q5s, z;
  assign q7s = s3;
  assign q6s = ~(s3 ^ s1);
  assign q5s = q6s ^ s0;

  // ---------------------------------------------------------------- DAC lines
  // DP = line XOR CH from one xor2_1 a line; DN = NOT DP through an inv_1 on the DP line (it
  // drives the same dacdrv gate as DP does).  DN follows DP by one inverter delay on every edge,
  // both directions alike: +0.11 / +0.18 / +0.08 ns on line 13 at tt / ss_1v71_m40 /
  // ff_1v89_125 (dn_skew_ns of the logic_gate bench; an XNOR a line, as before, gave -0.11 /
  // -0.21 / -0.07 ns from the XOR / XNOR mismatch, at 8 more transistors a line).  A skew
  // delays the line's differential step by half its value (under 0.1 ns, against the 1.2 to
  // 1.5 ns sampling delay already in the loop) and adds a common-mode blip of its length that
  // the differential transconductor rejects; the step's charge is unchanged.
  // Unary line k: Uk = Φsk XOR Q5s, so DPk = Φsk XOR z with z = Q5s XOR CH (fan-out 15: x2).
  (* keep *) sky130_fd_sc_hd__xor2_2 u_z (.A(q5s), .B(CH), .X(z));
  for (genvar k = 0; k < 15; k++) begin : g_dac
    (* keep *) sky130_fd_sc_hd__xor2_1 u_p (.A(ps[k]), .B(z), .X(DP[k]));
    (* keep *) sky130_fd_sc_hd__inv_1  u_n (.A(DP[k]), .Y(DN[k]));
  end
  logic [2:0] qs;
  assign qs = {q7s, q6s, q5s};
  for (genvar k = 0; k < 3; k++) begin : g_dacb
    (* keep *) sky130_fd_sc_hd__xor2_1 u_p (.A(qs[k]), .B(CH), .X(DP[15+k]));
    (* keep *) sky130_fd_sc_hd__inv_1  u_n (.A(DP[15+k]), .Y(DN[15+k]));
  end

  // ---------------------------------------------------------------- DOUT
  // Σ = popcount of Φs by 11 full adders; ΣU = Q5s ? 15 − Σ : Σ = Σ XOR Q5s.
  // DOUT = 16·cnt + ΣU of the sample, registered as below: DOUT after rising edge k+1 (through
  // CLK high) is the code sampled about 1.5 ns after rising edge k (one clock of latency).
  logic [4:0] sa, ca;
  logic       sb0, cb0, cb1, sc0, cc0, sc1, cc1, cc2;
  logic [3:0] sum;
  for (genvar k = 0; k < 5; k++) begin : g_fa
    (* keep *) sky130_fd_sc_hd__fa_1 u_a (.A(ps[3*k]), .B(ps[3*k+1]), .CIN(ps[3*k+2]),
                                          .SUM(sa[k]), .COUT(ca[k]));
  end
  (* keep *) sky130_fd_sc_hd__fa_1 u_b0 (.A(sa[0]), .B(sa[1]), .CIN(sa[2]), .SUM(sb0), .COUT(cb0));
  (* keep *) sky130_fd_sc_hd__fa_1 u_b1 (.A(sa[3]), .B(sa[4]), .CIN(sb0), .SUM(sum[0]), .COUT(cb1));
  (* keep *) sky130_fd_sc_hd__fa_1 u_c0 (.A(ca[0]), .B(ca[1]), .CIN(ca[2]), .SUM(sc0), .COUT(cc0));
  (* keep *) sky130_fd_sc_hd__fa_1 u_c1 (.A(ca[3]), .B(ca[4]), .CIN(cb0), .SUM(sc1), .COUT(cc1));
  (* keep *) sky130_fd_sc_hd__fa_1 u_c2 (.A(sc0), .B(sc1), .CIN(cb1), .SUM(sum[1]), .COUT(cc2));
  (* keep *) sky130_fd_sc_hd__fa_1 u_d0 (.A(cc0), .B(cc1), .CIN(cc2), .SUM(sum[2]), .COUT(sum[3]));

  // Register: seven latches, transparent while sclk is low, so that the sampling flops are the
  // master and these the slave of one register (20 transistors a bit against a flop's 28).  The
  // latches open when sclk falls, 1.6 / 1.5 / 1.3 ns after the falling CLK edge at tt /
  // ss_1v71_m40 / ff_1v89_125 (logic_gate: the delay chain's falling edge), when the sample of
  // rising edge k has stood for some 30 ns, and close
  // at sclk's rising edge about 1.5 ns after rising edge k+1, as the flops take the next sample
  // (hold: the flops' clock-to-Q on the same sclk net, and the clear through rb_s, which starts
  // at clk3n's fall and passes an o31a and the flops' reset-to-Q).  So DOUT holds the code
  // sampled after rising edge k from about 1.5 ns after the falling edge that follows it until
  // 1.5 ns after the next falling edge: through the whole of CLK high after rising edge k+1,
  // and the reads half a period after each rising edge see it.  DOUT[6] resets to 1 (code 64)
  // through a reset latch between two inverters (the kit has no set latch).
  logic [5:0] dol;
  logic       q7n, do6n;
  assign dol = {q6s, q5s, sum ^ {4{q5s}}};
  for (genvar k = 0; k < 6; k++) begin : g_dout
    (* keep *) sky130_fd_sc_hd__dlrtn_1 u_do (.D(dol[k]), .GATE_N(sclk), .RESET_B(rstb), .Q(DOUT[k]));
  end
  (* keep *) sky130_fd_sc_hd__inv_1   u_q7n  (.A(q7s), .Y(q7n));
  (* keep *) sky130_fd_sc_hd__dlrtn_1 u_do6  (.D(q7n), .GATE_N(sclk), .RESET_B(rstb), .Q(do6n));
  (* keep *) sky130_fd_sc_hd__inv_1   u_do6n (.A(do6n), .Y(DOUT[6]));

  // ---------------------------------------------------------------- chop and guard
  // Ripple divider on falling CLK edges: c0 toggles on each, c1 on every 2nd, CH on every 4th
  // (f_CLK/8).  CH and CHB are the Q and Q_N of one flop.  CH changes three clock-to-Q delays
  // after CLK falls; GUARD rises one gate after it, so GUARD is up first.
  logic c0, c0n, c1, c1n;
  (* keep *) sky130_fd_sc_hd__dfrbp_1 u_div0 (.CLK(clkn), .D(c0n), .RESET_B(rstb), .Q(c0), .Q_N(c0n));
  (* keep *) sky130_fd_sc_hd__dfrbp_1 u_div1 (.CLK(c0n),  .D(c1n), .RESET_B(rstb), .Q(c1), .Q_N(c1n));
  (* keep *) sky130_fd_sc_hd__dfrbp_2 u_ch (.CLK(c1n),  .D(CHB), .RESET_B(rstb), .Q(CH), .Q_N(CHB));
  (* keep *) sky130_fd_sc_hd__nand2_2 u_guard  (.A(CLK), .B(rstb), .Y(GUARD));
  (* keep *) sky130_fd_sc_hd__and2_2  u_guardb (.A(CLK), .B(rstb), .X(GUARDB));

endmodule

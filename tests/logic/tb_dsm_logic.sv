// Self-checking Icarus bench of dsm_logic (RTL, kit cell models) with a behavioural model of
// cco2's two 15-stage rings.  Closing line: "N passed, N failed".
//
// Ring model: each ring is an edge counter; edge e of a ring toggles one tap, and the taps after
// edge e are tap_k = ((e + 14k) mod 30) < 15 (a 15-stage inverting ring, one stage = 1/30 cycle).
// d = eA - eB is the phase difference in stages (ring A ahead), so the phase-implied code is
// 64 + d + floor(d/15), clamped to 0..127; on d = 15j both 16·cnt + 15 and 16·(cnt+1) are right.
// Ring A runs at F0; ring B at F0 plus a set offset, or "slips" one stage in K edges.  The rings
// stop while RST is high and restart when it falls, as cco2 does.
//
// Delays: kit functional models (gates without delay, flops 0.3 ns clock-to-Q) and the
// behavioural delay cells of delay_cells.v (window 2.15 ns, sampling edge 0.98 ns after CLK).
//
// Checks (design review DR-7 to DR-10):
//  - reset: no output X or Z in reset and at every clock after it; RST released on the first
//    rising CLK edge after RST_N rises; GUARD, CH, CHB, RSTB as specified.
//  - release of reset at 16 phase differences of the rings.
//  - fold crossings (at the AND(Φ) fold and the NOR(Φ) fold, up and down) with the request
//    placed at 0.1 ns steps from 1 ns before to 3.5 ns after the rising CLK edge: one count
//    each way, never none or two, no count change inside the window.
//  - double AND pulses: the phase wiggles across a fold several times in a short burst.
//  - both rings' write pulses overlapping (ring B a tenth of a stage off a tap edge of ring A,
//    at and away from a fold), and requests placed just before the window opens (DR-15).
//  - always: an event, once started, ends only after its request has cleared (the window never
//    cuts it) and lasts at least its minimum hold; at the end, that events and overlapping
//    write pulses were seen.
//  - saturation: 3 half-cycles past each end and back: DOUT at the rail, the DAC lines at full
//    scale, first in-range code within 1 of the phase-implied code, code monotonic.
//  - at every sample: once settled (no fold crossing for half a ring period plus two stages and
//    the window), DOUT of the next clock is the phase-implied code, Q5 == lead, no request
//    pending; always: DN == NOT DP and DOUT equals the code that the DAC lines showed; DOUT
//    changes only within 3 ns after a falling CLK edge (it holds through CLK high).
`timescale 1ns / 1ps
module tb_dsm_logic;
  reg  [14:0] TA, TB;
  reg         CLK, RST_N;
  wire [17:0] DP, DN;
  wire        CH, CHB, GUARD, GUARDB, RST, RSTB;
  wire [6:0]  DOUT;

  dsm_logic dut (.TA(TA), .TB(TB), .CLK(CLK), .RST_N(RST_N), .DP(DP), .DN(DN), .CH(CH),
                 .CHB(CHB), .GUARD(GUARD), .GUARDB(GUARDB), .RST(RST), .RSTB(RSTB),
                 .DOUT(DOUT));

  // ------------------------------------------------------------------ bookkeeping
  integer n_pass = 0, n_fail = 0, errors = 0, case_err0 = 0;
  string case_name;
  task begin_case(input string name);
    begin case_name = name; case_err0 = errors; end
  endtask
  task end_case;
    begin
      if (errors == case_err0) n_pass = n_pass + 1;
      else begin
        n_fail = n_fail + 1;
        $display("FAIL %0s (%0d errors)", case_name, errors - case_err0);
      end
    end
  endtask
  task err(input string msg);
    begin
      errors = errors + 1;
      if (errors < 60) $display("  error at %0.3f ns in %0s: %0s", $realtime, case_name, msg);
    end
  endtask

  // ------------------------------------------------------------------ rings
  localparam real F0  = 9.0e6;                // Hz, cco2 at tt
  localparam real DT0 = 1.0e9 / (30.0 * F0);  // ns, one stage
  localparam real T_RETIME = 11.0 * 0.40;     // ns: lead's write after a tap edge (11 delay cells)
  localparam real T_SETTLE = 17.0 * DT0 + 4.0; // half a ring period, two stages, window, margin
  integer eA = 0, eB = 0;
  real    tA_last = 0.0, tB_last = 0.0;
  real    startA = 1.0, startB = 1.0;
  real    dtB_run = DT0;
  integer slipB = 0, slipK = 10;
  integer zone = 0;                 // side of the nearest fold, from d
  real    t_fold = 0.0, t_release = 0.0;

  function automatic [14:0] taps(input integer e);
    integer k, m;
    begin
      for (k = 0; k < 15; k = k + 1) begin
        m = (e + 14 * k) % 30;
        if (m < 0) m = m + 30;
        taps[k] = (m < 15);
      end
    end
  endfunction

  function automatic integer fdiv15(input integer d);   // floor(d / 15)
    fdiv15 = (d >= 0) ? d / 15 : -((-d + 14) / 15);
  endfunction

  task note_d;
    integer d, z;
    begin
      d = eA - eB;
      if (d % 15 != 0) begin
        z = fdiv15(d);
        if (z != zone) begin zone = z; t_fold = $realtime; end
      end
    end
  endtask

  always @(negedge RST) begin : ring_a
    t_release = $realtime;
    #(startA);
    while (RST === 1'b0) begin
      eA = eA + 1; TA = taps(eA); tA_last = $realtime; note_d;
      #(DT0);
    end
  end

  always @(negedge RST) begin : ring_b
    #(startB);
    while (RST === 1'b0) begin
      eB = eB + 1; TB = taps(eB); tB_last = $realtime; note_d;
      if (slipB > 0)      begin slipB = slipB - 1; #(DT0 * (1.0 + 1.0 / slipK)); end
      else if (slipB < 0) begin slipB = slipB + 1; #(DT0 * (1.0 - 1.0 / slipK)); end
      else                #(dtB_run);
    end
  end

  // Stop the rings with ring B `pd` stages behind ring A (pd may be negative or fractional).
  task park_rings(input real pd);
    integer di;
    begin
      di = $rtoi($floor(pd));
      eA = 3000; eB = eA - di;
      TA = taps(eA); TB = taps(eB);
      startA = 0.5 * DT0;
      startB = startA + (pd - di) * DT0;
      zone = fdiv15(di);
      dtB_run = DT0; slipB = 0;
    end
  endtask

  // ------------------------------------------------------------------ clock
  reg  clk_free = 1'b1, have_rise = 1'b0;
  real t_rise_req = 0.0, t_clk_rise = -100.0, t_clk_fall = -100.0;
  initial begin
    CLK = 1'b0;
    forever begin
      if (clk_free) #(31.25);
      else begin
        #(31.25);
        wait (have_rise);
        if (t_rise_req > $realtime) #(t_rise_req - $realtime);
        have_rise = 1'b0;
      end
      CLK = 1'b1; t_clk_rise = $realtime;
      #(31.25);
      CLK = 1'b0; t_clk_fall = $realtime;
    end
  end

  // ------------------------------------------------------------------ code helpers
  function automatic integer clamp(input integer c);
    clamp = (c > 127) ? 127 : ((c < 0) ? 0 : c);
  endfunction
  function automatic integer code_ok(input integer dout, input integer d);
    begin
      code_ok = (dout == clamp(64 + d + fdiv15(d))) ||
                ((d % 15 == 0) && (dout == clamp(63 + d + fdiv15(d))));
    end
  endfunction
  function automatic integer code_dist(input integer dout, input integer d);
    integer a, b;
    begin
      a = dout - clamp(64 + d + fdiv15(d)); if (a < 0) a = -a;
      b = dout - clamp(63 + d + fdiv15(d)); if (b < 0) b = -b;
      code_dist = (d % 15 == 0 && b < a) ? b : a;
    end
  endfunction
  function automatic integer n_of(input [3:0] g);   // n = m - 4 from the Gray code of m
    reg [3:0] b;
    begin
      b[3] = g[3]; b[2] = b[3] ^ g[2]; b[1] = b[2] ^ g[1]; b[0] = b[1] ^ g[0];
      n_of = b - 4;
    end
  endfunction
  function automatic integer dac_code(input [17:0] dp, input ch);
    reg [17:0] l;
    integer k, s;
    begin
      l = dp ^ {18{ch}};
      s = 0;
      for (k = 0; k < 15; k = k + 1) s = s + l[k];
      dac_code = 64 * l[17] + 32 * l[16] + 16 * l[15] + s;
    end
  endfunction

  // ------------------------------------------------------------------ monitors
  reg     checking = 1'b0;          // after the first reset
  reg     smp_valid = 1'b0, smp_settled = 1'b0, smp_near = 1'b0;
  integer smp_d = 0, smp_dac = 0;
  integer n_settled = 0, n_unsettled = 0, max_unsettled = 0;
  // monitoring of the saturation run
  reg     sat_run = 1'b0;
  integer last_settled_dout = -1, sat_dir = 0, sat_bad_mono = 0, dout_i = 0;
  reg     was_rail = 1'b0, first_after_rail_checked = 1'b1;

  // Sample: the sampling flops take Φ and the count at dut.sclk's rising edge.
  always @(posedge dut.sclk) if (checking && RST === 1'b0) begin
    smp_d = eA - eB;
    smp_near = ($realtime - tA_last < 0.002) || ($realtime - tB_last < 0.002);
    smp_settled = ($realtime - t_fold > T_SETTLE) && ($realtime - t_release > T_SETTLE + 2 * DT0);
    if (smp_settled) begin
      if ((^dut.g) !== dut.lead) err("settled sample: Q5 != lead");
      if (dut.req !== 1'b0) err("settled sample: request pending");
    end
    #(0.6);
    if (DN !== ~DP) err("DN is not NOT DP");
    smp_dac = dac_code(DP, CH);
    smp_valid = 1'b1;
  end

  // DOUT on the next rising edge is the sampled code.
  always @(posedge CLK) if (checking) begin
    #(0.5);
    if (^{DP, DN, CH, CHB, GUARD, GUARDB, RST, RSTB, DOUT} === 1'bx)
      err("an output is X or Z");
    if (RST === 1'b0 && smp_valid) begin
      if (DOUT !== smp_dac) err("DOUT differs from the code on the DAC lines");
      if (smp_settled) begin
        n_settled = n_settled + 1;
        if (!(code_ok(DOUT, smp_d) || (smp_near && (code_ok(DOUT, smp_d - 1) ||
                                                    code_ok(DOUT, smp_d + 1)))))
          err($sformatf("settled DOUT %0d, phase-implied %0d (d = %0d)", DOUT,
                        clamp(64 + smp_d + fdiv15(smp_d)), smp_d));
        if (sat_run) begin
          dout_i = DOUT;
          if (last_settled_dout >= 0 &&
              ((sat_dir > 0 && dout_i < last_settled_dout - 1) ||
               (sat_dir < 0 && dout_i > last_settled_dout + 1))) begin
            sat_bad_mono = sat_bad_mono + 1;
            err($sformatf("code not monotonic: %0d after %0d", DOUT, last_settled_dout));
          end
          last_settled_dout = DOUT;
        end
      end else begin
        n_unsettled = n_unsettled + 1;
        if (code_dist(DOUT, smp_d) > max_unsettled) max_unsettled = code_dist(DOUT, smp_d);
      end
      if (sat_run) begin
        if (DOUT == 127 || DOUT == 0) begin
          was_rail = 1'b1;
          if (DP !== ({18{DOUT == 127}} ^ {18{CH}})) err("DAC lines not at full scale");
        end else if (was_rail) begin
          was_rail = 1'b0;
          if (code_dist(DOUT, smp_d) > 1)
            err($sformatf("first in-range code %0d, phase-implied %0d", DOUT,
                          clamp(64 + smp_d + fdiv15(smp_d))));
        end
      end
    end
    smp_valid = 1'b0;
  end

  // DOUT's latches are transparent while the sampling clock is low: DOUT changes only just
  // after a falling CLK edge (the sampling clock falls about 1 ns after it here), so it holds
  // through CLK high, where it is checked above and where the posts read it (half a period
  // after the rising edge, at the falling edge itself).
  always @(DOUT) if (checking && RST === 1'b0 && RSTB === 1'b1) begin
    if (!($realtime - t_clk_fall > 0.0 && $realtime - t_clk_fall < 3.0))
      err($sformatf("DOUT changed %0.2f ns after the falling CLK edge", $realtime - t_clk_fall));
  end

  // No count change inside the window (0.35 ns after the edge: an event that began before
  // the window ends there, with the flops' 0.3 ns; the window closes at 2.15 ns).
  always @(dut.g) if (checking && RST === 1'b0) begin
    if ($realtime - t_clk_rise > 0.35 && $realtime - t_clk_rise < 2.1)
      err($sformatf("count changed %0.2f ns after the rising CLK edge", $realtime - t_clk_rise));
  end

  // An event once started is never cut (DR-15): ev falls only after the request it serves has
  // cleared, whatever the window does.  Both rings' write pulses high together are counted.
  integer n_ev_cut = 0, n_ev = 0, n_overlap = 0;
  real    t_ev_rise = 0.0;
  always @(posedge dut.ev) t_ev_rise = $realtime;
  always @(negedge dut.ev) if (checking && RST === 1'b0) begin
    n_ev = n_ev + 1;
    if ($realtime - t_ev_rise < 1.4)   // four clkdlybuf4s50_1 of the minimum hold (1.52 ns here)
      err($sformatf("an event of %0.2f ns", $realtime - t_ev_rise));
    if (dut.req !== 1'b0) begin
      n_ev_cut = n_ev_cut + 1;
      err("an event ended while its request was still pending (cut by the window)");
    end
  end
  always @(posedge dut.wa or posedge dut.wb) if (checking && dut.wa === 1'b1 && dut.wb === 1'b1)
    n_overlap = n_overlap + 1;

  // CH: changes only just after falling CLK edges, every 4th one; CHB, GUARD, RSTB.
  integer falls_since_ch = 0;
  always @(negedge CLK) falls_since_ch = falls_since_ch + 1;
  always @(CH) if (checking && RST === 1'b0 && $realtime > 0) begin
    if ($realtime - t_clk_fall > 3.0) err("CH changed away from a falling CLK edge");
    if (falls_since_ch != 4) err($sformatf("CH toggled after %0d falling edges", falls_since_ch));
    falls_since_ch = 0;
  end
  always @(posedge RST) falls_since_ch = -1000;   // restarts after reset
  always @(negedge RST) falls_since_ch = 0;
  always @(posedge CLK) if (checking) begin
    #(5.0);
    if (GUARD !== RST) err("GUARD is not RST while CLK is high");
    if (GUARDB !== ~GUARD || CHB !== ~CH || RSTB !== ~RST) err("a complement output is wrong");
    #(31.25);
    if (GUARD !== 1'b1) err("GUARD is low while CLK is low");
  end

  // ------------------------------------------------------------------ test steps
  task clocks(input integer n);
    integer i;
    begin for (i = 0; i < n; i = i + 1) @(posedge CLK); end
  endtask

  // Move ring B by `stages` (sign: + = B falls behind, the code rises), K edges a stage.
  task slip(input integer stages, input integer k);
    begin
      slipK = k; slipB = stages * k;
      wait (slipB == 0);
    end
  endtask

  // One fold crossing (dir = +1 or -1) with the request placed x ns after the rising edge.
  task fold_case(input integer dir, input real x);
    integer n0;
    begin
      n0 = n_of(dut.g);
      @(posedge CLK); clk_free = 1'b0;
      @(negedge CLK); #(31.25);
      slipK = 10; slipB = dir * 10;
      // The first lead flop to take a tap edge after the crossing changes (clock-to-Q 0.3 ns
      // after the edge); lead follows the retiming delay after that edge: that is the
      // request; put the rising CLK edge x ns before it.
      @(dut.xa or dut.ya or dut.xb or dut.yb);
      t_rise_req = $realtime - 0.3 + T_RETIME - x;
      have_rise = 1'b1; clk_free = 1'b1;
      wait (slipB == 0);
      clocks(5);
      if (n_of(dut.g) != n0 + dir)
        err($sformatf("count %0d after one crossing from %0d (dir %0d)", n_of(dut.g), n0, dir));
      if ((^dut.g) !== dut.lead) err("Q5 != lead after the crossing");
    end
  endtask

  integer i, j, n_start, n_end;
  real    x, pd;
  initial begin
    TA = 15'd0; TB = 15'd0;
    RST_N = 1'b0;
    park_rings(0.0);
    // ---------------------------------------------------------------- reset
    begin_case("reset: outputs known and at their reset values");
    clocks(3); #(5.0);
    if (^{DP, DN, CH, CHB, GUARD, GUARDB, RST, RSTB, DOUT} === 1'bx) err("X or Z in reset");
    if (RST !== 1'b1 || RSTB !== 1'b0 || GUARD !== 1'b1 || GUARDB !== 1'b0 || CH !== 1'b0 ||
        CHB !== 1'b1 || DOUT !== 7'd64 || dut.lead !== 1'b0 || n_of(dut.g) != 4)
      err("wrong value in reset");
    end_case;
    checking = 1'b1;

    begin_case("reset: RST released by the first rising CLK edge after RST_N");
    @(negedge CLK); #(7.0); RST_N = 1'b1;
    #(20.0); if (RST !== 1'b1) err("RST fell before a rising CLK edge");
    @(posedge CLK); #(1.0); if (RST !== 1'b0) err("RST still high after the rising edge");
    clocks(20);
    end_case;

    // ---------------------------------------------------------------- reset at 16 phases
    for (i = 0; i < 16; i = i + 1) begin
      pd = -13.5 + 1.8 * i;
      begin_case($sformatf("reset released at a phase difference of %0.1f stages", pd));
      RST_N = 1'b0; clocks(3); park_rings(pd);
      @(negedge CLK); #(11.0 + i); RST_N = 1'b1;
      clocks(12);
      if ((^dut.g) !== dut.lead) err("Q5 != lead");
      end_case;
    end

    // ---------------------------------------------------------------- fold placement
    // The last release left ring B 13.5 stages behind: step to 14.5, under the AND(Φ) fold.
    slip(1, 10); clocks(4);
    for (i = 0; i <= 45; i = i + 1) begin
      x = -1.0 + 0.1 * i;
      begin_case($sformatf("AND fold up, request %0.1f ns after CLK", x));
      fold_case(+1, x); end_case;
      begin_case($sformatf("AND fold down, request %0.1f ns after CLK", x));
      fold_case(-1, x); end_case;
    end
    slip(-15, 4); clocks(4);               // to -0.5 stages, under the NOR(Φ) fold
    for (i = 0; i <= 45; i = i + 1) begin
      x = -1.0 + 0.1 * i;
      begin_case($sformatf("NOR fold up, request %0.1f ns after CLK", x));
      fold_case(+1, x); end_case;
      begin_case($sformatf("NOR fold down, request %0.1f ns after CLK", x));
      fold_case(-1, x); end_case;
    end

    // ---------------------------------------------------------------- double AND pulses
    slip(15, 4); clocks(4);                // to 14.5 stages
    for (i = 0; i < 20; i = i + 1) begin
      begin_case($sformatf("double AND pulses, burst %0d", i));
      n_start = n_of(dut.g);
      @(posedge CLK); #(0.37 * i);
      slip(+1, 3 + i % 5);
      #(2.1 * (i % 7));
      slip(-1, 3 + (i + 2) % 5);
      if (i % 2) begin #(1.3 * (i % 4)); slip(+1, 3 + (i + 1) % 4); end
      clocks(5);
      n_end = n_start + (i % 2);
      if (n_of(dut.g) != n_end) err($sformatf("count %0d, expected %0d", n_of(dut.g), n_end));
      if ((^dut.g) !== dut.lead) err("Q5 != lead");
      if (i % 2) begin slip(-1, 10); clocks(4); end   // back under the fold, settled
      end_case;
    end

    // ---------------------------------------------------------------- overlapping writes
    // Rings at equal frequency with ring B a tenth of a stage off a tap edge of ring A: every
    // write pulse of one ring overlaps one of the other.  Away from a fold the two samples agree;
    // at a fold (d near 0 or 15) they may differ, and a set wins: lead, Q5 and the code settle.
    for (i = 0; i < 8; i = i + 1) begin
      pd = 5.0 * (i / 2) + ((i % 2) ? 0.1 : -0.1);
      begin_case($sformatf("write pulses of both rings overlapping, %0.1f stages", pd));
      j = n_overlap;
      RST_N = 1'b0; clocks(3); park_rings(pd);
      @(negedge CLK); #(9.0 + i); RST_N = 1'b1;
      clocks(12);
      if (n_overlap - j < 10) err($sformatf("only %0d overlapping write pulses", n_overlap - j));
      if ((^dut.g) !== dut.lead) err("Q5 != lead");
      end_case;
    end
    slip(-1, 10); clocks(4);

    // ---------------------------------------------------------------- events at the window's opening
    // The request placed 0.05 to 0.45 ns before the rising CLK edge, fold crossings both ways: the
    // event starts outside the window and must run to its end (the ev monitor), one count each.
    for (i = 0; i < 5; i = i + 1) begin
      x = -0.05 - 0.1 * i;
      begin_case($sformatf("event started %0.2f ns before the window opens, up and down", -x));
      fold_case(+1, x); fold_case(-1, x); end_case;
    end

    // ---------------------------------------------------------------- saturation
    // Ring B 1 MHz slower, then faster: the code moves 1.9 codes a clock.  The ends are at
    // d = +60 and -60; 3 half-cycles past them is +105 and -105.
    sat_run = 1'b1;
    begin_case("saturation: up to 3 half-cycles past code 127");
    sat_dir = +1; last_settled_dout = -1;
    dtB_run = 1.0e9 / (30.0 * (F0 - 1.0e6));
    wait (eA - eB >= 105); end_case;
    begin_case("saturation: down to 3 half-cycles past code 0");
    sat_dir = -1; last_settled_dout = -1;
    dtB_run = 1.0e9 / (30.0 * (F0 + 1.0e6));
    wait (eA - eB <= -105); end_case;
    begin_case("saturation: back to mid-scale");
    sat_dir = +1; last_settled_dout = -1;
    dtB_run = 1.0e9 / (30.0 * (F0 - 1.0e6));
    wait (eA - eB >= 0);
    dtB_run = DT0; clocks(6);
    end_case;
    sat_run = 1'b0;

    // ---------------------------------------------------------------- summary
    checking = 1'b0;
    begin_case("monitors: settled samples were checked");
    if (n_settled < 1000) err($sformatf("only %0d settled samples", n_settled));
    end_case;
    begin_case("monitors: events checked, write pulses overlapped");
    if (n_ev < 200) err($sformatf("only %0d events", n_ev));
    if (n_overlap < 80) err($sformatf("only %0d overlapping write pulses", n_overlap));
    end_case;
    $display("events %0d (cut by the window %0d), overlapping write pulses %0d", n_ev, n_ev_cut, n_overlap);
    $display("settled samples %0d, unsettled %0d (largest distance from the phase-implied code %0d)",
             n_settled, n_unsettled, max_unsettled);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

  initial begin
    #(2.0e6);
    $display("FAIL watchdog: the bench did not finish in 2 ms");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $finish;
  end
endmodule

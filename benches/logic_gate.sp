* logic_gate: the mapped detector logic (dsm_logic) on kit cell transistors
* Window width, sampling edge and DAC line delay after the rising CLK edge, and the supply
* current, with cco2's taps given by sources: ring A at 9 MHz, ring B at 8.99 MHz starting a
* quarter cycle behind (ring A leads; the phase difference moves by 0.01 cycle a microsecond).
* Reset is released at 300 ns and takes effect on the rising CLK edge at 322.5 ns; from the
* sample at 385 ns (rising edge 6) on, lines 13 (rises) and 5 (falls) change: taps there are at
* least 2.7 ns from the sampling instant.  CH first changes at 603.75 ns, after the average.
.include build/logic/dsm_logic.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
* CLK: 16 MHz, 0.5 ns edges, through 50 ohm
Vclk clk_s 0 PULSE(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
Rclk clk_s clk 50
* RST_N released at 300 ns, through 50 ohm
Vrst rst_s 0 PWL(0 0 300n 0 300.5n {vdd})
Rrst rst_s rst_n 50
* cco2's taps: tap k rises at ring phase k/30 - k/2 (mod 1), 0.3 ns edges, through 200 ohm
* (the restorers' output resistance).
Vta0 ta0_s 0 PULSE(0 {vdd} 2.0000n 0.3n 0.3n 55.2556n 111.1111n)
Rta0 ta0_s ta0 200
Vta1 ta1_s 0 PULSE(0 {vdd} 61.2593n 0.3n 0.3n 55.2556n 111.1111n)
Rta1 ta1_s ta1 200
Vta2 ta2_s 0 PULSE(0 {vdd} 9.4074n 0.3n 0.3n 55.2556n 111.1111n)
Rta2 ta2_s ta2 200
Vta3 ta3_s 0 PULSE(0 {vdd} 68.6667n 0.3n 0.3n 55.2556n 111.1111n)
Rta3 ta3_s ta3 200
Vta4 ta4_s 0 PULSE(0 {vdd} 16.8148n 0.3n 0.3n 55.2556n 111.1111n)
Rta4 ta4_s ta4 200
Vta5 ta5_s 0 PULSE(0 {vdd} 76.0741n 0.3n 0.3n 55.2556n 111.1111n)
Rta5 ta5_s ta5 200
Vta6 ta6_s 0 PULSE(0 {vdd} 24.2222n 0.3n 0.3n 55.2556n 111.1111n)
Rta6 ta6_s ta6 200
Vta7 ta7_s 0 PULSE(0 {vdd} 83.4815n 0.3n 0.3n 55.2556n 111.1111n)
Rta7 ta7_s ta7 200
Vta8 ta8_s 0 PULSE(0 {vdd} 31.6296n 0.3n 0.3n 55.2556n 111.1111n)
Rta8 ta8_s ta8 200
Vta9 ta9_s 0 PULSE(0 {vdd} 90.8889n 0.3n 0.3n 55.2556n 111.1111n)
Rta9 ta9_s ta9 200
Vta10 ta10_s 0 PULSE(0 {vdd} 39.0370n 0.3n 0.3n 55.2556n 111.1111n)
Rta10 ta10_s ta10 200
Vta11 ta11_s 0 PULSE(0 {vdd} 98.2963n 0.3n 0.3n 55.2556n 111.1111n)
Rta11 ta11_s ta11 200
Vta12 ta12_s 0 PULSE(0 {vdd} 46.4444n 0.3n 0.3n 55.2556n 111.1111n)
Rta12 ta12_s ta12 200
Vta13 ta13_s 0 PULSE(0 {vdd} 105.7037n 0.3n 0.3n 55.2556n 111.1111n)
Rta13 ta13_s ta13 200
Vta14 ta14_s 0 PULSE(0 {vdd} 53.8519n 0.3n 0.3n 55.2556n 111.1111n)
Rta14 ta14_s ta14 200
Vtb0 tb0_s 0 PULSE(0 {vdd} 29.8087n 0.3n 0.3n 55.3174n 111.2347n)
Rtb0 tb0_s tb0 200
Vtb1 tb1_s 0 PULSE(0 {vdd} 89.1339n 0.3n 0.3n 55.3174n 111.2347n)
Rtb1 tb1_s tb1 200
Vtb2 tb2_s 0 PULSE(0 {vdd} 37.2243n 0.3n 0.3n 55.3174n 111.2347n)
Rtb2 tb2_s tb2 200
Vtb3 tb3_s 0 PULSE(0 {vdd} 96.5495n 0.3n 0.3n 55.3174n 111.2347n)
Rtb3 tb3_s tb3 200
Vtb4 tb4_s 0 PULSE(0 {vdd} 44.6400n 0.3n 0.3n 55.3174n 111.2347n)
Rtb4 tb4_s tb4 200
Vtb5 tb5_s 0 PULSE(0 {vdd} 103.9651n 0.3n 0.3n 55.3174n 111.2347n)
Rtb5 tb5_s tb5 200
Vtb6 tb6_s 0 PULSE(0 {vdd} 52.0556n 0.3n 0.3n 55.3174n 111.2347n)
Rtb6 tb6_s tb6 200
Vtb7 tb7_s 0 PULSE(0 {vdd} 111.3808n 0.3n 0.3n 55.3174n 111.2347n)
Rtb7 tb7_s tb7 200
Vtb8 tb8_s 0 PULSE(0 {vdd} 59.4713n 0.3n 0.3n 55.3174n 111.2347n)
Rtb8 tb8_s tb8 200
Vtb9 tb9_s 0 PULSE(0 {vdd} 118.7964n 0.3n 0.3n 55.3174n 111.2347n)
Rtb9 tb9_s tb9 200
Vtb10 tb10_s 0 PULSE(0 {vdd} 66.8869n 0.3n 0.3n 55.3174n 111.2347n)
Rtb10 tb10_s tb10 200
Vtb11 tb11_s 0 PULSE(0 {vdd} 126.2121n 0.3n 0.3n 55.3174n 111.2347n)
Rtb11 tb11_s tb11 200
Vtb12 tb12_s 0 PULSE(0 {vdd} 74.3026n 0.3n 0.3n 55.3174n 111.2347n)
Rtb12 tb12_s tb12 200
Vtb13 tb13_s 0 PULSE(0 {vdd} 133.6277n 0.3n 0.3n 55.3174n 111.2347n)
Rtb13 tb13_s tb13 200
Vtb14 tb14_s 0 PULSE(0 {vdd} 81.7182n 0.3n 0.3n 55.3174n 111.2347n)
Rtb14 tb14_s tb14 200

xlogic ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 clk rst_n dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ch chb guard guardb rst rstb dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss dsm_logic
* loads: the DAC driver inputs and the analog blocks' switch gates, about 10 fF each
Cdp dp13 0 10f
Cdn dn13 0 10f
Cch ch 0 20f
Cchb chb 0 20f
Cg guard 0 20f
Cgb guardb 0 20f

.option bypass=0 klu
.tran 0.1n 700n
.save v(clk) v(dp13) v(dn13) v(xlogic.clkn) v(xlogic.clkd) v(xlogic.sclk) i(Vdd)

* rising edge 6 of CLK, at 385 ns: window from clkn falling to clkd rising, sampling edge,
* the first DAC line that takes the new sample (line 13 rises, its DN falls); the sampling
* clock's low pulse before that edge and high pulse after it (DR-15)
.meas tran t_clk  when v(clk)={vdd/2} rise=1 td=380n
.meas tran t_open when v(xlogic.clkn)={vdd/2} fall=1 td=380n
.meas tran t_shut when v(xlogic.clkd)={vdd/2} rise=1 td=380n
.meas tran t_smp  when v(xlogic.sclk)={vdd/2} rise=1 td=380n
.meas tran t_sfa  when v(xlogic.sclk)={vdd/2} fall=1 td=340n
.meas tran t_sfb  when v(xlogic.sclk)={vdd/2} fall=1 td=390n
.meas tran t_dp   when v(dp13)={vdd/2} rise=1 td=380n
.meas tran t_dn   when v(dn13)={vdd/2} fall=1 td=380n
* supply current over four clocks after reset (rings running, no CH edge)
.meas tran i_avg  avg i(Vdd) from=385n to=635n
.meas tran window_ns   param='(t_shut - t_open) * 1e9'
.meas tran sample_ns   param='(t_smp - t_clk) * 1e9'
.meas tran sclk_low_ns  param='(t_smp - t_sfa) * 1e9'
.meas tran sclk_high_ns param='(t_sfb - t_smp) * 1e9'
.meas tran dp_delay_ns param='(t_dp - t_clk) * 1e9'
.meas tran dn_skew_ns  param='(t_dn - t_dp) * 1e9'
.meas tran idd_ua      param='-i_avg * 1e6'

.control
set num_threads=1
.endc
.end

* Bench fixture of the whole modulator: supplies, bias current, clock, reset and outputs' loads,
* each through the source impedance that the architecture's top-level table gives, with real edges.
* The deck that includes it sets the parameters:
*   tsup   supply ramp time          tclk0  first rising CLK edge
*   vdd0   supply at time 0: 0 for a power-up from nothing (the step bench's start-up row), or
*          {vdd} for a start from the operating point with the supply up and reset held
*   trst   RST_N rising edge (a quarter period after a falling CLK edge, half a period before a rising one)
* and drives INP and INN itself (through 1 kOhm each). Corner parameters: vdd, vref.
.param tper = 62.5n
* Supply: a regulator of 0.2 Ohm with 1 nF of decoupling on the pin.
Vvdd vdd_src 0 PWL(0 {vdd0} {tsup} {vdd})
Rvdd vdd_src VDD 0.2
Cvdd VDD 0 1n
* DAC reference from the chip: 10 Ohm with 10 nF.
Vvref vref_src 0 PWL(0 {vdd0*vref/vdd} {tsup} {vref})
Rvref vref_src VREF 10
Cvref VREF 0 10n
* Bias: 5 uA into IBIAS from a source of 10 MOhm.
Ibias 0 IBIAS 5u
Ribias IBIAS 0 10Meg
* Clock: 16 MHz, 0.5 ns edges, through 50 Ohm.
Vclk clk_src 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tper/2-0.5n} {tper})
Rclk clk_src CLK 50
* Reset: low from power-up, released at trst with a 0.5 ns edge, through 50 Ohm.
Vrst rst_src 0 PWL(0 0 {trst} 0 {trst+0.5n} {vdd})
Rrst rst_src RST_N 50
* The modulator.
xdut VDD 0 VREF IBIAS INP INN CLK RST_N DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ thinring_dsm
* DOUT loads: a register input and 50 um of wire each.
Cl_dout6 DOUT6 0 8f
Cl_dout5 DOUT5 0 8f
Cl_dout4 DOUT4 0 8f
Cl_dout3 DOUT3 0 8f
Cl_dout2 DOUT2 0 8f
Cl_dout1 DOUT1 0 8f
Cl_dout0 DOUT0 0 8f

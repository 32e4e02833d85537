* LOGIC CLOCK, ANALOG
* The logic's 20 MHz clock as an analog source through a bridge, for the main bench and for the
* trim search where its digital clock fails. Its breakpoints keep the analog steps on the
* logic's edges, because a step that ngspice rejects after Icarus has moved on reverses
* Icarus's time (seen with a digital oscillator). Edges of 5 ns (a tenth of the period) let the
* steps after each breakpoint start larger than 1 ns edges do.
vclk clk_a 0 pulse(0 {vdd} 0 5n 5n 20n 50n)
abridge_clk [clk_a] [clk] to_logic

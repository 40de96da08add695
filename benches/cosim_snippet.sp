* encoder through d_cosim: F0..F15, C0..C2, CLK, RST_N and PD in, digital encoder_d0..encoder_d5, encoder_ovr and
* encoder_ready out. They stay digital and are written with eprvcd, because nothing analog reads them.
* signoff replaces $ROOT by the project folder

* thresholds at half supply, delays well under the 10 ns half period
.model encoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* The 2 ns output delay, like a register and its output buffer, must exceed the analog step limit. Where
* an analog step overshoots an encoder output by more than the delay, d_cosim cuts the step short, and
* where ngspice then rejects the shortened step it goes back behind Icarus's time.
.model encoder_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder_cosim.vvp"] delay=2n)

aencoder_in [F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 CLK RST_N PD] [encoder_f0 encoder_f1 encoder_f2 encoder_f3 encoder_f4 encoder_f5 encoder_f6 encoder_f7 encoder_f8 encoder_f9 encoder_f10 encoder_f11 encoder_f12 encoder_f13 encoder_f14 encoder_f15 encoder_c0 encoder_c1 encoder_c2 encoder_clk encoder_rst_n encoder_pd] encoder_in

* vectors are listed from the most significant bit
aencoder [encoder_pd encoder_rst_n encoder_clk encoder_c2 encoder_c1 encoder_c0 encoder_f15 encoder_f14 encoder_f13 encoder_f12 encoder_f11 encoder_f10 encoder_f9 encoder_f8 encoder_f7 encoder_f6 encoder_f5 encoder_f4 encoder_f3 encoder_f2 encoder_f1 encoder_f0] [encoder_ready encoder_ovr encoder_d5 encoder_d4 encoder_d3 encoder_d2 encoder_d1 encoder_d0] encoder_logic

# quefold datasheet

quefold is a 6-bit, 50 MS/s folding-interpolation ADC for SKY130 at 1.8 V. Sixteen quad-input preamps and one
dummy are averaged by a resistor ring closed with a crossed pair of resistors (Moebius-band averaging), four
folders of rate 4 feed a resistive interpolation ring of rate 4, and 16 fine and 3 coarse StrongARM latches
drive a synthesisable encoder. The converter has no sample-and-hold and no trim.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 125 | C |
| VREFP, VREFN (from references of 10 ohm or less) | | 1.45, 0.95 | | V |
| differential input vd = VINP - VINN, full scale | -0.5 | | +0.5 | V |
| input common mode, from (VREFP + VREFN) / 2 | -20 | 0 | +20 | mV |
| input source impedance | | 50 | | ohm |
| clock CLK | | 50 | | MHz |

The input common mode must stay within 20 mV of the ladder midpoint. An offset there sits on both pairs of
every quad preamp and moves the end crossings (the static bench prints the shift at +20 mV).

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | differential input |
| VREFP, VREFN | analog in | ladder ends, 32 equal units |
| CLK | in | latches evaluate on the rising edge and reset while CLK is low |
| F0 .. F15 | out | fine latch outputs, valid from about 1 ns after CLK rises until the next rising edge |
| C0 .. C2 | out | coarse latch outputs at t16, t32, t48 |
| VDD, VSS | supply | |

The encoder (`rtl/encoder.sv`) takes F and C on the falling edge of CLK, decodes them, and registers DOUT[5:0]
on the next rising edge, so DOUT follows the sampling edge by 1.5 cycles. It has an active-low asynchronous
reset, rst_n, that clears every register.

| encoder port | direction | function |
|---|---|---|
| clk | in | the converter clock |
| rst_n | in | asynchronous reset, active low |
| f[15:0], c[2:0] | in | latch outputs |
| dout[5:0] | out | binary code, 0 below and 63 above full scale |

## Transfer function

Code n spans t_n to t_(n+1), where t_k lies at vd = (k - 32) LSB and one LSB is 15.625 mV. Preamp i crosses at
t_(4i+4) and the dummy at t_0, so every transition lies between two real folder crossings. Fine signal j
(ring nodes j and j+16) rises at t_(j+4) and t_(j+36) and falls at t_(j+20). The encoder finds the position
in the 32-state cyclic fine code after a three-input majority filter, so a single wrong fine bit moves the
output by at most 1 LSB. The coarse fold index is moved one step toward the fine code's fold parity, which
tolerates a coarse error of up to 7 LSB, and is carried as a signed value until the clamp.

## Characteristics

CHARACTERISTICS

## Curves

LINEARITY

SINE

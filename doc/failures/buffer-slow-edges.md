# Buffer: slow edges in the first cut

The first cut had a first stage of n 0.64 um / p 1.28 um, an output stage of n 1 um / p 2 um, a 7x7 um coupling capacitor and a 120 um feedback resistor. In bench/buffer.sp at tt it gave a 358 ps rise and a 244 ps fall (10 to 90%), 48.7% duty cycle and a 47 MHz high-pass corner.
The output stage was too small for 50 fF plus a divider clock input, and a p/n ratio of 2 left the trip point at 0.88 V, so the pull-up was the slow side.
The Miller gain of the first stage divides the feedback resistor, which kept the corner high.
The stages were resized to n 1 / p 2.8 and n 2.5 / p 7, the capacitor to 8x8 um and the resistor to 200 um. The same bench then gave 120 ps rise, 112 ps fall, 50.6% duty and an 18.7 MHz corner.

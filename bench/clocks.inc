* clocks: bench clock and carrier
* clk is 2 MHz; the carrier toggles 25 ns after each rising clock edge, with 5 ns
* edges from 200 Ohm, and drives the sensor halves in antiphase. Frames start at the
* rising clock edges at 0.5 us + k x 8 us, where the carrier is about to fall.
.subckt clocks clk car_p car_n vdd vss
vclk clk_src vss pulse(0 1.2 0 5n 5n 245n 500n)
rclk clk_src clk 200
vcarp carp_src vss pulse(0 1.2 25n 5n 5n 495n 1u)
vcarn carn_src vss pulse(1.2 0 25n 5n 5n 495n 1u)
rcarp carp_src car_p 200
rcarn carn_src car_n 200
.ends clocks

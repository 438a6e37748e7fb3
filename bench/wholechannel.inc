* wholechannel: the channel from a supply ramp, with the logic under d_cosim
* rst_n is released at 0.25 us, so frame k starts at 0.5 us + k x 8 us. With five
* wait frames and three frames a bit the code stands 250 ns into frame 23
* (184.75 us), the residual is read over frames 24 and 25, and the reference step
* comes at 209 us, inside frame 26. Its response is read over frames 28 and 29.

vdd vdd 0 pwl(0 0 1u {vdd})
iib 0 ibias 10u
rib ibias 0 10meg

xclk clk car_p car_n vdd 0 clocks
vrn rst_n 0 pwl(0 0 0.25u 0 0.255u 1.2)
vstp stp 0 pwl(0 0 209u 0 209.1u 1)

xsense car_p car_n sp sn stp 0 sensor imbalance={imbalance} step=0.4 leak=1p

xlogic clk car_p rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5
+ search rst_sense hold cmp_clk done vdd 0 ctrl_logic

x1 vdd 0 ibias sp sn car_p rst_sense hold cmp_clk search
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp out_p out_n lp_p lp_n vrst kadsense

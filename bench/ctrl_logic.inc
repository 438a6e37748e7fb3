* ctrl_logic: kadsense_ctrl under d_cosim (Icarus) with its bridges
* Build first: iverilog -g2012 -s kadsense_ctrl_cosim -o build/rtl/kadsense_ctrl_cosim.vvp
*   rtl/kadsense_ctrl_cosim.sv rtl/kadsense_ctrl.sv
* $ROOT is the project root; signoff writes it into the deck and its includes.
* Thresholds and levels follow .param vdd, not the vdd node, so during a supply
* ramp the outputs stand at the final vdd. Outputs drive kit cell inputs only.

.subckt ctrl_logic clk car rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5
+ search rst_sense hold cmp_clk done vdd vss

* inputs, din[3:0] = {clk, rst_n, car, cmp}
ain [%vd(clk vss) %vd(rst_n vss) %vd(car vss) %vd(cmp vss)]
+ [d_clk d_rst_n d_car d_cmp] ctrl_in
.model ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* dout[10:0] = {trim[5:0], search, rst_sense, hold, cmp_clk, done}; d_cosim hands
* over MSB first. A delay below the first time step warns of an impossible
* delay for the reset values at t = 0, so it stays at 1 ns.
alogic [d_clk d_rst_n d_car d_cmp]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_rst_sense d_hold d_cmp_clk d_done]
+ ctrl_rtl
.model ctrl_rtl d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/kadsense_ctrl_cosim.vvp"] delay=1n)

* outputs, 1 ns edges; out_undef mid-rail makes an unknown visible
aout [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_search d_rst_sense d_hold d_cmp_clk d_done]
+ [%vd(trim0 vss) %vd(trim1 vss) %vd(trim2 vss) %vd(trim3 vss) %vd(trim4 vss) %vd(trim5 vss)
+ %vd(search vss) %vd(rst_sense vss) %vd(hold vss) %vd(cmp_clk vss) %vd(done vss)] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n)

.ends ctrl_logic

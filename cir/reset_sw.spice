* reset_sw: sense-node reset switches
.subckt reset_sw sp sn vrst rst_b vdd vss
* minimum size: every fF of junction and overlap on the node costs signal
xmp sp rst_b vrst vdd sg13_lv_pmos w=0.15u l=0.13u
xmn sn rst_b vrst vdd sg13_lv_pmos w=0.15u l=0.13u
.ends reset_sw

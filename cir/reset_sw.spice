* reset_sw: sense-node reset switches
.subckt reset_sw sp sn vrst rst_b vdd vss
* nwell at vrst: with vdd on the well, body effect holds the switch off at ss_cold,
* where vrst is near 0.63 V
xmp sp rst_b vrst vrst sg13_lv_pmos w=0.15u l=0.13u $ kit minimum
xmn sn rst_b vrst vrst sg13_lv_pmos w=0.15u l=0.13u $ matched to xmp
.ends reset_sw

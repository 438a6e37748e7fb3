* comparator: StrongARM latch with NAND SR latch
.subckt comparator lp_p lp_n cmp_clk cmp vdd vss

* clocked tail
xtail tail cmp_clk vss vss sg13_lv_nmos w=4u l=0.13u $ fast turn-on

* input pair; long L for low offset at a 0.55 V common mode
xinp a1 lp_p tail vss sg13_lv_nmos w=8u l=1u $ long L for low offset
xinn a2 lp_n tail vss sg13_lv_nmos w=8u l=1u $ matched to xinp

* regenerative pair
xn3 outn outp a1 vss sg13_lv_nmos w=2u l=0.13u $ regeneration
xn4 outp outn a2 vss sg13_lv_nmos w=2u l=0.13u $ matched to xn3
xp5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u $ regeneration
xp6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u $ matched to xp5

* precharge while cmp_clk is low
xpr1 outn cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpr2 outp cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpr3 a1 cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpr4 a2 cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* equal buffers, because the NAND inputs load the two sides
* differently once the latch holds a state (mV of hysteresis)
xbn sb outn vdd vss sg13g2_buf_1
xbp rb outp vdd vss sg13g2_buf_1

* SR latch; outn falls when lp_p is higher, which sets q
xs q sb qb vdd vss sg13g2_nand2_1
xr qb rb q vdd vss sg13g2_nand2_1
xbuf cmp q vdd vss sg13g2_buf_1
.ends comparator

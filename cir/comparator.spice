* comparator: two resistively loaded gain stages, StrongARM latch and NAND SR latch
.subckt comparator lp_p lp_n cmp_clk cmp vdd vss

* bias from the supply
* Each stage's load drop is (vdd - Vgs of xnb) times an rppd ratio, so the
* output common modes and gains hold over the corners.
xrb vdd nb vss rppd w=0.5u l=865u $ 440 kOhm, 2 uA at tt
xnb nb nb vss vss sg13_lv_nmos w=4u l=4u $ reference diode
xnt1 ptail1 nb vss vss sg13_lv_nmos w=4u l=4u $ 1 uA a side
xnt2 ptail2 nb vss vss sg13_lv_nmos w=4u l=4u $ 1 uA a side

* first stage, weak inversion; its pair sets most of the offset
* Its gates add about 0.4 pF a side to the filter, Miller term included.
xpp n1 lp_p ptail1 vss sg13_lv_nmos w=24u l=4u $ 96 um2, most of the 0.54 mV sigma
xpn p1 lp_n ptail1 vss sg13_lv_nmos w=24u l=4u $ matched to xpp
xlp vdd p1 vss rppd w=0.5u l=962u $ 490 kOhm, gain about 10
xln vdd n1 vss rppd w=0.5u l=962u $ matched to xlp

* second stage; it takes the StrongARM's kick, so the first stage keeps its
* headroom at ff_hot with lp at 0.6 V
xsp pn p1 ptail2 vss sg13_lv_nmos w=8u l=2u $ 1.4 mV sigma, a tenth at the input
xsn pp n1 ptail2 vss sg13_lv_nmos w=8u l=2u $ matched to xsp
xl2p vdd pp vss rppd w=0.5u l=577u $ 290 kOhm, gain about 6, 0.88 V out at tt
xl2n vdd pn vss rppd w=0.5u l=577u $ matched to xl2p
xcpp pp vss cap_cmim w=15u l=15u $ 0.34 pF, kick 0.16 V at ff_hot
xcpn pn vss cap_cmim w=15u l=15u $ matched to xcpp

* clocked tail
xtail tail cmp_clk vss vss sg13_lv_nmos w=4u l=0.13u $ fast turn-on

* input pair on the second stage
xinp a1 pp tail vss sg13_lv_nmos w=8u l=1u
xinn a2 pn tail vss sg13_lv_nmos w=8u l=1u

* regenerative pair
xn3 outn outp a1 vss sg13_lv_nmos w=2u l=0.5u $ longer than minimum for offset
xn4 outp outn a2 vss sg13_lv_nmos w=2u l=0.5u $ matched to xn3
xp5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.5u $ longer than minimum for offset
xp6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.5u $ matched to xp5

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

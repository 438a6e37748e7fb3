* trim_dac: 6-bit current-steering trim DAC, commutated by chop
* ref_x (the reference amplifier's output) and ref_y (the gate it drives) are joined
* in the channel and broken by the stab bench's probe.
.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 search chop car dac_p dac_n vcmi nbias ref_x ref_y vdd vss

* control complements, kit cells
xic1 chb chop vdd vss sg13g2_inv_1 $ chop complement
xic2 chd chb vdd vss sg13g2_inv_1 $ chop rebuffered, matched delay
xit0a t0b trim0 vdd vss sg13g2_inv_1 $ bit 0 complement
xit0b t0d t0b vdd vss sg13g2_inv_1 $ bit 0 rebuffered
xit1a t1b trim1 vdd vss sg13g2_inv_1 $ bit 1 complement
xit1b t1d t1b vdd vss sg13g2_inv_1 $ bit 1 rebuffered
xit2a t2b trim2 vdd vss sg13g2_inv_1 $ bit 2 complement
xit2b t2d t2b vdd vss sg13g2_inv_1 $ bit 2 rebuffered
xit3a t3b trim3 vdd vss sg13g2_inv_1 $ bit 3 complement
xit3b t3d t3b vdd vss sg13g2_inv_1 $ bit 3 rebuffered
xit4a t4b trim4 vdd vss sg13g2_inv_1 $ bit 4 complement
xit4b t4d t4b vdd vss sg13g2_inv_1 $ bit 4 rebuffered
xit5a t5b trim5 vdd vss sg13g2_inv_1 $ bit 5 complement
xit5b t5d t5b vdd vss sg13g2_inv_1 $ bit 5 rebuffered
xisa srb search vdd vss sg13g2_inv_1 $ search complement
xisb srd srb vdd vss sg13g2_inv_1 $ search rebuffered

* vref: the carrier's high level, divided in rppd and sampled while the carrier is
* high. The sensor's signal scales with the carrier's amplitude, so a full scale that
* follows it cancels a fixed number of fF. A held sample settles in a few carrier
* periods and carries no 1 MHz ripple; an average would need a pole near 1 kHz to
* bring its ripple below 0.1 %, and some 300 us to settle.
* The tap lags the carrier by 20 ns, so the switch opens on the falling edge before
* the tap has moved. The switch closes 80 ns after the rising edge, once the tap has
* settled, so the hold never shares charge with a low tap. With the carrier held
* low the hold floats and settles where leakage puts it (0.36 to 0.92 V over the
* corners), so a bench's operating point holds the carrier high.
xrd0 car rd1 vss rppd w=0.5u l=57u $ divider top 1, 30 kOhm unit
xrd1 rd1 rd2 vss rppd w=0.5u l=57u $ divider top 2
xrd2 rd2 rd3 vss rppd w=0.5u l=57u $ divider top 3
xrd3 rd3 rd4 vss rppd w=0.5u l=57u $ divider top 4
xrd4 rd4 rd5 vss rppd w=0.5u l=57u $ divider top 5
xrd5 rd5 rd6 vss rppd w=0.5u l=57u $ divider top 6
xrd6 rd6 rd7 vss rppd w=0.5u l=57u $ divider top 7
xrd7 rd7 rd8 vss rppd w=0.5u l=57u $ divider top 8
xrd8 rd8 rd9 vss rppd w=0.5u l=57u $ divider top 9
xrd9 rd9 rd10 vss rppd w=0.5u l=57u $ divider top 10
xrd10 rd10 tap vss rppd w=0.5u l=57u $ divider top 11
xrd11 tap rd12 vss rppd w=0.5u l=57u $ divider bottom 1
xrd12 rd12 rd13 vss rppd w=0.5u l=57u $ divider bottom 2
xrd13 rd13 rd14 vss rppd w=0.5u l=57u $ divider bottom 3
xrd14 rd14 rd15 vss rppd w=0.5u l=57u $ divider bottom 4
xrd15 rd15 rd16 vss rppd w=0.5u l=57u $ divider bottom 5
xrd16 rd16 rd17 vss rppd w=0.5u l=57u $ divider bottom 6
xrd17 rd17 rd18 vss rppd w=0.5u l=57u $ divider bottom 7
xrd18 rd18 rd19 vss rppd w=0.5u l=57u $ divider bottom 8
xrd19 rd19 rd20 vss rppd w=0.5u l=57u $ divider bottom 9
xrd20 rd20 rd21 vss rppd w=0.5u l=57u $ divider bottom 10
xrd21 rd21 rd22 vss rppd w=0.5u l=57u $ divider bottom 11
xrd22 rd22 rd23 vss rppd w=0.5u l=57u $ divider bottom 12
xrd23 rd23 rd24 vss rppd w=0.5u l=57u $ divider bottom 13
xrd24 rd24 rd25 vss rppd w=0.5u l=57u $ divider bottom 14
xrd25 rd25 rd26 vss rppd w=0.5u l=57u $ divider bottom 15
xrd26 rd26 vss vss rppd w=0.5u l=57u $ divider bottom 16: 16/27 of car, 1.5 uA at 1.2 V
xctp tap vss cap_cmim w=7u l=7u $ tap lag, 195 kOhm x 0.11 pF with the wiring
xic3 chs chb vdd vss sg13g2_inv_1 $ chop copy for the sampler
xrdl chs chr vss rppd w=0.5u l=432u $ closing delay, 224 kOhm
xcdl chr vss cap_cmim w=18u l=18u $ closing delay, 0.5 pF
xsnd shb chs chr vdd vss sg13g2_nand2_1 $ sample enable, low while both are high
xssp tap shb vh vdd sg13_lv_pmos w=1u l=0.13u $ sample switch; an NMOS gate at 1.08 V would not pass 0.7 V
xchd vh vss cap_cmim w=26u l=26u $ hold, 1 pF, 195 ns from the divider's tap

* OTA forcing vref across rref. Full scale is (126/40) x vref x rload / rref, with
* rload two unit segments in parallel and rref 19 in series (about +-58 mV), so the
* span follows the carrier's high level and rppd ratios only. The divider's 16/27
* and the 19 segments centre the span's spread over the corners and crossings in
* the plan's 2.6 to 3.1 fF.
xmot tl nbias vss vss sg13_lv_nmos w=0.2u l=2u $ 1 uA tail
xmo1 oa rb tl vss sg13_lv_nmos w=2u l=2u $ pair, feedback side
xmo2 ref_x vh tl vss sg13_lv_nmos w=2u l=2u $ pair, vref side
xmo3 oa oa vdd vdd sg13_lv_pmos w=1u l=2u $ mirror load diode
xmo4 ref_x oa vdd vdd sg13_lv_pmos w=1u l=2u $ mirror load
xmrr rb ref_y vdd vdd sg13_lv_pmos w=20u l=5u $ 2.6 uA into rref, low Vsg for OTA headroom
xccm ref_x cz cap_cmim w=36u l=36u $ Miller compensation, 1.9 pF for 60 degrees or more
xrcz cz rb vss rppd w=0.5u l=30u $ nulling resistor, 15.6 kOhm
xrr0 rb rr1 vss rppd w=0.5u l=27u $ rref segment 1, load unit
xrr1 rr1 rr2 vss rppd w=0.5u l=27u $ rref segment 2, load unit
xrr2 rr2 rr3 vss rppd w=0.5u l=27u $ rref segment 3, load unit
xrr3 rr3 rr4 vss rppd w=0.5u l=27u $ rref segment 4, load unit
xrr4 rr4 rr5 vss rppd w=0.5u l=27u $ rref segment 5, load unit
xrr5 rr5 rr6 vss rppd w=0.5u l=27u $ rref segment 6, load unit
xrr6 rr6 rr7 vss rppd w=0.5u l=27u $ rref segment 7, load unit
xrr7 rr7 rr8 vss rppd w=0.5u l=27u $ rref segment 8, load unit
xrr8 rr8 rr9 vss rppd w=0.5u l=27u $ rref segment 9, load unit
xrr9 rr9 rr10 vss rppd w=0.5u l=27u $ rref segment 10, load unit
xrr10 rr10 rr11 vss rppd w=0.5u l=27u $ rref segment 11, load unit
xrr11 rr11 rr12 vss rppd w=0.5u l=27u $ rref segment 12, load unit
xrr12 rr12 rr13 vss rppd w=0.5u l=27u $ rref segment 13, load unit
xrr13 rr13 rr14 vss rppd w=0.5u l=27u $ rref segment 14, load unit
xrr14 rr14 rr15 vss rppd w=0.5u l=27u $ rref segment 15, load unit
xrr15 rr15 rr16 vss rppd w=0.5u l=27u $ rref segment 16, load unit
xrr16 rr16 rr17 vss rppd w=0.5u l=27u $ rref segment 17, load unit
xrr17 rr17 rr18 vss rppd w=0.5u l=27u $ rref segment 18, load unit
xrr18 rr18 vss vss rppd w=0.5u l=27u $ rref segment 19, load unit

* NMOS reference diode, gates filtered
xrfo ref_x ogf vss rppd w=0.5u l=400u $ gate filter, 200 kOhm
xcfo vdd ogf cap_cmim w=26u l=26u $ gate filter, 1 pF
xmpf ngd ogf vdd vdd sg13_lv_pmos w=20u l=5u $ copy of rref current
xmnd ngd ngd vss vss sg13_lv_nmos w=6u l=40u ng=40 $ 40 units, DAC reference
xrfn ngd ngf vss rppd w=0.5u l=400u $ gate filter, 200 kOhm
xcfn ngf vss cap_cmim w=26u l=26u $ gate filter, 1 pF

* PMOS bias for the common-mode sources
xmnc pcd ngf vss vss sg13_lv_nmos w=6u l=40u ng=40 $ 40 units, 2 uA
xmpd pcd pcd vdd vdd sg13_lv_pmos w=12u l=20u ng=40 $ 40 PMOS units
xrfp pcd pgf vss rppd w=0.5u l=400u $ gate filter, 200 kOhm
xcfp vdd pgf cap_cmim w=26u l=26u $ gate filter, 1 pF

* common-mode sources, half the bit current each, so the outputs stay at vcmi.
* Their mismatch and 1/f noise stay at dc, ahead of the commutating quad.
xmcp dac_p pgf vdd vdd sg13_lv_pmos w=18.9u l=20u ng=63 $ 63 units
xmcn dac_n pgf vdd vdd sg13_lv_pmos w=18.9u l=20u ng=63 $ 63 units

* bit sources and steering: bit high to xb, low to xa. Offset binary, with code 63
* giving +FS on dac_p - dac_n while chop is high; a code step moves 4 units.
xmu0 s0 ngf vss vss sg13_lv_nmos w=0.3u l=40u ng=2 $ bit 0, 2 units
xms0a xa t0b s0 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 0 low
xms0b xb t0d s0 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 0 high
xmu1 s1 ngf vss vss sg13_lv_nmos w=0.6u l=40u ng=4 $ bit 1, 4 units
xms1a xa t1b s1 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 1 low
xms1b xb t1d s1 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 1 high
xmu2 s2 ngf vss vss sg13_lv_nmos w=1.2u l=40u ng=8 $ bit 2, 8 units
xms2a xa t2b s2 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 2 low
xms2b xb t2d s2 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 2 high
xmu3 s3 ngf vss vss sg13_lv_nmos w=2.4u l=40u ng=16 $ bit 3, 16 units
xms3a xa t3b s3 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 3 low
xms3b xb t3d s3 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 3 high
xmu4 s4 ngf vss vss sg13_lv_nmos w=4.8u l=40u ng=32 $ bit 4, 32 units
xms4a xa t4b s4 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 4 low
xms4b xb t4d s4 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 4 high
xmu5 s5 ngf vss vss sg13_lv_nmos w=9.6u l=40u ng=64 $ bit 5, 64 units
xms5a xa t5b s5 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 5 low
xms5b xb t5d s5 vss sg13_lv_nmos w=0.5u l=0.13u $ bit 5 high

* rounding source: bit 0 size, so that it is half a code step
xmur sr ngf vss vss sg13_lv_nmos w=0.3u l=40u ng=2 $ rounding, 2 units
xmsra xa srd sr vss sg13_lv_nmos w=0.5u l=0.13u $ search high, negative side
xmsrd dmp srb sr vss sg13_lv_nmos w=0.5u l=0.13u $ search low, dumped
xrdmp vdd dmp vss rppd w=0.5u l=27u $ dummy load

* commutating quad
xmq1 dac_p chd xa vss sg13_lv_nmos w=1u l=0.13u $ chop high, xa to p
xmq2 dac_n chb xa vss sg13_lv_nmos w=1u l=0.13u $ chop low, xa to n
xmq3 dac_n chd xb vss sg13_lv_nmos w=1u l=0.13u $ chop high, xb to n
xmq4 dac_p chb xb vss sg13_lv_nmos w=1u l=0.13u $ chop low, xb to p

* loads to vcmi
xrlp dac_p vcmi vss rppd w=0.5u l=27u $ load, two rref units in parallel
xrlp2 dac_p vcmi vss rppd w=0.5u l=27u $ load, second unit
xrln dac_n vcmi vss rppd w=0.5u l=27u $ load, two rref units in parallel
xrln2 dac_n vcmi vss rppd w=0.5u l=27u $ load, second unit
.ends trim_dac

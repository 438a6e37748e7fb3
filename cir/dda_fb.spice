* dda_fb: gain divider and dc servo of the DDA
.subckt dda_fb div_p div_n sense_p sense_n fb_p fb_n vcmi pbias vdd vss

* divider, beta 1/25, R1 || R2 = 10k
xr1p div_p fb_p vss rppd w=1u l=962u
xr1n div_n fb_n vss rppd w=1u l=962u
xr2p fb_p vcmi vss rppd w=1u l=40u
xr2n fb_n vcmi vss rppd w=1u l=40u

* integrator; input resistors carry the whole output swing
xrip sense_p im vss rppd w=0.5u l=6160u
xrin sense_n ip vss rppd w=0.5u l=6160u
xcip im vc cap_cmim w=115u l=115u
xcin ip vcmi cap_cmim w=115u l=115u

* offset amplifier, two stages for dc gain, 8 uA
xot ot pbias vdd vdd sg13_lv_pmos w=3.2u l=2u
xoa om im ot vdd sg13_lv_pmos w=16u l=2u ng=2
xob ox ip ot vdd sg13_lv_pmos w=16u l=2u ng=2
xom om om vss vss sg13_lv_nmos w=1u l=8u
xon ox om vss vss sg13_lv_nmos w=1u l=8u
xo2 vc ox vss vss sg13_lv_nmos w=2u l=8u
xo2p vc pbias vdd vdd sg13_lv_pmos w=3.2u l=2u
xocm ox oz cap_cmim w=26u l=26u
xorz oz vc vss rppd w=0.5u l=38u

* carrier filter ahead of the injector
xrf vc vf vss rppd w=0.5u l=1920u
xcf vf vss cap_cmim w=36.5u l=36.5u

* injector; the tail current returns through the divider
xgtp gp pbias vdd vdd sg13_lv_pmos w=3.2u l=2u
xgtn gn pbias vdd vdd sg13_lv_pmos w=3.2u l=2u
xgp fb_p vf gp vdd sg13_lv_pmos w=4u l=1u
xgn fb_n vcmi gn vdd sg13_lv_pmos w=4u l=1u
xrg gp gn vss rppd w=0.5u l=96u
.ends dda_fb

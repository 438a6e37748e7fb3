* dda_fb: gain divider and dc servo of the DDA
* int_x (the offset amplifier's output) and int_y (its integrating capacitor) are
* joined in the channel and broken by the stab bench's probe.
.subckt dda_fb div_p div_n sense_p sense_n fb_p fb_n int_x int_y vcmi pbias vdd vss

* divider, beta 1/25.4, R1 || R2 = 9.9k
xr1p div_p fb_p vss rppd w=1u l=962u $ R1 250 kOhm
xr1n div_n fb_n vss rppd w=1u l=962u $ matched to xr1p
xr2p fb_p vcmi vss rppd w=1u l=39.4u $ R2 10.3 kOhm, beta 1/25.4: 0.12 dB up for the hot crossings
xr2n fb_n vcmi vss rppd w=1u l=39.4u $ matched to xr2p

* integrator; input resistors carry the whole output swing
xrip sense_p im vss rppd w=0.5u l=6160u $ 3.2 MOhm, takes the whole output swing
xrin sense_n ip vss rppd w=0.5u l=6160u $ matched to xrip
xcip im int_y cap_cmim w=131.3u l=131.3u $ 25.8 pF, the corner's R x C spread centred in 8 to 13 kHz
xcin ip vcmi cap_cmim w=131.3u l=131.3u $ matched to xcip

* offset amplifier, two stages for dc gain, 8 uA
xot ot pbias vdd vdd sg13_lv_pmos w=6.4u l=1u $ tail, 4 uA
xoa om im ot vdd sg13_lv_pmos w=16u l=2u ng=2 $ large area for low offset
xob ox ip ot vdd sg13_lv_pmos w=16u l=2u ng=2 $ matched to xoa
xom om om vss vss sg13_lv_nmos w=1u l=8u $ long L mirror
xon ox om vss vss sg13_lv_nmos w=1u l=8u $ matched to xom
xo2 int_x ox vss vss sg13_lv_nmos w=2u l=8u $ second stage, mirror density
xo2p int_x pbias vdd vdd sg13_lv_pmos w=6.4u l=1u $ second-stage load, 4 uA
xocm ox oz cap_cmim w=45u l=45u $ Miller capacitor, 3 pF
xorz oz int_x vss rppd w=0.5u l=96u $ 50 kOhm, zero above the second stage's pole

* carrier filter ahead of the injector
xrf int_x vf vss rppd w=0.5u l=1920u $ 1 MOhm
xcf vf vss cap_cmim w=36.5u l=36.5u $ 2 pF, carrier ripple filter

* injector; the tail current returns through the divider
xgtp gp pbias vdd vdd sg13_lv_pmos w=6.4u l=1u $ injector tail half, 4 uA
xgtn gn pbias vdd vdd sg13_lv_pmos w=6.4u l=1u $ matched to xgtp
xgp fb_p vf gp vdd sg13_lv_pmos w=20u l=1u ng=4 $ weak inversion, so 2/gm follows R under pbias; low Vsg keeps the tails saturated
xgn fb_n vcmi gn vdd sg13_lv_pmos w=20u l=1u ng=4 $ matched to xgp
xrg gp gn vss rppd w=0.5u l=96u $ 50 kOhm degeneration, so Gm2 follows R
.ends dda_fb

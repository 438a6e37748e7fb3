* bias: reference mirrors, sense-node reset level and common-mode references
.subckt bias ibias nbias pbias vrst vcmi vcmo vdd vss

* reference diode, unit 10 uA; nbias is its RC-filtered gate
xnd ibias ibias vss vss sg13_lv_nmos w=2u l=2u $ unit: 10 uA at l=2u
xrn ibias nbias vss rppd w=0.5u l=100u $ 52 kOhm gate filter
xcn nbias vss cap_cmim w=20u l=20u $ 0.6 pF
xnp pbias nbias vss vss sg13_lv_nmos w=2u l=2u $ one unit into the PMOS diode
xpd pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ pbias unit, 10 uA, at the DDA tails' L
xcp pbias vdd cap_cmim w=20u l=20u $ 0.6 pF

* vrst replica of a preamp half: a load finger with a 4 uA bleed (x), 0.2 V
* across rppd, and an input finger whose source (z) stands where the preamp tail
* does, so vrst = vdd - Vgs(load) - 0.2 V + Vgs(input) holds the pair's Vds at 0.2 V
xrl vdd vdd x vss sg13_lv_nmos w=1.25u l=2u $ one preamp load finger, near its 17 uA
xrb x pbias vdd vdd sg13_lv_pmos w=5.8u l=1u $ 0.36 pbias unit, 4 uA
xrr x z vss rppd w=0.5u l=19.5u $ 9.5 kOhm, 0.2 V at 20 uA
xri vr_raw vr_raw z vss sg13_lv_nmos w=5u l=0.4u $ one input finger
xrs vr_raw pbias vdd vdd sg13_lv_pmos w=15u l=1u $ 9.5 uA, the input finger's share
xrt z nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 $ three units, both branches

* vrst filter; the switches sample it onto the sense nodes
xrf vr_raw vrst vss rppd w=0.5u l=385u $ 200 kOhm
xcf vrst vss cap_cmim w=40u l=40u $ 2.4 pF, 0.5 us filter

* vcmi: a load finger at 21.5 uA less the 7.4 uA that the dc path's injector
* returns through the divider, so about 15 uA against the preamp's 17 uA a finger
xcl vdd vdd vcmi vss sg13_lv_nmos w=1.25u l=2u $ one preamp load finger
xcs vcmi nbias vss vss sg13_lv_nmos w=4.3u l=2u ng=2 $ 2.15 nbias units
xcc vcmi vss cap_cmim w=60u l=60u $ 5.4 pF bypass

* vcmo: 0.55 V at 1.2 V from an rppd divider, 5 uA
xvt vdd vcmo vss rppd w=0.5u l=250u $ 130 kOhm
xvb vcmo vss vss rppd w=0.5u l=211u $ 110 kOhm, 0.55 V at 1.2 V
xvc vcmo vss cap_cmim w=20u l=20u $ 0.6 pF bypass
.ends bias

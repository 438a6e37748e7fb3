* bias: reference mirrors, constant-gm pbias, sense-node reset level and
* common-mode references
.subckt bias ibias nbias pbias vrst vcmi vcmo vdd vss

* reference diode, unit 10 uA; nbias is its RC-filtered gate
xnd ibias ibias vss vss sg13_lv_nmos w=2u l=2u $ unit: 10 uA at l=2u
xrn ibias nbias vss rppd w=0.5u l=100u $ 52 kOhm gate filter
xcn nbias vss cap_cmim w=20u l=20u $ 0.6 pF

* PMOS line from ibias for the replicas (pl), the old pbias branch
xnp pl nbias vss vss sg13_lv_nmos w=2u l=2u $ one unit into the PMOS diode
xpl pl pl vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ 10 uA, the pbias unit's size
xcpl pl vdd cap_cmim w=20u l=20u $ 0.6 pF

* constant-gm generator: a PMOS beta multiplier at 2.5 uA in weak inversion.
* xg2 is eight xg1s with its own well on its source, so I x R = n UT ln 8 and
* gm x R of xg1 is about ln 8 (2.06 to 2.24 over the corners and crossings). The
* current goes as T / R: about +18 % at 85 C and -15 % at -20 C against 27 C.
xg1 pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 $ 5 um fingers, weak inversion at 2.5 uA
xg2 ng pg gs gs sg13_lv_pmos w=640u l=1u ng=128 $ K = 8, well on its source
xgr gs vdd vss rppd w=0.5u l=58.4u $ about 30 kOhm, sets 2.5 uA
xg3 ng ng vss vss sg13_lv_nmos w=1u l=4u $ mirror diode, long L
xg4 pg ng vss vss sg13_lv_nmos w=1u l=4u $ matched to xg3

* start-up: with no current ng is low, su is pulled up and xsu pulls pg down;
* once ng rises xsd holds su near vss
xsp su vss vdd vdd sg13_lv_pmos w=0.15u l=60u $ weak pull-up, 50 to 160 nA
xsd su ng vss vss sg13_lv_nmos w=1u l=4u $ 2.5 uA against the pull-up
xsu pg su vss vss sg13_lv_nmos w=1u l=2u $ start-up kick

* pbias: the unit diode, fed four times the generator's current. At L 1 um the
* unit's current falls about 8 % from a diode's Vds to the tails' 0.2 V, so a
* cascode of DDA pair fingers on vcmi holds its drain where the tails' sources are.
xgo pbias ng vss vss sg13_lv_nmos w=4u l=4u ng=4 $ 4 x xg3, 10 uA
xpc pbias vcmi pd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ DDA pair fingers at their density
xpd pd pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ pbias unit, 10 uA at tt, at the DDA tails' L, Vds and finger width
xcp pbias vdd cap_cmim w=20u l=20u $ 0.6 pF

* vrst replica of a preamp half: a load finger with a 4 uA bleed (x), 0.2 V
* across rppd, and an input finger whose source (z) stands where the preamp tail
* does, so vrst = vdd - Vgs(load) - 0.2 V + Vgs(input) holds the pair's Vds at 0.2 V
xrl vdd vdd x vss sg13_lv_nmos w=1.25u l=2u $ one preamp load finger, near its 17 uA
xrb x pl vdd vdd sg13_lv_pmos w=5.8u l=1u $ 0.36 line unit, 4 uA
xrr x z vss rppd w=0.5u l=19.5u $ 9.5 kOhm, 0.2 V at 20 uA
xri vr_raw vr_raw z vss sg13_lv_nmos w=5u l=0.4u $ one input finger
xrs vr_raw pl vdd vdd sg13_lv_pmos w=15u l=1u $ 9.5 uA, the input finger's share
xrt z nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 $ three units, both branches

* vrst filter; the switches sample it onto the sense nodes
xrf vr_raw vrst vss rppd w=0.5u l=385u $ 200 kOhm
xcf vrst vss cap_cmim w=40u l=40u $ 2.4 pF, 0.5 us filter

* vcmi: a load finger at about 14 uA against the preamp's 17 uA a finger. The dc
* path's injector returns its pbias tails' current (0.8 unit) through the
* divider; a replica of its tails and inputs, gates on vcmi so that the tails
* see the injector's Vds, is sunk here on top of a fixed nbias share.
xcl vdd vdd vcmi vss sg13_lv_nmos w=1.25u l=2u $ one preamp load finger
xcs vcmi nbias vss vss sg13_lv_nmos w=2.73u l=2u $ about 1.37 nbias units
xit1 ts pbias vdd vdd sg13_lv_pmos w=6.4u l=1u $ injector tail half, 4 uA
xit2 ts pbias vdd vdd sg13_lv_pmos w=6.4u l=1u $ injector tail half
xig1 ij vcmi ts vdd sg13_lv_pmos w=20u l=1u ng=4 $ injector input, as xgp
xig2 ij vcmi ts vdd sg13_lv_pmos w=20u l=1u ng=4 $ injector input, as xgn
* The replica's sink is 0.9 of its tails, fitted over the corners: vcmi stays
* within 1.6 mV of the value with the old nbias-fed allowance. Its Vds is vcmi
* and the diode's is a Vgs; the kit's NMOS gds is high even at L 6 um, so both
* are degenerated.
xid ij ij sd vss sg13_lv_nmos w=4.8u l=6u $ replica diode, 8 uA
xis vcmi ij ss vss sg13_lv_nmos w=4.3u l=6u $ 0.9 of xid
xrid sd vss vss rppd w=0.5u l=24u $ 12.5 kOhm degeneration, 0.1 V
xris ss vss vss rppd w=0.5u l=24u $ matched to xrid
xcc vcmi vss cap_cmim w=60u l=60u $ 5.4 pF bypass

* vcmo: 0.55 V at 1.2 V from an rppd divider, 5 uA
xvt vdd vcmo vss rppd w=0.5u l=250u $ 130 kOhm
xvb vcmo vss vss rppd w=0.5u l=211u $ 110 kOhm, 0.55 V at 1.2 V
xvc vcmo vss cap_cmim w=20u l=20u $ 0.6 pF bypass
.ends bias

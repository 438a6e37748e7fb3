* dda_out: DDA second stage with output common-mode feedback
.subckt dda_out o1_p o1_n out_p out_n vcmo cm2_ctl cm2_gate nbias pbias vdd vss
* pbias is left unused: the loads follow the driver replicas

* class-A drivers; one 1.875u finger is an exact replica
xnp out_p o1_p vss vss sg13_lv_nmos w=30u l=2u ng=16 $ l=2u for output resistance, about 120 uA
xnn out_n o1_n vss vss sg13_lv_nmos w=30u l=2u ng=16 $ matched to xnp

* driver replicas, one finger a side, so the sum follows the o1 common mode
* and not the signal. An eighth of one driver's current sets the loads.
xrp cm2_ctl o1_p vss vss sg13_lv_nmos w=1.875u l=2u $ one driver finger, a sixteenth
xrn cm2_ctl o1_n vss vss sg13_lv_nmos w=1.875u l=2u $ matched to xrp

* load diodes, an eighth of the loads; the CMFB current also lands here
xdm cm2_ctl cm2_ctl vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ an eighth of xlmp, same fingers
xdl cm2_ctl cm2_ctl vdd vdd sg13_lv_pmos w=1u l=0.5u $ an eighth of xlp, same fingers

* main loads, about 70 % of the current, behind an RC. Above its corner only the
* fast loads answer, so the main loads' 2 pF of gate stays off cm2_gate.
xrf cm2_gate pm vss rppd w=0.5u l=770u $ 400 kOhm
xcf pm vdd cap_cmim w=20u l=20u $ 0.6 pF, with the load gates 150 kHz
xlmp out_p pm vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ l=2u for output resistance
xlmn out_n pm vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ matched to xlmp

* fast loads, about 30 % of the current
xlp out_p cm2_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 $ short L, 28 fF of gate each on cm2_gate
xln out_n cm2_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 $ matched to xlp

* Miller compensation with nulling resistors
xccp o1_p zp cap_cmim w=9.5u l=9.5u $ 135 fF, sets the gain-loop crossing
xccn o1_n zn cap_cmim w=9.5u l=9.5u $ matched to xccp
xrzp zp out_p vss rppd w=1u l=14u $ 3.6 kOhm, zero in the left half-plane
xrzn zn out_n vss rppd w=1u l=14u $ matched to xrzp

* output common-mode sense; with the pair's gate it is a lag network
xrsp out_p cms vss rppd w=0.5u l=770u $ 400 kOhm, light load on out
xrsn out_n cms vss rppd w=0.5u l=770u $ matched to xrsp
xcsp out_p cms cap_cmim w=9.5u l=9.5u $ 135 fF against 1.5 pF of gate, lead zero near 3 MHz
xcsn out_n cms cap_cmim w=9.5u l=9.5u $ matched to xcsp

* CMFB transconductor; its mirrored difference goes into the load diodes
xct ct nbias vss vss sg13_lv_nmos w=16u l=2u ng=8 $ 8 nbias units, 80 uA (about 65 uA at ss_cold)
xca ma cms ct vss sg13_lv_nmos w=64u l=4u ng=8 $ long L, low threshold at 0.5 V; wide for gm
xcb cm2_ctl vcmo ct vss sg13_lv_nmos w=64u l=4u ng=8 $ matched to xca
xma ma ma vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ Vsg within 20 mV of the load diodes', small systematic offset
xmb cm2_ctl ma vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ matched to xma
.ends dda_out

* sensor: bench model of the differential MEMS accelerometer
* A change of x fF is Ca = Cd = 20 fF + x/4 and Cb = Cc = 20 fF - x/4. sp sees Ca from
* car_p and Cb from car_n, sn sees Cc from car_p and Cd from car_n. The step input stp
* (0 to 1 V) adds step fF in the same pattern. A capacitor of ngspice cannot change
* its value during a run, so the step capacitors hang from copies of the carriers
* scaled by stp, the negative ones from inverted copies. An earlier charge source
* with ddt() made the run after the step depend on the time step.
.subckt sensor car_p car_n sp sn stp vss imbalance=0 step=0 leak=0

* sense capacitors
cca car_p sp {20f + imbalance*1f/4}
ccb car_n sp {20f - imbalance*1f/4}
ccc car_p sn {20f - imbalance*1f/4}
ccd car_n sn {20f + imbalance*1f/4}

* reference step
bpp step_pp vss v = v(car_p, vss) * v(stp, vss)
bpn step_pn vss v = -v(car_p, vss) * v(stp, vss)
bnp step_np vss v = v(car_n, vss) * v(stp, vss)
bnn step_nn vss v = -v(car_n, vss) * v(stp, vss)
csa step_pp sp {step*1f/4}
csb step_nn sp {step*1f/4}
csc step_pn sn {step*1f/4}
csd step_np sn {step*1f/4}

* interconnect
cwp sp vss 100f
cwn sn vss 100f

* leakage, raising each node
ilp vss sp {leak}
iln vss sn {leak}
.ends sensor

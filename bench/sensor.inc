* sensor: bench model of the differential MEMS accelerometer
* A change of x fF is Ca = Cd = 20 fF + x/4 and Cb = Cc = 20 fF - x/4. sp sees Ca from
* car_p and Cb from car_n, sn sees Cc from car_p and Cd from car_n. The step input stp
* (0 to 1 V) adds step fF in the same pattern; it is a charge source, because a
* capacitor of ngspice cannot change its value during a run.
.subckt sensor car_p car_n sp sn stp vss imbalance=0 step=0 leak=0

* sense capacitors
cca car_p sp {20f + imbalance*1f/4}
ccb car_n sp {20f - imbalance*1f/4}
ccc car_p sn {20f - imbalance*1f/4}
ccd car_n sn {20f + imbalance*1f/4}

* reference step
bsa car_p sp i = ddt(step*0.25e-15*v(stp)*v(car_p, sp))
bsb car_n sp i = ddt(-step*0.25e-15*v(stp)*v(car_n, sp))
bsc car_p sn i = ddt(-step*0.25e-15*v(stp)*v(car_p, sn))
bsd car_n sn i = ddt(step*0.25e-15*v(stp)*v(car_n, sn))

* interconnect
cwp sp vss 100f
cwn sn vss 100f

* leakage, raising each node
ilp vss sp {leak}
iln vss sn {leak}
.ends sensor

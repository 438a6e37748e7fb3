* supply: average supply current of the whole channel over one frame
.param imbalance=2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/clocks.inc
.include bench/ctrl_logic.inc
.include bench/wholechannel.inc

.save v(vdd) i(vdd)
.tran 10n 25u
.control
run
rusage time
* frame 2, after the supply ramp and the first reset pulses
meas tran idd avg i(vdd) from=16.5u to=24.5u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end

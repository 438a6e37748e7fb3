* outcm: DDA output common mode against vcmo, channel at rest
.param imbalance=0 carrier=1.2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc
.include bench/smallsignal.inc

.control
set wr_singlescale
set wr_vecnames
op
wrdata nodes.txt v(sp) v(sn) v(vrst)
let cm_err_mv = ((v(out_p) + v(out_n)) / 2 - v(x1.vcmo)) * 1e3
echo "cm_err_mv = $&cm_err_mv"
.endc
.end

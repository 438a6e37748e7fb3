* offset: DDA dc output offset before trim, one mismatch sample a run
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
let vos_mv = v(out_p, out_n) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end

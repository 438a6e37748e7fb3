* noise: input-referred noise at 1 MHz, differential at the sense nodes
* An estimate from .noise, which sees neither the reset's sampled kT/C noise nor the
* DAC's low-frequency noise that the commutation moves up to the carrier.
.param imbalance=2 carrier=1.2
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
ac lin 1 1meg 1meg
let g1 = mag(v(out_p, out_n) / v(sp, sn))
noise v(out_p, out_n) vcarp lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum / ac1.g1 * 1e9
echo "vn_nv = $&vn_nv"
* curve for the datasheet, input-referred at the sense nodes
ac dec 10 1k 100meg
let gc = mag(v(out_p, out_n) / v(sp, sn))
noise v(out_p, out_n) vcarp dec 10 1k 100meg
setplot previous
let vn_curve = onoise_spectrum / ac2.gc
wrdata noise_curve.txt vn_curve
.endc
.end

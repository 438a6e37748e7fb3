* noise_groups: the noise bench's .noise by device, for make noise-groups
* The channel as bench noise sets it up (sensor, bench dc return, channel at
* rest). ngspice keeps each device's contribution at the output in the noise
* plot when a summary is asked for (the last argument of noise); the whole plot
* goes to an ascii raw file that scripts/noise_groups.py reads. Points at 1 kHz,
* 10 kHz, 100 kHz and 1 MHz.
.param imbalance=2 carrier=1.2
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/dcreturn.inc
.include bench/smallsignal.inc

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
wrdata nodes.txt v(sp) v(sn) v(vrst)
ac dec 1 1k 1meg
let gain = mag(v(out_p, out_n) / v(sp, sn))
wrdata gain.txt gain
noise v(out_p, out_n) vcarp dec 1 1k 1meg 1
setplot noise1
write noise_devices.raw
* input-referred at the sense nodes, at 1 kHz and 1 MHz
let vn = onoise_spectrum / ac1.gain * 1e9
let vn_1khz_nv = vn[0]
let vn_nv = vn[length(vn) - 1]
echo "vn_1khz_nv = $&vn_1khz_nv"
echo "vn_nv = $&vn_nv"
.endc
.end

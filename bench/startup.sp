* startup: the bias block from a supply ramp; pbias's unit current 10 us after
* the ramp against the operating point of the running generator
.include cir/bias.spice

* the dc value serves the operating point, the ramp the transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iib 0 ibias 10u
rib ibias 0 10meg
xbias ibias nbias pbias vrst vcmi vcmo vdd 0 bias

* gate area of the DDA's and the dc path's tails on pbias, about 20 units
cpl pbias vdd 3p

* The nominal is an operating point steered to the running state, so a
* generator that stays at zero current in the transient reads 0. With uic the
* transient would start from the nodeset; the .ic holds it at zero instead.
.nodeset v(pbias)={vdd-0.45} v(xbias.pg)={vdd-0.3} v(xbias.ng)=0.45 v(xbias.su)=0
.ic v(pbias)=0 v(xbias.pg)=0 v(xbias.ng)=0 v(xbias.su)=0

.tran 10n 12u uic
.control
save @n.xbias.xpd.nsg13_lv_pmos[ids] v(pbias)
run
let iu = @n.xbias.xpd.nsg13_lv_pmos[ids]
meas tran i_ramp find iu at=11u
set ir = $&i_ramp
op
let i_nom = @n.xbias.xpd.nsg13_lv_pmos[ids]
let startup_ratio = $ir / i_nom
let unit_ua = $ir * 1e6
let nominal_ua = i_nom * 1e6
let pbias_v = v(pbias)
echo "startup_ratio = $&startup_ratio"
echo "unit_ua = $&unit_ua"
echo "nominal_ua = $&nominal_ua"
echo "pbias_v = $&pbias_v"
.endc
.end

* pedestal_hold: one frame's reset sample through the channel, hold pulsing
.param holdon=1
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/clocks.inc
.include bench/pedestal.inc
.end

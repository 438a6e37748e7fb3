* pedestal_low: one frame's reset sample through the channel, hold low
.param holdon=0
.include cir/kadsense.spice
.include cir/core.spice
.include bench/sensor.inc
.include bench/clocks.inc
.include bench/pedestal.inc
.end

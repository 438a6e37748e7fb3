Design failures
===============

Each failure met while building the channel, with its cause and fix. The
figures quoted came from the block benches of the time, at tt unless named.

Comparator hysteresis
---------------------
The StrongARM latch read 0.5 mV of either sign as a one. The NAND SR latch
loaded its two outputs differently once it held a state, which gave several
millivolts of hysteresis. Equal kit buffers now sit between the latch and the
NAND pair, so both sides start every decision from the same load.

Reset switch off at ss_cold
---------------------------
In the null run at ss_cold the sense nodes sat near 0.3 V instead of vrst
(0.56 V), where the supply ramp had left them, and the preamp ran starved. A
minimum PMOS with its nwell at vdd has too much body effect to turn on with a
source at 0.56 V and its gate at 0 V. The weak-inversion input pair puts vrst
0.2-0.3 V lower than planned. The switch's nwell is now tied to vrst and the
switch is 0.5 um wide, which gives about 100 kOhm at ss_cold and 0.3 mV of
injected charge at tt.

Trim DAC polarity
-----------------
The trim bench gave a span of -5.2 fF at code 63, the wrong sign and twice the
target. A DAC output that is positive while the carrier is high adds to a
positive imbalance at the DDA output. The DAC now enters port 3 crossed in the
channel, and its loads are two unit segments in parallel against 23 in the
reference, which halves the full scale to about +-49.5 mV (2.84 fF at tt).

Rounding unit a quarter LSB
---------------------------
A one-unit source dumped into one side moves the output by one unit, while a
code step moves two units from one side to the other, four units in all. The
rounding source is now the size of bit 0, which gives -0.50 LSB while search is
high.

DAC output common mode below vcmi
---------------------------------
The steered currents flowed only in the loads to vcmi, which put the outputs
45 mV low and pushed 6.3 uA into vcmi. PMOS sources of 63 units on each output
now return half the DAC current.

DAC reference drift
-------------------
A unit-sized reference PMOS pulled its amplifier's output low enough to put an
input device in triode (15 mV of vref error), and a narrow copy of nbias moved
vref by -8 % to +11 % over corners. A wide reference PMOS and a 1 uA copy made
of ten full-width nbias devices in series fixed both.

Offset amplifier gain
---------------------
A single-stage offset amplifier had a dc gain of 41 and left 5 mV at the DDA
output. It is now two-stage with Miller compensation, its second stage at the
mirror's current density.

Gain loop too slow
------------------
With 198 fF of Miller capacitance and 40 uA tails the gain loop had T = 6.4 at
1 MHz. 135 fF and 60 uA tails give T = 12.7 with 74 degrees of margin.

Output common mode off
----------------------
The output CMFB controls only part of the PMOS load current, so the output
common mode sits 18 mV (tt) to 75 mV (ss_cold) from vcmo. Centring the fixed
load on the driver current reduced the error. The loop's gain of about 4.5 is
still too low, which is open.

Integrator sign
---------------
The first integrator had its capacitor on the non-inverting input, which is
positive feedback. The inputs were swapped.

Offset sample that failed to converge
-------------------------------------
One of 30 mismatch samples at tt had no dc solution through gmin or source
stepping. ngspice then falls back to a transient operating point, which ended
with the output saturated and a sense node 149 mV from vrst, because the
1 GOhm node return has a time constant of 0.3 ms. The node check failed that
run. After the reset switch was changed (below) all 30 samples converged and
the row reads 2.24 mV; the cause was not isolated further.

d_cosim path in hand runs
-------------------------
ngspice lowercases sim_args and does not expand $ROOT there, so a hand run could
not open the logic's .vvp and still exited with code 0. signoff substitutes
$ROOT itself. For hand runs a link named $root in the run folder serves.

d_cosim delay
-------------
A d_cosim delay of 10 ps warned of an impossible delay for the reset values at
t = 0, because the first time step was longer. The delay is 1 ns.

Icarus unknown test
-------------------
Icarus 13 returned 1 for $isunknown on a concatenation with every bit known.
The testbench tests a 10-bit wire that holds the concatenation.

Filter bench chop state
-----------------------
The filter bench first set the chop source with alter and $&vdd, which ngspice
ignored before any analysis had made a vector vdd, so both runs measured the
same state. The source is now set to 1.0 V, above every corner's threshold.

Search settling at the slow corner
----------------------------------
With two frames a bit the 39 kHz filter of ss_cold leaves about 2 % of the bit-4
trial's step at the strobe. For 1.336 fF, just under the level between codes 47
and 48, the comparator still saw a positive residual and the search ended at 48
(-0.053 fF, a hand run of the null_mid deck with a two-frame build). Three
frames a bit leave 0.3 % and the search ends at 47.

Sensor step model
-----------------
The reference step was first a charge source, i = ddt(dC v), in the sensor
model. After the step the run depended on the time step (the DDA output's mean
differed by a factor of three between 10 ns and 5 ns), and alone it gave 4 %
more signal than 0.4 fF should. The step capacitors now hang from copies of the
carriers scaled by the step control, which needs no ddt(); runs at 10 ns and
5 ns agree to five digits.

Repeated time points in the residual script
-------------------------------------------
The residual script refused a null run at ss_cold because ngspice had written
two points at one breakpoint time, which the script took for time that does not
increase. It now accepts equal times and still refuses time that falls; a test
covers both.

Sense nodes off vrst at ff_hot
------------------------------
At ff_hot the ac, noise, stab and trim benches put each sense node 14.3 mV below
vrst, and the node check voids them. The preamp input pair's gate current, about
14 pA, flows through the benches' 1 GOhm return; removing the reset switch moved
the node by less than 1 mV. In the channel the reset restores the node every
frame, so it drifts only about 0.4 mV. The fix is open and the rows stand in
signoff/pending.

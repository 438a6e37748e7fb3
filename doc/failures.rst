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

Offset sample that fails to converge
------------------------------------
One of 30 mismatch samples at tt has no dc solution through gmin or source
stepping. ngspice then falls back to a transient operating point, which ends
with the output saturated and a sense node 149 mV from vrst, because the
1 GOhm node return has a time constant of 0.3 ms. The node check fails that
run. The cause is open.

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

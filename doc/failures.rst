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
vrst, and the node check voided them. The preamp input pair's gate current,
about 14 pA, flows through the benches' 1 GOhm return. In the channel the reset
restores the node every frame. The return's far end is now held by a bench
servo (bench/dcreturn.inc) at vrst plus 1000 times the node's error, low-passed
at 1.6 mHz, so the node sits within 0.03 mV of vrst while the return stays a
plain noisy 1 GOhm above 1 Hz.

Output common mode off
----------------------
The output CMFB steered only 40 uA of fixed PMOS loads, while the drivers'
current moves from 72 to 108 uA over the corners, so the output common mode sat
32 to 165 mV from vcmo. The loads are now mirrored from one driver finger a side
and the CMFB adds its current at that mirror's diode, which leaves about 1 mV. A
replica half a driver finger wide carried 85 to 98 % of its share (narrow-width
effect), so the replica is a whole driver finger and every mirror keeps equal
finger widths. Long-L loads hung directly on the CMFB node gave 36 to 39 degrees
of margin; the main loads now sit behind an RC and short-L loads carry the CMFB
at high frequency. With short-L drivers the gain fell to 38.44 dB at ff_hot, so
the drivers and main loads are L = 2 um.

Comparator offset
-----------------
The StrongARM's 8u/1u pair and minimum regenerative devices spread 4.3 to
5.4 mV sigma at the filter output, which sets most of the residual under
mismatch. Two resistively loaded gain stages now sit ahead of the latch, the
first a 24u/4u pair in weak inversion, and the spread is 0.54 mV sigma. With a
single stage the latch's tail kick dropped that stage's outputs by 0.17 V, which
put its input pair in triode at ff_hot with lp at 0.6 V and kicked lp by 97 uV;
the second stage now takes the kick, and lp moves about 1.5 uV.

Filter corner under the comparator's load
-----------------------------------------
The comparator's first stage adds about 0.4 pF a side to the filter, which
moved its corner from 47.3 to 45.0 kHz at tt and 37.6 kHz at ss_cold. The
differential capacitor is now 3.8 pF.

Integrator phase margin
-----------------------
The new probe around the dc path's integrator read 13 degrees at tt and 7 at
ff_hot. The offset amplifier's 20 kOhm nulling resistor put the Miller zero
below its second stage's pole once the 21.6 pF integrating capacitor loads the
output. A 3 pF Miller capacitor with 50 kOhm gives 69 to 93 degrees. The DAC's
reference amplifier read 52 degrees; 1.9 pF with 15.6 kOhm gives 64.

Preamp and DDA gain drift
-------------------------
The channel gain read 41.08 dB at ss_cold and 38.61 dB at ff_hot. Most of the
drift came from the DDA, not the preamp. The dc path's injector pushed about
7.4 uA into vcmi and starved its replica diode, so the feedback pair's gates sat
0.13 V above the main pair's with their tails near triode. The vrst replica held
the input pair's Vds between 0.147 and 0.20 V, and the pair's gds is about a
third of the preamp's output conductance. Both replicas are now whole preamp
load fingers on whole nbias units, and the vcmi replica counts the injector's
current. A single 6.28 um finger mirrored from the 2 um unit carried 16 % more
than its width ratio, so mirrors use whole unit fingers.

Bent rppd length
----------------
A bent rppd drawn by the PCell is simulated with its segment length l, its bend
count b and ps, and a schematic that gave Magic's total length read 3.6 to 8.5 %
short. The schematic now carries the PCell's l, b and ps.

Extracted preamp pole
---------------------
The first layout put the preamp's output pole at 218 MHz, through drain stripes,
tail risers and neighbouring tracks. Sources now sit on a Metal1 bar under each
pair, tracks are spaced and the tail current is 114 uA, which gives about
287 MHz at tt extracted.

Gain loop T after extraction
----------------------------
With the DDA's pairs halved for the preamp pole, the stab bench's gain probe read
T = 5.53, 5.33 and 5.50 at 1 MHz (tt, ss_cold, ff_hot, core extracted). The loop
crossed at 7.4 to 8.3 MHz, so the gain-bandwidth from port 2 was about 200 MHz,
and the DDA's dc gain, from the operating point, was only about 200. The NMOS
loads and drivers have Early voltages of 3 to 4 V even at L = 2 um, so neither a
longer load nor a smaller Miller capacitor is enough. Hand runs of the stab deck
on the extracted netlist gave 5.73 with 20u/2u loads and 6.83 with 69 fF Miller
capacitors as well.

A cross-coupled NMOS pair on o1 now cancels part of the first stage's output
conductance. Three attempts were run through the ac, noise and stab benches at
tt, ss_cold and ff_hot with the core drawn and extracted, each with DRC and LVS
passing:

1. cross pair 0.6u/2u, Miller capacitors 135 to 69 fF
2. cross pair 0.7u/2u
3. as 2, integrating capacitors 23 to 25 pF

========== ===================== ===================== ============== ==================
Attempt    T at 1 MHz            gain_db               pm_gain (deg)  hp_khz
========== ===================== ===================== ============== ==================
before     5.53 / 5.33 / 5.50    40.09 / 40.65 / 39.46 83.0 to 85.9   10.36 / 9.60 / 11.24
1          10.49 / 9.66 / 10.41  40.70 / 41.22 / 40.09 62.7 to 68.5   11.06 / 10.19 / 12.02
2          11.33 / 11.46 / 11.24 40.80 / 41.32 / 40.18 61.3 to 63.5   11.18 / 10.31 / 12.14
3          11.33 / 11.46 / 11.24 40.80 / 41.32 / 40.18 61.3 to 63.5   10.35 / 9.54 / 11.24
========== ===================== ===================== ============== ==================

Every row of the three benches holds at the three corners in all three
attempts, and the first misses T only at ss_cold. Noise moved by less than
0.03 nV/rtHz, and the bandwidth rose to 18.6 MHz or more. The higher dc gain also
raises the dc path's loop gain, which moved the high-pass corner up by 8 %, to
14.25 kHz at ff 1.32 V -20 C with attempt 2. The 25 pF capacitors of attempt 3
bring it back to 13.18 kHz there. With attempt 3 the ac and stab rows hold at
every crossing of make crossings, and T is 8.0 (ss, 1.08 V, 85 C), 9.2 (ff,
1.08 V, 85 C), 15.7 (ff, 1.32 V, -20 C), 11.0 and 11.6 (tt, passives wcs and
bcs), against 4.4 to 6.8 before.

The cross pair's gm is 49 to 71 % of the o1 conductance at the operating points
of the corners and crossings, the most at ff 1.32 V -20 C. L = 2 um was chosen
because that share moved least over the corners in hand runs at 1, 2 and 4 um.
The channel gain at ss_cold rises to 41.32 dB, 0.18 dB inside the row, because
the preamp's gain of 4.4 was set for the lower T.
The third attempt was then built, with the divider's R2 lengthened from 40 to
44 um (beta 1/25 to 1/22.9) to bring the gain back to the middle of its row.
Runs of the ac and stab benches at the three corners
(``signoff sim signoff/kadsense.toml ac|stab --corner C``) read a gain of 40.10,
40.66 and 39.46 dB, a high-pass corner of 10.39, 9.58 and 11.29 kHz, a pm_gain
of 60.6, 64.5 and 58.4 degrees and T of 12.4, 11.4 and 12.3 at 1 MHz (tt,
ss_cold, ff_hot), but make crossings read T of 8.76 at ss 1.08 V 85 C, and the
model bench at tt (``signoff sim signoff/kadsense.toml model --corner tt``) read
an agreement of 32.35 % against 3. The run starts from an operating point at
which the DDA's output sat 0.48 V off (0.02 V on o1), and the dc path took
several frames to bring it back, so the baseline frames were not settled; with
the settled frame 2 as baseline the transistors' step was still 3.5 % above the
model's (37.47 against 36.16 mV), against 0.2 % before, and the cause of either
was not found. The design went back to the halved pairs with T of about 5.5,
and the row stands in signoff/pending.

With the matched pair the DDA was resized again (see Gain loop T with the wider
pairs below), and T is now a project row.

Input pair against the node capacitance
---------------------------------------
make sweep shows the capacitance-referred noise of the loaded preamp falling
with the input pair's width down to 20 um, because the weak-inversion pair's gm
hardly grows with width while its capacitance does. The 120 um pair's input
capacitance, Miller term included, is about 444 fF against 145 fF of sensor and
wiring, where the specification asks them to match. Three attempts at the
matched width, 40 um (ng 4), were run on the schematic at tt, ss_cold and
ff_hot with the ac bench:

1. The 40 um pair alone: gain 38.54, 38.99 and 37.91 dB, 1.5 dB below the row's
   centre, because the pair runs three times denser and its gm per current
   falls.
2. Loads narrowed to 1.8 um to restore the gain: 39.44 dB at tt and 38.62 dB at
   ff_hot, and the channel's operating point failed at ss_cold. The pair's
   larger Vgs drops the preamp tail to 0.157 V, and the DDA's PMOS tails keep
   0.12 to 0.15 V at 1.08 V.
3. The vrst replica's drop cut from 0.2 to 0.15 V to return that headroom: the
   operating point converged everywhere, but the gain spread to 39.79, 38.95
   and 37.08 dB, because the pair's gds then moves with the corner.

The 120 um pair stayed at the time. The matched pair was then built with the
headroom coming from elsewhere: a PMOS bleed that carries 25 of the pair's
57 uA a side past narrower, longer loads (2.5u/2u, Vgs 0.69 V at tt), and DDA
pairs three times wider in 5 um fingers, whose Vsg fell to 0.45 V. The bleed's
reference sits at the tail's Vds, so the gain holds over supply. The notes
below give the steps that failed on the way.

Reset settling at ss_cold
-------------------------
The pedestal bench without the hold read a sum of 4.17 mV/mV at ss_cold against
6.03 at tt and 5.64 at ff_hot, below its 4.2 to 8.9 window (signoff run, bench
pedestal_low). The bench takes its node step away in the middle of the next
reset's gated window, and at ss_cold the kit's minimum switch (0.15 um by
0.13 um, nwell at vrst) leaves 23 % of the 0.84 mV step on the node after the
window, so the frame after the sample reads -0.19 mV at the node and the sum
falls. Runs of the same bench at ss_cold with wider switches
(``signoff sim signoff/kadsense.toml pedestal_low --corner ss_cold`` on copies
of the tree) gave:

========== ============
W (um)     Sum (mV/mV)
========== ============
0.15       4.169
0.20       4.212
0.25       4.538
0.30       4.89
========== ============

The switch is now 0.2 um by 0.13 um, the smallest width of these that settles
the node, as the specification's minimum switch allows where the kit minimum
does not. The margin at ss_cold is small; the settling time constant does not
fall in proportion to the width, and its cause has not been found.

The mismatch record (doc/mismatch_null.rst, ``make mismatch-null``) was run
again with the 0.2 um switch: every residual of the 32 samples lies within
-0.049 to +0.053 fF.

With the matched pair vrst rose to about 0.63 V at ss_cold, and the kit's
minimum switch settles the node: pedestal_low at ss_cold read 6.201 mV/mV with
0.15 um and 6.201 with 0.2 um (``signoff sim signoff/kadsense.toml pedestal_low
--corner ss_cold --schematic``), so the switch is back at 0.15 um.

Model DAC lag against the logic bench
-------------------------------------
With the model's first, hand-set parameters (a DAC path 4 ns behind the sensor
path), the logic bench around the model listed 52 misses (above_1 to above_26,
below_38 to below_63). The lagging DAC cancels about 1 % less than the static
level that level_ff gives, 0.3 LSB at the span's ends, so the model's decision
points were not those that the bench expected. The parameters from the model
bench give a lag of 0.39 ns, which rounds to no step of the model's 1 ns grid,
and the bench then reads no miss; a parameter copy with the lag at 0 ns gave
none either. The model's source says where the rounding hides the lag.

Whole-channel CPU time
----------------------
The null runs took 12.7 (null_pos, tt), 14.3 (null_neg, tt) and 13.9 minutes
(null_mid, ss_cold) of CPU with the core extracted, against the plan's 12. The
logic's A devices make ngspice cut trtol from 7 to 1 ("Reducing trtol to 1 for
xspice 'A' devices" in every null run's log), and a deck's own ``.options
trtol`` does not undo it; only ``set xtrtol=N`` before ``run`` does. A 20 us
profile of null_pos (``rusage all``) spent 90 % of its time loading the matrix,
at about 2 ns a time point, so the 10 ns maximum step bound little: a 50 ns
maximum step saved 2 %. Signoff keeps a deck's ``.options`` line after its own,
so the deck's value wins. Three changes were run on copies of the tree with
``signoff sim signoff/kadsense.toml BENCH --corner C``, one ngspice process
each, up to three at once beside other work; the residual is against the
unchanged decks' run.

========================================= ========== ======== ================ ====
Change to the null decks                  Bench      CPU min  Residual (fF)    Code
========================================= ========== ======== ================ ====
none                                      null_pos   12.7     -0.031823        49
``set xtrtol=7``                          null_pos   8.7      -0.031910        49
``set xtrtol=7``, ``reltol=3e-4``         null_pos   6.8      -0.032043        49
``set xtrtol=7``, ``reltol=1e-3``         null_pos   5.6      -0.032167        49
none                                      null_neg   14.3     +0.025985        14
``set xtrtol=7``                          null_neg   10.0     +0.026070        14
``set xtrtol=7``, ``reltol=3e-4``         null_neg   7.1      +0.026205        14
none                                      null_mid   13.9     +0.007431        47
``set xtrtol=7``, ``reltol=3e-4``         null_mid   7.4      +0.006904        47
========================================= ========== ======== ================ ====

null_pos and null_neg ran at tt, null_mid at ss_cold. Every change kept the
code, and moved the residual by 0.0006 fF or less. The pedestal decks have no
A devices, so xtrtol leaves them as they are. pedestal_low at ss_cold took
5.4 minutes and read 4.212 mV/mV unchanged, and 4.1 minutes and 4.219 with
``reltol=3e-4``. pedestal_hold, supply, and the other corners were not run.
The times were taken with three to four other runs on the machine, not eight
as in CI.

The null decks now take the second change (``set xtrtol=7`` and
``reltol=3e-4``), which leaves room under the plan's 12 minutes with eight runs at
once; the pedestal decks are unchanged.

Model bench baseline in the start-up transient
----------------------------------------------
The model bench's transistor run starts from an operating point, and its filter
output read -16.7, 0.14 and 1.33 mV over frames 0 to 2, so a baseline over
frames 1 and 2 still held part of the start-up. The agreement read 0.22 % on
that baseline; with the built gain-loop attempt the same start left a 0.48 V
offset at the DDA output and the agreement read 32 %. The step now lands in
frame 5 and the baseline is frames 3 and 4 (0.95 and 0.60 mV), read against
frames 7 and 8; ``signoff sim signoff/kadsense.toml model --corner tt`` then
read 0.26 %.

That baseline still moved by about 1 % of the step a frame. The bench now runs
the channel twice from the same operating point, with the step and without it,
and takes the transistors' step as the difference of the two runs, in which the
start-up cancels. On the 120 um pair the agreement then read 1.33 %: the old
baseline had hidden a model step 1.3 % smaller than the transistors'.

Core layout for the matched pair
--------------------------------
Four traps met while redrawing the core (scripts/draw_core.py):

- KLayout's batch mode (``klayout -zz -r``) exits with code 0 when the script
  raises SystemExit, so a drawing that stopped on a netlist mismatch would have
  passed ``make core-gds`` and left the old GDS in place. The script raises
  RuntimeError, which exits 1, and deletes the old GDS before it starts.
- A device drawn mirrored ends at its own diffusion, so an unmirrored device
  placed right after it touched it (Cnt.b and M1.b). Each mirrored row now ends
  1 um before the next device.
- The 5-finger bleed pair at L = 4 um is 62 um long, and with well ties only at
  its ends its middle lay more than 20 um from one (LU.a). Each rail now sits
  over a substrate or well tie strip along its whole length.
- Guard-ring sides with Metal1 inset at both ends left a 0.2 um gap in the
  Metal1 at each corner, where a via of the vss strap landed (V1.c1). The
  vertical sides' Metal1 now runs through the corners.

Matched pair: DDA tails in triode
---------------------------------
The first matched cut kept the 114 uA tail and took 36 uA a side into the bleed,
with 4.5u/2u loads. The loads then ran at 19 uA with a Vgs of 0.52 V, the
preamp output rose to 0.68 V, and the DDA's PMOS tails were left 56 mV of Vds:
the main pair carried 13 uA instead of 30 and the gain read 36.8 dB at tt on
the schematic. The loads are now 2.5u/2u at 33 uA (Vgs 0.69 V) with 25 uA of
bleed, which leaves the tails 0.24 V at tt. The vrst replica had also kept the
old load finger, so the pair's Vds read 0.13 V; its load finger now matches the
preamp's (1.25u/2u near 17 uA) and the Vds reads 0.19 V.

Gain loop T with the wider pairs
--------------------------------
The gain loop's T at 1 MHz is set mostly by the DDA's gain-bandwidth, because
its dc gain of about 400 puts the dominant pole near 0.5 MHz. Runs of the stab
bench at tt on the schematic (``signoff sim signoff/kadsense.toml stab --corner
tt --schematic``) on the way:

============================================================ ======= ==========
Change                                                       T 1 MHz pm_gain
============================================================ ======= ==========
main and feedback pairs 12u to 40u (5 um fingers)            9.49    67.1
tails 60 to 80 uA, trim 40 uA, loads 36u                     8.57    65.4
tails back to 60 uA, trim 30 uA, Miller 100 fF               9.04    61.5
Miller 70 fF                                                 9.66    53.5
pairs 60u, Miller 70 fF                                      11.17   45.7
pairs 60u, Miller 135 fF                                     9.67    60.7
o1 loads 20u, Miller 100 fF, nulling resistor 3.1 kOhm       11.35   54.8
o1 loads 16u, Miller 135 fF                                  10.80   62.9
============================================================ ======= ==========

The 80 uA tails lost T because the o1 loads' conductance grew with their
current faster than the pairs' gm. A smaller Miller capacitor raised T but the
closed loop then peaked near 20 MHz, and the ac bench's high-pass corner, read
against the peak, moved from 11 to 25 kHz. Narrower o1 loads raise the second
stage's current (the drivers mirror them) and with it the second pole, which
kept the Miller capacitor at 135 fF. The built design reads T of 10.74, 10.37
and 10.50 with the core extracted (tt, ss_cold, ff_hot).

DAC span over the corners
-------------------------
The span scales with the node capacitance over the preamp's gain and the main
pair's gm. With the pair and the DDA's pairs now in weak inversion, both gains
rise at the cold, slow corner, and the span falls there: the trim bench read
the ends of the span about 1.2 apart, against 1.02 with the first cuts. Three
trim-pair attempts on the schematic (``signoff sim signoff/kadsense.toml trim
--corner C --schematic``):

===================================================== ======= ======= ======= =====
Trim pair                                             ss_cold tt      ff_hot  ratio
===================================================== ======= ======= ======= =====
40u, 30 uA tails, 2.5 kOhm degeneration (built)       2.532   2.717   3.060   1.21
40u, 30 uA tails, 1.25 kOhm                           3.119   3.327   3.698   1.19
40u, 20 uA tails, 2.5 kOhm                            2.155   2.300   2.563   1.19
===================================================== ======= ======= ======= =====

Less degeneration makes the trim pair track the main pair better but barely
moves the ratio. This note first named the preamp's gain as the cause; it is not.
The DAC's reference, the Vgs of a 0.3u/15u NMOS at 1 uA, is in strong inversion
and read 0.722 V at tt, 0.633 V at ff 1.32 V -20 C and 0.818 V at ss 1.08 V
85 C, a 1.29 times spread, against 1.13 for the preamp's gain and 1.17 for the
trim pair's share. The fix is in "Whole range" below. The built trim pair reads
2.69, 2.88 and 3.23 fF with the core extracted, so trim_span_pos and
trim_span_neg hold with 0.09 fF to spare at ss_cold, and ff_hot's span stays
above the plan's 3.1 fF. It is listed in signoff/pending as span_window.

DAC path lag behind the sensor path
-----------------------------------
With the trim pair five times wider for the span, the model bench read the DAC
path 4.77 ns behind the sensor path at tt (dac_delay_ns), against 0.39 ns with
the first cut: the DAC's rppd loads now drive about 150 fF more gate, and its
Miller share from o1. The model rounds the lag to 5 steps of 1 ns, so its DAC
cancels 2 % less than level_ff, and the logic bench, which placed its cases
0.05 LSB either side of level_ff, listed 60 misses from code 35 and from code 29
outward (``signoff sim signoff/kadsense.toml logic``). The model now holds the
share of a level that its delays let the demodulator keep (dac_share), and the
bench places its decision points on that share; it then read no miss. On the
transistors the lag moves the code that the search finds by about 4 x 4.8 ns /
1 us of the imbalance (0.038 fF at 2 fF), not the residual that it leaves; it is
listed in signoff/pending as dac_lag.

Whole-channel CPU time with the matched pair
--------------------------------------------
The redrawn core extracts to 164 MOS devices, one a finger, against 99 in the
first layout and about 25 multi-finger instances in the schematic, and the whole
channel spends about 90 % of its time loading the matrix. Over the first 20 us
of null_pos at tt, with ``rusage all`` on copies of the run decks, the extracted
channel took 54.8 s of CPU against 38.7 s for the schematic at the same 6058
time points. A whole null_pos run at tt took 687 s with three to six other runs
on the machine and 815 s in a run of ``signoff run`` with about ten. Bleed and
tail fingers of twice the width would take off 18 devices, about 4 % of the
load, and moved the gain at ff_hot by -0.17 to -0.29 dB, so they were not kept.
The pedestal decks now run at reltol 3e-4, as the null decks did: pedestal_low at
ss_cold read 6.211 against 6.204 mV/mV and pedestal_hold at tt 0.016 against
0.012, in about a fifth less CPU. In the .ci/run of commit e0a0362 the null runs
still took 10.2 to 13.0 minutes of CPU against the plan's 12. The 20 us test at
reltol 1e-3 took 27 % less CPU than at 3e-4 (4527 against 6058 time points), and
the seven null runs at 1e-3 (``signoff sim signoff/kadsense.toml BENCH --corner
C`` on a copy of the tree, seven at once) kept every code and read:

========= ======= ================ ================ ========
Bench     Corner  Residual 3e-4    Residual 1e-3    CPU min
========= ======= ================ ================ ========
null_pos  tt      +0.0029629       +0.0028287       8.6
null_pos  ss_cold +0.04095         +0.040133        8.0
null_pos  ff_hot  -0.02857         -0.029708        7.2
null_neg  tt      -0.0031492       -0.0030117       8.9
null_neg  ss_cold -0.041242        -0.040376        7.7
null_neg  ff_hot  +0.028315        +0.02945         7.3
null_mid  ss_cold -0.0047705       -0.0053406       7.7
========= ======= ================ ================ ========

The residual moved by 0.0011 fF or less, a hundredth of the row, so the null
decks now run at reltol 1e-3.

In the .ci/run of the next commit (b2e696c) the same null runs still took 10.9 to
13.5 minutes, and CI 1885 s against 1528 s before: with eight whole-channel runs,
the model bench's three decks, the logic bench's eight Icarus parts and the flow
at once, each ngspice process ran about 1.5 times slower than with seven runs
alone. The item stays in signoff/pending as cpu_time.

Crossings on the matched pair
-----------------------------
make crossings on the built design (doc/crossings.rst) missed the high-pass
corner (15.35 kHz) and the DAC span (2.48 fF) at ff 1.32 V -20 C, and the gain
loop's T at 1.08 V 85 C (7.79 at ss, 8.53 at ff). The first two are the cold end
of the span's spread and the dc path's higher loop gain with the wider DDA pairs.
One attempt was run on a copy of the tree and not built: integrating capacitors
of 26 pF (132 um) against 23 pF and a trim degeneration of 2.2 kOhm (8.4 um)
against 2.5 kOhm, through ``signoff sim signoff/kadsense.toml BENCH --corner C``
with the core extracted. At ff 1.32 V -20 C the high-pass corner read 13.84 kHz
and the span 2.604 fF, both inside their rows by little; at the sign-off corners
the high-pass corner read 9.93 (tt) and 9.19 kHz (ss_cold), the span 2.82
(ss_cold) and 3.37 fF (ff_hot), and T 10.34 at ss_cold. The span's margin at the
crossing is too thin to build as it is, and the null, model and pedestal benches
were not run on it. The items stay in signoff/pending.

The .ci/run of commit 2be083d, with the same circuits and decks, took 8.4 to 9.2
minutes a null run and 1234 s in all, so the CPU time meets the plan there and
moves with the load on the machine. make mismatch-null then found one sample
(null_pos at tt, sample 1) that stopped at 238.5 us with "timestep too small" on
node ibias at reltol 1e-3; a copy of its deck at 3e-4 ran to the end in 661 s.
The null decks' tolerance is listed in signoff/pending as mismatch_sample.

Whole range
-----------
make crossings missed the DAC span and the high-pass corner at ff 1.32 V -20 C
and the gain loop's T at 1.08 V 85 C (above). Each was traced and mended on the
short benches, with the core extracted, at tt, ss_cold, ff_hot, the three
crossings of the supply and temperature ranges and tt with the passives at wcs
and bcs.

* The DAC's full scale now follows the carrier's high level: 16/27 of car is
  sampled onto 1 pF while the carrier is high and forced across a 19-segment
  rppd reference, so the span is a ratio of the sensor's carrier and rppd
  ratios. The span's ends moved from 1.29 apart to 1.10 (2.70 to 2.98 fF).
* pbias is a constant-gm beta multiplier on rppd, so the DDA pairs' and the dc
  path's weak-inversion gm follows 1/R. Its unit, the tails and the dc path's
  tails are at L 1 um.
* The o1 loads went to L 6 um and the common-mode sense to 800 kOhm. The kit's
  NMOS output conductance barely falls with L at the loads' Vds (20 uS at
  L 2 um, 15 uS at L 6 um, 82 uA, single-device runs), so T0 rose only from
  about 12 to 16.8 at ss 1.08 V 85 C. The tails went from 60 to 80 uA for the
  gain loop's crossing, and T at 1 MHz reads 10.16 there.
* The integrators went to 25.8 pF. Under the constant-gm bias the corner
  follows R and C alone, 1.58 times from ss 1.08 V 85 C (wcs) to
  ff 1.32 V -20 C (bcs), so it is centred at 10.1 kHz and reads 8.0 to
  12.7 kHz.

T at 1 MHz at ss 1.08 V 85 C, and the plan's T0 of 18, over the attempts
(``signoff sim signoff/kadsense.toml stab --corner ss_cold --at temp=85``, core
extracted, the last two with the constant-gm pbias):

=================================================== ======= ===== ==============
Attempt                                             T 1 MHz T0    pm_gain, least
=================================================== ======= ===== ==============
60 uA tails, o1 loads at L 2 um, 200 kOhm sense     7.94    12.7  57 deg
60 uA tails, o1 loads at L 6 um, 800 kOhm sense     9.68    16.4  52 deg
70 uA tails                                         9.96    17.4  49 deg
80 uA tails (built)                                 10.16   16.8  47.8 deg
=================================================== ======= ===== ==============

The least pm_gain is at ff 1.32 V -20 C, where the gain loop crosses highest, so
more current or less Miller capacitance would trade the last degrees of phase
margin for T. T0 of 18 stays listed in signoff/pending.

Mirror error at the tails' Vds
------------------------------
With the tails at L 1 um the headroom bench read each tail 8 to 11 % short of
its mirror at tt and ss_cold: the pbias diode stands at its Vsg, about 0.55 V,
and the tails at 0.13 to 0.3 V. A cascode of DDA pair fingers on vcmi now holds
the unit's drain where the tails' sources are, and the unit is drawn in the
tails' 8 um fingers (the kit's PMOS threshold rises with finger width), which
brought every tail within 3.2 % (headroom bench, every corner and crossing).

Tails in wide fingers against latch-up spacing
----------------------------------------------
The tails were first drawn in 16 um fingers so that the extracted device count
would not grow. The upper row then grew by 8 um, and the preamp's NMOS loads,
which sit in that row, ended 23 um from the guard ring: KLayout's LU.b (20 um to
a pSD-PWell tie) failed. The tails are now in 8 um fingers, which adds 26
tail fingers to the first matched core; the extraction holds 195 devices.

Operating point with a sampled reference
----------------------------------------
The DAC's hold node reaches the circuit only through the sample switch. At
ss_cold the operating point of the trim and headroom benches then failed in
gmin and source stepping, and the fallback transient operating point left the
preamp's output at vdd. A transmission gate in place of the switch did not help;
a short did. The channel's configuration now gives ngspice rshunt = 1e12 (1 TOhm
from every node to ground), with which source stepping finishes; at tt the ac,
stab, trim, noise, outcm and headroom figures read the same to four digits with
and without it. The drift figure did not: at the sense nodes' 0.6 to 0.8 V the
shunt draws 0.6 to 0.8 pA against the bench's 1 pA of leakage, and drift at
ff_hot read -0.089 mV with it against -0.028 mV without. The drift deck now turns
the shunt off (.options rshunt=1e30), which its operating point does not need. A
shunt of 1e13 did not let the headroom bench's operating point finish at
ss_cold.

Carrier excitation through the DAC's reference
----------------------------------------------
With the sensor's carrier also feeding the channel's car port, the .ac
excitation reached the DAC's full scale through the sampled reference, and the
ac bench's low-frequency peak rose from 0.9 to 2.4 dB. The small-signal benches
and the model bench's block deck now give the channel's car port a source of its
own, held at 1.2 V with no ac.

Peak below the carrier
----------------------
The ac bench reads a peak of 0.8 to 0.9 dB near 40 to 60 kHz at every corner.
It comes from the dc path's loop: the 1 MOhm and 2 pF ripple filter ahead of the
injector puts a pole near 80 kHz into a loop that crosses near 10 kHz, so
above the crossing the loop's phase passes -120 degrees while its magnitude is
still about 0.2, and 1 + T falls to about 0.92 (by hand). On the tree before
the integrators grew, a quarter of the filter capacitor lowered the peak from
0.91 to 0.26 dB at tt, but raised the dc path's return ratio at 1 MHz, which
is carrier ripple reaching the injector, from 0.0087 to 0.016, and moved the
corner from 11.0 to 12.3 kHz (ac and stab benches, schematic). The peak stays: it lies far below
the 1 MHz carrier, where it raises only disturbances of the DDA's own output
near dc, never the demodulated signal.


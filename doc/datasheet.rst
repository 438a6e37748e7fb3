kadsense datasheet
==================

kadsense is the capacitance readout channel of an inertial sensor chip on IHP
SG13G2. It reads a differential MEMS accelerometer (four 20 fF sense capacitors
in a bridge, 100 fF of interconnect on each sense node) as a voltage at a 1 MHz
carrier. Each sense node drives the gate of a matched NMOS preamp pair with no
charge amplifier in between; a three-input DDA sets the gain to 40 dB at the
carrier, a chopper demodulator and RC filter bring the signal back to baseband,
and a StrongARM comparator reads the filter output. At start-up a
successive-approximation search (kadsense_ctrl, SystemVerilog) sets a 6-bit,
carrier-commutated trim DAC that cancels the sensor's imbalance within half an
LSB.

Block diagram
-------------

::

   sensor                core (drawn)
   car_p -|Ca|-+- sp -+--> preamp --> dda_in --> dda_out --+--> demod + RC --lp--> comparator --cmp--> kadsense_ctrl
   car_n -|Cb|-+      |                ^    ^              |       ^ chop               ^ cmp_clk           |
   car_p -|Cc|-+- sn -+             fb |    | dac          |                                                |
   car_n -|Cd|-+      |             dda_fb <+--------------+                                                |
           reset_sw <- rst_sense gated by the carrier    trim_dac <-- trim[5:0], search, chop <-------------+

========== ==============================================================================
Block      Function
========== ==============================================================================
reset_sw   one PMOS a node (the kit's minimum, 0.15 um by 0.13 um, nwell at vrst), closed in the carrier's low phase while rst_sense is high
preamp     NMOS pair of 30 um by 0.4 um matched to the node, diode loads, PMOS bleed, gain 4.3
dda_in     main and feedback PMOS pairs of 60 um on 80 uA tails and a degenerated 40 um trim pair, the DDA's three inputs; o1 loads at L 6 um
dda_out    class-A second stage, Miller compensation, output CMFB to vcmo
dda_fb     rppd divider (beta 1/25.4) and the dc path: integrator on 25.8 pF and a weak-inversion injector, the 10 kHz high-pass
trim_dac   6-bit binary current steering with a half-LSB rounding source, commutated by the carrier, full scale from the carrier's sampled high level
demod      transmission-gate quad, opened whole while hold is high; 2 x 400 kOhm and 3.8 pF to the filter output
comparator two gain stages ahead of a StrongARM and an SR latch
bias       nbias mirror, a constant-gm pbias generator for the DDA and the dc path, replicas for vrst and vcmi, a divider for vcmo
========== ==============================================================================

The preamp and dda_in form the core, drawn from the kit's SG13_dev PCells by
scripts/draw_core.py; every bench of the channel simulates its extraction
(capacitance only).

.. image:: core_layout.png

Input pair
----------

Each sense node drives the gate of one input device directly, so the pair's
input capacitance adds to the 145 fF of sensor, interconnect and switch on the
node and divides the signal. The capacitance matching equation of Wu, Fedder and
Carley ("A Low-Noise Low-Offset Capacitive Sensing Amplifier for a 50-ug/rtHz
Monolithic CMOS MEMS Accelerometer", Section II) puts the optimum gate
capacitance between a third of and the whole of that capacitance, depending on
whether thermal or 1/f noise dominates. The 30 um pair has 68 fF of gate
capacitance (Cgs plus Cgd at the operating point, tt) and, with the Miller term
of its drain swinging 4 times the gate, 132 fF of input capacitance, so the node
holds 272 fF on the schematic. make sweep (doc/input_sweep.rst, schematic) puts
the least capacitance-referred noise within the 16 nV/rtHz limit at 20 um; the
curve is flat from 20 to 30 um, and the 30 um pair's capacitance noise is 2.7 %
above the least (the 15 um runs gave no figures at ss_cold on the whole-range
circuit, and the record lists them). The wider pair is kept for its offset and 1/f noise, and
because the dc path's range needs 20 um or more.

The preamp's gain is a ratio of the pair's gm to the loads' gm. The denser pair
has less gm per current than a wide one, so a PMOS bleed carries 25 of each
side's 57 uA past the loads, and the loads (2.5 um by 2 um) stay narrow enough
that their Vgs leaves headroom for the DDA's PMOS pairs above. Tail and bleed
come from the same nbias units, and a cascode at the pair's density on vrst
holds the bleed reference's drain at the tail's level, so both follow the
supply alike. The preamp's gain reads 4.06, 4.20 and 3.84 and its output pole
122, 126 and 116 MHz at tt, ss_cold and ff_hot, from hand runs of the ac bench's
deck with the core extracted, probed at the preamp's outputs; no row holds them.

Whole range
-----------

The channel holds its rows from 1.08 to 1.32 V and from -20 to 85 C, with the
search run at that condition and with the process and the passives at either
extreme. Three quantities move most over that range, and each is now tied to a
ratio.

**The DAC's span.** The DAC's voltage at the DDA's third input cancels a number
of fF equal to that voltage over the signal that one fF makes, and the sensor's
signal is proportional to the carrier's amplitude. The DAC's full scale is
therefore taken from the carrier: an rppd divider takes 16/27 of the carrier on
the channel's car pin, a PMOS switch samples it onto 1 pF while the carrier is
high (closing 80 ns after the rising edge, once the divider's tap has settled),
and the reference amplifier forces the held level across a 19-segment rppd
reference that matches the DAC's loads. The span in fF is then a ratio of rppd
resistors and of the preamp's and DDA's gains; the divider loads car with 1.5 uA.
The first cut's reference, the Vgs of a long NMOS in strong inversion, moved
1.29 times over the corners and crossings and carried most of the span's spread.
A bandgap on the kit's HBTs would hold the DAC's volts, not its fF, against a
carrier whose amplitude moved, and it needs a start-up of its own, so the
carrier was taken. A sample settles in a few carrier periods and carries no
1 MHz ripple; the reference is within 0.1 % of its final value 19 to 24 us
after the supply ramp, inside the search's five wait frames. While the carrier
is held low the hold has no drive, so a bench that holds the carrier at dc holds
it high.

The trim bench now reads the span from a 5 us transient under the bench's
square-wave carrier (code 63, then code 0, each averaged over the settled parts
of a high and a low half-period) instead of from operating points with the
carrier held at 1.2 V or 0 V, which a sampled reference cannot follow. On the
first cut's DAC, whose reference needs no carrier, both decks read the same
span to 0.0006 fF (``signoff sim`` of the old and the new deck on a copy of the
tree with the first cut's trim_dac and channel):

========== ======= ======= =======
Deck       tt      ss_cold ff_hot
========== ======= ======= =======
.op, old   2.9206  2.9311  3.0238
transient  2.9200  2.9305  3.0234
========== ======= ======= =======

**The DDA's gm.** pbias comes from a PMOS beta multiplier on an rppd resistor
(K = 8, 2.5 uA, in weak inversion, with a start-up), so the weak-inversion gm of
the DDA's pairs and of the dc path's transconductors follows 1/R of the same
rppd that degenerates the trim pair and the injector. The trim pair's share of
the DAC's span, the gain loop's crossing and the high-pass corner then hold over
temperature, where a fixed current lost about 30 % of gm from -20 to 85 C. The
unit current is 10.0 uA at tt, 7.3 uA at ss_cold and 13.7 uA at ff_hot. The
replicas that set vrst and vcmi stay on a line mirrored from ibias, because they
copy the preamp, whose tail and bleed are nbias units. The DDA's tails are at
L 1 um with four times the first cut's W/L, for their 0.13 to 0.28 V of Vds at
1.08 V, and the pbias unit's drain is held at the tails' level by a cascode of
DDA pair fingers on vcmi, so every tail carries its mirror's current within
3.2 %.

**The gain loop.** The o1 loads are at L 6 um and the first stage's
common-mode sense is 800 kOhm, and the main and feedback tails carry 80 uA, so
the gain loop's T at 1 MHz is 10.16 at ss 1.08 V 85 C, its lowest point.

The high-pass corner follows R and C alone under the constant-gm bias, 1.58
times from ss 1.08 V 85 C with wcs passives to ff 1.32 V -20 C with bcs
passives, and the 25.8 pF integrators centre it in the plan's 8 to 13 kHz.

Short-bench figures over the range on commit 4ac9fd4, from ``signoff sim signoff/kadsense.toml
BENCH --corner C [--at ...]`` with the core extracted (the tails' currents and
the pair's Vds from the headroom bench's schematic operating point, which the
capacitance-only extraction shares):

========================== ======= ======= ======= ========== ========== =========== ======= =======
Figure                     tt      ss_cold ff_hot  ss 1.08 V  ff 1.08 V  ff 1.32 V   tt, wcs tt, bcs
                                                   85 C       85 C       -20 C
========================== ======= ======= ======= ========== ========== =========== ======= =======
gain (dB)                  40.00   40.28   39.47   39.22      39.04      40.23       40.07   39.91
high-pass corner (kHz)     10.05   8.35    12.20   8.01       11.89      12.68       8.37    12.31
DAC span (fF)              2.773   2.704   2.876   2.866      2.979      2.775       2.711   2.850
gain loop T at 1 MHz       13.83   12.12   14.91   10.16      11.35      17.67       12.84   14.90
pm_gain (deg)              52.7    55.0    50.5    58.9       55.6       47.8        54.5    50.8
least tail / mirror        0.981   0.976   0.985   0.975      0.975      0.986       0.983   0.978
preamp pair Vds (V)        0.188   0.193   0.175   0.164      0.159      0.183       0.203   0.172
========================== ======= ======= ======= ========== ========== =========== ======= =======

Layout
------

Two rows of devices face one channel of Metal3 tracks: the NMOS devices below on
the vss rail, the PMOS devices and the preamp's loads above on the vdd rail.
Every pair (input, loads, bleed, main, feedback, trim and the o1 loads) is drawn
ABBA between dummies. sp and sn run on the two lowest tracks straight over the
input pair and change tracks at its centre, so both see the same neighbours; the
other differential tracks lie between vss shields over equal spans. The
extraction puts 6.82 and 6.74 fF on sp and sn. In the extraction of the matched
pair's first core the halves of fb, dac and tdp/tdn differed by 0.5 to 0.7 fF,
because the gate contacts of the outer quarters of an ABBA row face drains and
those of the inner quarters face each other; that has not been measured again. One guard
ring with two rows of contacts is strapped to the vss rail at five points.

The rails are Metal1 and Metal2 in parallel, 4 um wide (14.6 mOhm per um at the
kit's highest sheet resistances, 135 and 103 mOhm/sq), with their pins at the
left end where the supply enters, and every source is strapped to its rail.
Signoff's extraction holds no resistance, so the drop is worked by hand. vdd
carries 356 uA at tt (loads 66, bleed pair 50, bleed reference 20, DDA tails 220)
and vss 354 uA (preamp tail 114, bleed reference 20, o1 loads 220). Even with all
of a rail's current drawn at its far end, 342 um from the pin (5.0 Ohm), the drop
is 1.8 mV, and the longest strap (8.4 um to a preamp load finger, 16.5 uA) adds
0.12 mV: under 2 mV to every device at tt. At ff_hot the constant-gm tails carry
about 37 % more, and the far-end bound on vdd reaches 2.2 mV; the tails draw
along the rail rather than at its end, so the real drop is smaller.

Pins
----

The analog channel (cir/kadsense.spice):

========================= ======= ==============================================================
Pin                       Dir     Function
========================= ======= ==============================================================
vdd, vss                  supply  1.2 V nominal, 1.08 to 1.32 V
ibias                     in      bias current, 10 uA into the pin
sp, sn                    in      sense nodes, to the bridge's two midpoints
car                       in      1 MHz carrier, logic level, as the one that drives the bridge
rst_sense                 in      sense-node reset, gated inside by the carrier's low phase
hold                      in      opens the demodulator's whole switch quad
cmp_clk                   in      comparator strobe, rising edge
search                    in      switches the DAC's half-LSB rounding source on
trim0 .. trim5            in      DAC code, offset binary (32 cancels nothing)
cmp                       out     comparator latch, high when the residual is positive
out_p, out_n              out     DDA outputs (test and monitor)
lp_p, lp_n                out     filter outputs, the channel's baseband output
vrst                      out     reset level of the sense nodes (test and monitor)
========================= ======= ==============================================================

The logic (rtl/kadsense_ctrl.sv):

========== ===== =================================================================
Pin        Dir   Function
========== ===== =================================================================
clk        in    2 MHz, one period a carrier half-period
rst_n      in    asynchronous reset, active low
car        in    the carrier; a frame starts at a rising clock edge that sees it high
cmp        in    the comparator's latch
trim[5:0]  out   DAC code
search     out   high until the code stands
rst_sense  out   first clock period of each frame, and held through the wait frames
hold       out   first two clock periods of each frame once the code stands
cmp_clk    out   comparator strobe in the low clock phase at the end of each trial
done       out   the code stands
========== ===== =================================================================

Operating conditions
--------------------

========================= =================== =======================================
Condition                 Range               Corner of the sign-off
========================= =================== =======================================
supply                    1.08 to 1.32 V      ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V
temperature               -20 to 85 C         ss_cold -20 C, tt 27 C, ff_hot 85 C
process and passives      ss/wcs to ff/bcs    ss_cold slow, ff_hot fast
carrier                   1 MHz square wave   rail to rail, 5 ns edges, 200 Ohm source
logic clock               2 MHz               carrier toggles 25 ns after each rising edge
bias current              10 uA               into ibias
sensor                    4 x 20 fF bridge    100 fF of interconnect on each sense node
imbalance                 +-2.6 fF            the DAC spans +-2.77 fF at tt
========================= =================== =======================================

Operation
---------

**Reset.** A frame is 16 clock periods (8 us). The logic raises rst_sense for the
first clock period of each frame, in the carrier's low phase, and the switch
returns both sense nodes to vrst; the release falls 25 ns before the next carrier
edge. Through the five wait frames after rst_n rises, rst_sense stays high, so
the switch closes in every low half-period and brings the nodes from the supply
ramp to vrst before the first trial. Once the code stands, hold opens the
demodulator for the first two clock periods of each frame, so every sampled
reset level meets 7 high and 7 low half-periods and its kT/C sample cancels to
first order.

**Search.** After the wait frames, the logic tries each trim bit from the MSB for
three frames (24 us), strobes the comparator at the falling clock edge in the
last period of the third frame and reads the latched result half a period later.
While search is high a half-LSB source in the DAC pulls every decision half an
LSB low, so the code lands within half an LSB of the imbalance. The search takes
23 frames and the code stands 184.75 us after reset; search then falls and done
rises. The search runs once after rst_n rises, so the residual rows hold at the
temperature and supply of that search. The code cancels a number of fF that
follows the preamp's and the DDA's gains (the DAC span in the Whole range
table), so at tt a code found for 2 fF at 27 C and 1.2 V and then held at 85 C
and 1.08 V leaves a residual beyond the specification's 0.1 fF. To trim at a new
condition, pull rst_n low and release it.

.. image:: null_pos_tt.png

The plot is the whole channel on transistors nulling +2 fF at tt (bench
null_pos, core extracted, made by scripts/plot_search.py): the trim code during
the search and the filter output, which settles to the residual and then answers
the bench's 0.4 fF reference step.

Results
-------

Every figure below comes from one run of ``signoff run signoff/kadsense.toml`` in
.ci/run on a clean clone, named in the table's heading. "transistors, core
extracted" means the channel on transistors with the drawn core from its
extraction; "transistors, schematic" marks the benches that hold no core; "model"
is the real-number model with parameters from the same run's block simulations;
"Icarus" and "OpenROAD" are the logic's bench and flow. A stretch row is printed
and gates nothing.

.. include:: results.rst

The drawn core alone (signoff/core.toml, from its extraction, the same CI run)
reads an input-referred noise at 1 MHz of 9.48, 8.55 and 10.80 nV/rtHz at tt,
ss_cold and ff_hot against its row core_noise of 15, with DRC clean and LVS
matched. Its extraction puts 6.82 fF of wiring on sp and 6.74 fF on sn. Both
configurations ended SIGNOFF PASS in that run.

The noise figures are estimates from ngspice's .noise analysis of the channel at
rest. .noise sees neither the reset's sampled kT/C noise nor the DAC's
low-frequency noise, which the commutation moves up to the carrier. The
real-number model carries both: its kT/C sample enters the node at every reset
release and goes through the model's own amplifier, dc path, demodulator with the
hold and filter, and its DAC level carries the .noise density of the DAC's output
at 1 kHz. The model bench prints the model's response to a 1 mV reset sample
summed over eight frames (model_resp_sum_hold and model_resp_sum_low), beside
the transistor pedestal benches' pedestal_hold and pedestal_low.

The noise at 1 MHz by device group, input-referred at the sense nodes, from one
``make noise-groups`` run at tt on the schematic core (doc/noise_groups.rst, which
also lists 1, 10 and 100 kHz), beside the plan's budget:

============================== ========= ========= ======= ==============
Group                          nV/rtHz   % power   1/f %   Budget nV/rtHz
============================== ========= ========= ======= ==============
input pair                     5.80      26.6      58      9.4 (5 and 8)
preamp loads and bleed         2.93      6.8       24      6
DDA (dda_in, dda_out)          4.23      14.2      29      6
divider and dc path (dda_fb)   5.84      27.0      5       5
DAC (trim_dac)                 1.94      3.0       0       4
bias                           4.13      13.5      8       ..
bench return (1 GOhm)          3.37      9.0       0       ..
preamp tail and other          0.08      0.0       ..      ..
total                          11.25     100.0     ..      14.2
============================== ========= ========= ======= ==============

The divider and dc path sit 0.84 nV/rtHz above their share; they read
5.25 nV/rtHz before the whole-range changes, which widened the injector's input
devices fivefold. The bias group, which now holds the constant-gm generator,
rose from 1.99 nV/rtHz; the plan gives bias no share, and the total stays
within the budget's 14.2 nV/rtHz. Which devices of the two groups carry the
rise was not broken down. The bench's 1 GOhm dc return, which stands in for the
periodic reset, is a tenth of the power at 1 MHz and makes the rise of the curve
below it: 90 % of the power at 1 kHz (2.8 uV/rtHz of 3.0) and 89 % at 10 kHz, as
its 4 fA/rtHz into the node's capacitance predicts.

Curves
------

Gain and phase from the sense nodes to the DDA output, and the input-referred
noise density at the sense nodes, at the three corners (benches ac and noise,
core extracted; scripts/plot_datasheet.py):

.. image:: gain_phase.png

.. image:: input_noise.png

The real-number model against the transistors on the 0.4 fF step at code 32 with
the rounding unit on, at tt (bench model, the same CI run; scripts/plot_datasheet.py).
The plot shows the difference of the two transistor runs, with the step and
without it, and the model less its mean over frames 3 and 4:

.. image:: model_step.png

Each transistor run starts from an operating point rather than from a supply
ramp, so its filter output settles over the first frames (-16.7 mV in frame 0,
0.95 and 0.60 mV in frames 3 and 4 in a run at tt, about 1 % of the step a frame
there, and less after them). The bench therefore runs the channel twice from the
same operating point, with the step and without it, and the agreement row takes
the transistors' step as the mean over frames 7 and 8, after the step in frame
5, of the difference of the two runs' filter outputs, in which the start-up
cancels. The model starts settled; its step is its mean over frames 7 and 8 less
its mean over frames 3 and 4. In the CI run the transistors' step read
81.57 mV and the model's 81.08 mV (0.60 %), and the shape of the two
steps over the frames after it differed by 0.58 % rms of the step. With the
120 um pair a run of the model bench at tt saw the run without the step fall by
0.57 mV from frames 3 and 4 to frames 7 and 8, so the difference read a step of
35.80 mV where the run with the step less its own baseline read 35.23 mV.

The search over +-2.6 fF from the model (``make transfer``, doc/transfer.rst):

.. image:: transfer.png

The model's output noise referred to one sense capacitor (``make spectrum``,
doc/noise_spectrum.rst):

.. image:: noise_spectrum.png

The input pair's width against the capacitance-referred noise on the loaded
preamp (``make sweep``, doc/input_sweep.rst):

.. image:: input_sweep.png

Open items
----------

signoff/pending lists what is not met, with its best figure; CI prints it. Every
row of the specification is met at the sign-off corners, and every row that
make crossings missed on the matched pair (the DAC span and the high-pass corner
at ff 1.32 V -20 C, the gain loop's T at 1.08 V 85 C) is mended and held by a
row at its crossing. Five items stay open:

=============== ================================================= ======================
Item            Figure                                            Plan
=============== ================================================= ======================
t0_gain         gain loop's dc return ratio 16.77 at ss 1.08 V    18
                85 C (stab bench, fitted)
mismatch_sample one of 32 make mismatch-null runs stopped on a    every run to the end
                time step, before the whole-range changes
sweep_point     make sweep's 15 um width found no operating       every width run
                point at ss_cold
rail_drop       hand bound on the core's vdd drop 2.2 mV at       2 mV to each device
                ff_hot, all current at the rail's far end
ci_time         .ci/run on a clean clone, 1846 s of wall time     30 minutes
                (0608a11) and 1693 s (fa93fe5)
=============== ================================================= ======================

T0 serves T at 1 MHz, which holds its rows at every corner and crossing (10.16
at its lowest); the attempts are in doc/failures.rst. make mismatch-null was not
run on the whole-range circuit.

# kadsense

kadsense is the capacitance readout channel of an inertial sensor chip on IHP
SG13G2. It reads a differential MEMS accelerometer as a voltage at a 1 MHz
carrier: a matched NMOS preamp and a three-input DDA amplify each sense node by
40 dB, a chopper demodulator and RC filter bring the signal back to baseband,
and at start-up a successive-approximation search trims the sensor's imbalance
out through a commutated DAC.

```
 sensor (bench)        core (drawn)
 car_p -|Ca|-+- sp -+--> preamp --pre--> dda_in --o1--> dda_out --out--+--> demod + RC --lp--> comparator --cmp--> kadsense_ctrl
 car_n -|Cb|-+      |                     ^     ^                      |       ^ chop                ^ cmp_clk           |
 car_p -|Cc|-+- sn -+                  fb |     | dac                  |                                                 |
 car_n -|Cd|-+      |                  dda_fb <-+----------------------+                                                 |
          reset_sw <- rst_b (rst_sense gated by the carrier)   trim_dac <-- trim[5:0], search, chop <--------------------+
```

## Results

Every figure below is from the last `signoff run` of .ci/run on a clean clone
(SIGNOFF OPEN for signoff/kadsense.toml, SIGNOFF PASS for signoff/core.toml). The
channel's benches simulate the drawn core from its extraction (capacitance only)
and every other block from its schematic, with estimated wire loads on the DDA
outputs; the core's own row comes from the extraction alone. A row marked
(project) is the project's own; the others are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| residual after +2 fF (fF), null_tt_pos and residual_pos | +-0.1 | -0.032 | 0.045 | -0.040 | null_pos |
| residual after -2 fF (fF), null_tt_neg and residual_neg | +-0.1 | 0.026 | -0.052 | 0.037 | null_neg |
| final code for 1.839 fF, search_mid_ss (project) | 47 | | 47 | | null_mid |
| gain, sense nodes to DDA output at 1 MHz (dB) | 38.5 to 41.5 | 40.09 | 40.65 | 39.46 | ac |
| bandwidth, upper -3 dB (MHz) | 5 or more | 10.1 | 8.9 | 11.3 | ac |
| highpass, dc path corner (kHz) | 7 to 14 | 10.4 | 9.6 | 11.2 | ac |
| noise at 1 MHz, input-referred, .noise estimate (nV/rtHz) | 20 or less | 10.3 | 9.2 | 11.6 | noise |
| offset, DDA output, \|mean\| + 3 sigma of 30 samples (mV) | 10 or less | 2.90 | | | offset |
| drift, sense node over one frame (mV) | 10 or less | | | 0.010 | drift |
| supply current (mA) | 1.0 or less | 0.682 | | | supply |
| filter corner (kHz) | 35 to 65 | 47.3 | 39.5 | 57.1 | filter |
| trim span at code 63 (fF); code 0 is its negative | 2.6 or more | 3.66 | 3.73 | 3.67 | trim |
| phase margin, gain loop / dc servo / least CMFB (deg) | 45 or more | 84.2 / 82.4 / 71.7 | 81.4 / 81.4 / 70.0 | 83.0 / 83.0 / 68.8 | stab |
| phase margin, integrator pm_int / reference amplifier pm_ref (deg) | 45 or more | 89.5 / 63.9 | 108.4 / 65.0 | 68.9 / 64.9 | stab |
| output common mode less vcmo, output_cm (mV, project) | +-5 | 0.54 | -0.31 | 1.32 | outcm |
| comparator offset, \|mean\| + 3 sigma of 30 samples (mV, project) | 2.5 or less | 1.50 | | | comparator |
| comparator resolve time at 1 mV (ns, project) | 100 or less | 0.54 | 0.69 | 0.45 | comparator |
| comparator kick on the filter output (uV, project) | 10 or less | 1.6 | 1.5 | 1.6 | comparator |
| one reset sample's response summed over 8 frames, hold pulsing (mV/mV, project) | +-0.16 | -0.045 | -0.130 | -0.022 | pedestal_hold |
| the same with hold low, as during the search (mV/mV, project) | 4.2 to 8.9 | 6.03 | 4.17, missed | 5.64 | pedestal_low |
| core alone, input-referred noise at 1 MHz, extracted (nV/rtHz, core.toml) | 15 or less | 9.73 | 8.59 | 11.08 | core_noise |
| logic unknowns after reset | 0 | 0 | | | logic (Icarus) |

The model's agreement, the logic's bench around the model and its flow are not
built yet and stand in signoff/pending with the pedestal row missed at ss_cold,
so the verdict is SIGNOFF OPEN. The noise figures are estimates from .noise,
which sees neither the reset's sampled kT/C noise nor the DAC's low-frequency
noise moved to the carrier; the pedestal rows bound the first. Each
whole-channel run took 14 to 16 minutes of CPU in that CI run, with eight runs
at once on eight cores, and CI took 22 minutes of wall time.

The limits of the two pedestal rows come from the plan's arithmetic. A reset's
kT/C sample of 158 uV differential, held for one 8 us frame, gives about
6.3 nV/rtHz at baseband dc, input-referred, for each mV/mV of summed response
at the 40 dB gain; 0.16 mV/mV keeps the held sample within the noise budget's
1 nV/rtHz for reset and leakage. With hold low, 8 high and 7 low half-periods
leave a sixteenth of the gain, 5.3 to 7.5 mV/mV over the gain row, and the
window allows 0.8 to 1.2 times that.

The search rounds: while search is high a half-LSB source in the DAC pulls every
decision half an LSB low, so the code lands within half an LSB of the imbalance.
Each trim bit is tried for three frames (24 us), so the search takes 23 frames
and the code stands at 184.75 us after reset. From then on the logic's hold
output opens the demodulator during the reset half-period and the high one after
it, so every sampled reset level meets 7 high and 7 low half-periods.

![search at +2 fF, tt](doc/null_pos_tt.png)

The plot is generated by `make null` (scripts/plot_search.py); this one is from
the null_pos run at tt of the CI run above: the trim code during the search (grey while search is high), and the
filter output, which settles to the residual and then answers the 0.4 fF
reference step at 209 us.

## Use

Two commands do all the set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make null` | builds the logic and the core's GDS, runs the whole channel nulling +2 fF at tt with the core extracted (about 10 minutes of CPU) and plots the search into doc/null_pos_tt.png |
| `make test` | builds the logic and the core's GDS, runs the unit tests, then `signoff run` on signoff/core.toml and signoff/kadsense.toml |

`.ci/run` installs what the tests need and calls `make test`, then prints the
open items in signoff/pending, the CPU time of each whole-channel run and its own
wall time.

Records too long for CI are make targets. Each says what it runs before it
starts and writes its table into doc/, misses included:

| Command | Record |
|---|---|
| `make sweep` | input pair width against capacitance-referred noise at tt, doc/input_sweep.rst and .png (about a minute) |
| `make crossings` | each block's short bench at ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -20 C and tt with the passives at wcs and bcs, doc/crossings.rst (a few minutes) |
| `make mismatch-null` | null_pos and null_neg on 8 fixed-seed mismatch samples at tt and ss_cold, doc/mismatch_null.rst (about an hour on 8 cores) |
| `make transfer` | the search around the real-number model at 53 imbalances over +-2.6 fF, doc/transfer.rst and .png (under a minute) |
| `make spectrum` | a 20 ms noise record of the real-number model, referred to one sense capacitor, doc/noise_spectrum.rst and .png (about 3 minutes) |
| `make core-gds`, `make core-png` | the core's GDS in build/gds, and doc/core_layout.png |

The project needs these tools on the machine: `signoff`, the project's sign-off
command, ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog, KLayout,
Magic and Netgen (for signoff's DRC, LVS and extraction), the stock OpenROAD
flow at `$FLOW_HOME` with OpenROAD and Yosys, GNU time, Python 3 and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run`
is signed off; SIGNOFF OPEN means that every failing item is on the pending
list.

## Layout of the project

| Folder | Contents |
|---|---|
| cir/ | one block a file, hand-written SPICE: reset_sw, preamp, dda_in, dda_out, dda_fb, trim_dac, demod, comparator, bias, the core (preamp and dda_in) and the channel kadsense |
| rtl/ | kadsense_ctrl (frame timing and search), its d_cosim wrapper, and the real-number model kadsense_model with its generated parameters |
| flow/ | the stock OpenROAD flow's configuration and SDC for kadsense_ctrl on sg13g2_stdcell |
| bench/ | ngspice decks, one per bench, the sensor model, the clocks and the logic harness; bench/model holds the model bench's decks and Icarus benches |
| scripts/ | figure extraction (node check, phase margin, residual, pedestal), the model bench and its parameter writer, the logic bench, the flow script, the core's layout, the record targets, plots and the datasheet's table |
| tests/ | pytest tests of the scripts; tests/rtl holds the Icarus bench of the logic, tests/faults the planted faults |
| signoff/ | the locked limits, the channel's configuration, the drawn core's configuration and the pending list |
| doc/ | the datasheet, the design review table, the notes on design failures, the records of the make targets and the plots |

## Blocks

| Cell | Design |
|---|---|
| reset_sw | one PMOS of 0.2 um by 0.13 um per node, the smallest that settles the node at ss_cold (the kit's minimum 0.15 um does not), nwell at vrst |
| preamp | NMOS pair (120u/0.4u, near weak inversion) with diode-connected NMOS loads, 114 uA tail, 15 uA PMOS bleed a side, gain 4.4 |
| dda_in | main, feedback and trim PMOS pairs into NMOS loads with a resistive CMFB |
| dda_out | class-A second stage with Miller compensation; PMOS loads mirrored from one driver finger a side, with the output CMFB adding its current at that mirror |
| dda_fb | rppd divider (beta 1/25) and the dc path: two-stage offset amplifier integrating on 21.6 pF of cap_cmim, and a degenerated injector into fb |
| trim_dac | 6-bit binary current steering, half-LSB rounding source, full scale set by an rppd ratio against a near zero-TC vref, commutating quad |
| demod | transmission-gate quad of L = 1 um, opened whole while hold is high, 2 x 400 kOhm rppd and 3.8 pF cap_cmim (47 kHz with the comparator's load) |
| comparator | two resistively loaded gain stages (the first a 24u/4u pair) ahead of a StrongARM and a buffered NAND SR latch |
| bias | nbias and pbias mirrors, replicas of whole preamp fingers for vrst (input pair Vds 0.2 V) and vcmi, an rppd divider for vcmo |
| core | preamp and dda_in, drawn by scripts/draw_core.py: ABBA input, main and feedback pairs with dummies, interdigitated loads, one guard ring |

![the drawn core](doc/core_layout.png)

The core is drawn from the kit's SG13_dev PCells by one KLayout script and
extracted (capacitance only) by signoff, whose netlist replaces cir/core.spice in
every bench of the channel. The GDS is built by `make core-gds` and never
committed. signoff/core.toml holds the drawn core alone: DRC, LVS, extraction
and its input-referred noise row.

## The model, the logic's bench and the flow

rtl/kadsense_model.sv is a real-number model of the channel on a fixed time step
(Icarus): the bridge imbalance into the node with each reset's kT/C sample, the
closed-loop gain with a delay and two poles and the dc path's high-pass, the
DAC's measured bit levels, rounding unit, commutation and low-frequency noise,
the demodulator with the hold, the RC filter and the comparator. The model bench
(scripts/model_bench.py, bench/model/) takes every parameter from block
simulations at the corner that signoff gives, runs the whole channel on
transistors at code 32 with a 0.4 fF step, and sets the model against it
(agreement_pct). rtl/kadsense_model_params.svh holds the parameters at tt for
the benches that need them without a transistor run; it is generated by
`python3 scripts/model_params.py RUN/spec/model/tt/command.log` from a model
bench run and names that run in its first lines.

The logic's bench (scripts/logic_bench.py, tests/rtl/kadsense_model_tb.sv) runs
kadsense_ctrl around the model on imbalances on both sides of every decision
point and at the span's ends, and checks the final code and the frame timing.
scripts/flow.py takes kadsense_ctrl through the stock OpenROAD flow on
sg13g2_stdcell (flow/config.mk) at the slow and fast corners with a 5% derate in
the SDC; the flow's `make lvs` fails as installed and is not run.

The datasheet is doc/datasheet.rst.

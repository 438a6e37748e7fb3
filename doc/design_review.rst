Design review
=============

The plan was reviewed before design work started, a second set of cases was read
from the plan later, and the plan's changes after the first landing were reviewed
again (rows 18 to 21), as were the matched input pair (rows 22 to 26) and the
whole range of supply and temperature (rows 27 to 31). This table keeps every finding, what was done about it and
which test or run in this project covers it. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A truncating search leaves up to one LSB between the two signs (0.060 fF
       at +2 fF with an 0.0825 fF LSB), and with 0.05 fF of other errors the
       residual passes 0.1 fF.
     - serious
     - The DAC has a rounding source of half an LSB that pulls every decision
       half an LSB low while search is high and is dumped when the code stands.
       The span is set by an rppd ratio and sits at 2.84 fF at tt.
     - rows null_tt_pos, null_tt_neg, residual_pos, residual_neg; the Icarus
       bench's cases either side of each level's midpoint
   * - 2
     - With no dc path the small-signal benches bias the sense nodes wherever
       the off switch or the gate current puts them.
     - serious
     - Each node returns to vrst through 1 GOhm in the ac, noise, stab, trim,
       offset and outcm benches, and scripts/nodecheck.py fails a run whose node
       lies more than 10 mV from vrst. The return's far end is held by a
       sub-hertz bench servo (bench/dcreturn.inc), because the input pair's
       gate current of about 14 pA at ff_hot would drop 14 mV across it.
     - the post of those benches; tests/test_nodecheck.py
   * - 3
     - Short demodulator switches are off at 0.55 V at ss_cold, which drops the
       filter corner near 20 kHz.
     - serious
     - Transmission gates of L = 1 um, whose threshold is lower. The filter
       capacitor is 3.8 pF, because the comparator's first stage loads it.
     - row filter at every corner; make crossings
   * - 4
     - The dc path cannot absorb the preamp offset times four plus the dc of
       the one-sided node waveform.
     - serious
     - A two-stage offset amplifier and a degenerated injector give a larger
       range.
     - row offset (30 samples); make mismatch-null (built, not yet recorded)
   * - 5
     - An undegenerated offset amplifier slews too slowly after the supply ramp,
       and a strobe at the ripple's peak costs up to one LSB.
     - serious
     - The offset amplifier is degenerated in rppd; the comparator is strobed at
       the clock's falling edge, mid half-period.
     - rows null_tt_pos, null_tt_neg (start from a supply ramp)
   * - 6
     - Eight whole-channel runs of 8 to 15 minutes overrun CI's time.
     - moderate
     - The whole-channel benches run in parallel, and .ci/run prints its wall
       time and each whole-channel run's CPU time.
     - .ci/run output; scripts/cputime.py
   * - 7
     - The high-pass corner of undegenerated transconductors moves as 1/T
       squared, close to the 7-14 kHz window.
     - moderate
     - Both dc-path transconductors are degenerated in rppd.
     - row highpass at every corner
   * - 8
     - .noise cannot see the DAC's low-frequency noise, which commutation moves
       to the carrier.
     - moderate
     - Large-area mirrors with RC-filtered gates. The real-number model
       carries this noise: its DAC level has a seeded low-frequency term from
       the .noise density of the DAC's output at 1 kHz.
     - bench model (dac_noise_af, cnoise_af); make spectrum
   * - 9
     - The preamp's diode-load gain moves more than its share over temperature.
     - minor
     - The preamp share is 12 dB +-1 dB.
     - row gain at every corner
   * - 10
     - The imbalance passes the preamp pole while the DAC enters port 3
       directly; rst_sense clamps the node for part of a high phase.
     - moderate
     - rst_b is rst_sense gated with the buffered carrier in a kit NAND, so
       the switch closes after the carrier has fallen.
     - rows residual_pos, residual_neg
   * - 11
     - A residual window that opens as the last code lands still sees the
       filter settling.
     - moderate
     - The window opens one frame after search falls and spans two frames; the
       reference step comes one frame after it.
     - scripts/residual.py and its settling test
   * - 12
     - Ctot left out the input pair's Miller capacitance, so every fF
       conversion was optimistic.
     - moderate
     - Benches convert with the gains they measure (trim, null). make sweep
       counts the node's whole capacitance from the loaded preamp's ac gain.
     - rows trim_span_pos, trim_span_neg; make sweep (doc/input_sweep.rst)
   * - 13
     - A model built from the 1 MHz gain and an ideal demodulator reads 4-9 %
       high.
     - moderate
     - The model bench fits a delay and two poles to the closed-loop step
       response of the channel's DDA output to a carrier edge, measures the
       demodulator's switching instant after the carrier edge and the DAC
       path's lag, and demodulates in the time domain.
     - row model_agreement (bench model at tt)
   * - 14
     - A frame written as 16 half-periods is 4 us.
     - minor
     - A frame is 16 clock periods (8 us).
     - Icarus bench frame checks (tests/rtl)
   * - 15
     - A fixed vrst has no valid value across the corners.
     - moderate
     - vrst comes from a replica of one preamp load finger and one input
       finger that holds the input pair's Vds near 0.2 V. It is lower than
       planned, because the input pair runs near weak inversion, so the reset
       switch's nwell is tied to vrst to keep it on at ss_cold.
     - row drift; rows residual_pos and residual_neg at ss_cold; make
       crossings at ff 1.08 V 85 C
   * - 16
     - The reset samples kT/C noise of about 158 uV differential each frame.
       With 8 high and 7 low half-periods after the reset the demodulator
       keeps a sixteenth of it, about 40 nV/rtHz at baseband, twice the
       noise row, and .noise does not see it.
     - serious
     - The logic's hold output opens the demodulator's whole switch quad in
       the reset half-period and the high one after it once the code stands,
       so each sample meets 7 high and 7 low half-periods. The pedestal
       benches step one frame's sample and read the filter frame by frame.
       The real-number model puts a seeded kT/C sample on its node at every
       reset release.
     - project rows pedestal_sum_hold and pedestal_sum_low; Icarus bench
       hold checks (tests/rtl); bench model (cnoise_af)
   * - 17
     - Two frames a bit leave 2 % of a large code step unsettled when the
       filter corner is low, so the search errs just below an upper bit's
       midpoint at a slow corner.
     - moderate
     - Each bit is now tried for three frames, so the code stands at
       184.75 us. With two frames, a hand run of the null_mid deck at ss_cold
       (1.336 fF, 0.15 LSB under the level between codes 47 and 48) ended at
       code 48 with -0.053 fF; with three it ends at 47.
     - project row search_mid_ss (bench null_mid at ss_cold)
   * - 18
     - The hold cuts each search trial's active filter time from 23.5 to
       20.75 us, which doubles the unsettled share of a step at ss_cold.
     - moderate
     - hold is gated with search low in the logic, so the search runs with
       the demodulator closed as before. The pedestal benches measure the
       response with hold low as well as pulsing.
     - project rows search_mid_ss, pedestal_sum_low; Icarus bench checks
       that hold never rises while search is high
   * - 19
     - An output CMFB loop gain of 30 cannot bring the output common mode
       within 5 mV of vcmo while the fixed PMOS loads leave about 412 mV of
       open-loop error at ss_cold.
     - moderate
     - The PMOS loads are mirrored from one driver finger a side, so they
       follow the drivers' current, and the CMFB adds its current at that
       mirror's diode (dc loop gain about 250).
     - project row output_cm (bench outcm); row pm_cmfb
   * - 20
     - One pedestal share cannot scale the kT/C noise; a sample's response
       spreads over the frames after it as the dc path lets go.
     - moderate
     - The pedestal benches record the response frame by frame over 8
       frames (resp_0 to resp_7) with their sum. The real-number model
       carries each reset sample through its own dc path, demodulator, hold
       and filter rather than through a table of that response; the model
       bench runs the pedestal cases on the model and prints its sums
       (model_resp_sum_hold, model_resp_sum_low) beside the transistor
       benches' rows.
     - benches pedestal_hold and pedestal_low; bench model
   * - 21
     - A minimum reset switch is slow under mismatch at ss_cold and needs
       about 10 frames to bring a node from the supply ramp's 0.3 V.
     - moderate
     - The switch is the kit's minimum, 0.15 um by 0.13 um, with its nwell at
       vrst. The first cuts needed 0.2 um at ss_cold (doc/failures.rst); the
       matched pair raises vrst and with it the switch's Vsg. rst_sense stays
       high through the wait frames so that the
       carrier-gated switch closes in every low half-period until the first
       trial.
     - rows residual_pos and residual_neg; Icarus bench rst_sense checks;
       make mismatch-null at tt and ss_cold (doc/mismatch_null.rst)
   * - 22
     - The DAC's fixed voltage at port 3 cancels a number of fF proportional
       to the node capacitance, so with the matched pair the span falls from
       3.66 to about 1.8 fF, below the 2.6 fF rows.
     - serious
     - The trim pair is widened to 40 um with 30 uA tails and a 2.5 kOhm
       degeneration, about half the main pair's gm against a fifth before;
       the DAC is unchanged.
     - rows trim_span_pos and trim_span_neg at every corner; null benches
   * - 23
     - A 50 MHz preamp pole delays the sensor path by 3.2 ns against the DAC
       path, which separates the code from the imbalance by 0.025 fF at 2 fF.
     - moderate
     - The preamp's loads keep its pole at 116 to 126 MHz with the core
       extracted and the wider DDA pairs on its output. The wider trim pair
       made the DAC path 4.8 ns slower instead (signoff/pending, dac_lag); the
       delay moves the code that the search finds, not the output that it
       leaves.
     - rows residual_pos and residual_neg; the model bench's measured delays
       in the logic bench
   * - 24
     - Twice the signal per fF drives the DDA output past its swing with
       2 fF untrimmed, and the dc path must absorb about 42 mV against its
       +-60 mV range.
     - moderate
     - The output clips only in the wait frames and the first trials, where
       the search needs only the sign. The pair stays at L 0.4 um and 30 um,
       wider than the 20 um that the range needs.
     - null benches at +-2 fF and every corner; make mismatch-null
   * - 25
     - The pair's 1/f noise, not its thermal noise, sets its share at 1 MHz,
       and loads at short L add as much again.
     - moderate
     - Loads at L 2 um and bleed at L 4 um; the datasheet tabulates the .noise
       contributions by device group.
     - row noise at every corner; make crossings runs the noise bench;
       make noise-groups
   * - 26
     - With the bleed carrying a large share of the pair current, a 5 % tail
       error between 1.08 and 1.32 V moves the preamp gain by about 0.7 dB.
     - moderate
     - Tail and bleed come from the same nbias units, and a cascode at the
       pair's density on vrst holds the bleed reference's drain at the
       tail's level, so both see the same Vds at every supply.
     - row gain at every corner; make crossings records the gain at 1.08 V
       and 1.32 V
   * - 27
     - The DDA tails' Vds is Vgs(load) less Vsg(pair), about 0.18 V at
       ss_cold, which their own W/L cannot change; four times the W/L meets
       the 50 mV margin only just.
     - serious
     - Tails at L 1 um and four times the W/L, in the unit's 8 um fingers.
       A cascode of DDA pair fingers on vcmi holds the pbias unit's drain where
       the tails' sources are, so the mirror ratio holds at the tails' Vds.
     - rows tail_main, tail_fb, tail_trim_p and tail_trim_n at ss_cold and
       ss 1.08 V 85 C (headroom bench)
   * - 28
     - On a constant-gm pbias the vrst and vcmi replicas move with it and the
       preamp pair's Vds falls to about 0.12 V at ff_hot.
     - serious
     - The replicas stay on a PMOS line mirrored from ibias; only vcmi's
       allowance for the injector's returned current follows pbias, through a
       replica of the injector's tails.
     - rows preamp_vds at every corner and preamp_vds_ff_low; rows gain and
       gain_ff_low
   * - 29
     - A 2/gm of a tenth of the injector's degeneration needs more current than
       vcmi can sink.
     - serious
     - The tenth is dropped. Under the constant-gm pbias the weak-inversion
       injector's 2/gm follows R, so the corner follows R and C, centred at
       10.1 kHz with 25.8 pF integrators and the injector's tails saturated.
     - rows highpass, highpass_window and highpass_ff_cold
   * - 30
     - T0 of about 20 is too low for the worst crossing: T of 10 at 1 MHz
       needs T0 of 18 there.
     - moderate
     - o1 loads at L 6 um and an 800 kOhm common-mode sense raised T0 only to
       16.8 at ss 1.08 V 85 C, because the kit's NMOS output conductance
       hardly falls with L at the loads' Vds; the tails went to 80 uA for the
       loop's crossing, and T reads 10.16 there. T0 of 18 stays open.
     - rows t_gain_1m, t_gain_ss_hot and t_gain_ff_low; stretch row
       t0_gain_ss_hot; signoff/pending
   * - 31
     - Tails and o1 loads in narrow fingers take the extracted core from 164 to
       about 234 devices, 15 to 21 % more CPU a whole-channel run.
     - moderate
     - The o1 loads are in 12 um fingers. The tails went to 16 um fingers
       first, which left the preamp's NMOS loads beyond the latch-up tie
       spacing; they are in 8 um fingers, 26 fingers more than the first
       matched core (195 devices in the extraction).
     - .ci/run's printed CPU and wall time
   * - 32
     - At tt, a code found for 2 fF at 27 C, 1.2 V and held at 85 C, 1.08 V
       leaves over 0.1 fF; the documents gave no condition.
     - not rated
     - Datasheet and README: the residual rows hold at the search's condition.
     - no bench holds a code

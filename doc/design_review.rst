Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
review of the plan followed with three more cases (9 to 11). The first cut was reviewed
in turn (12 to 20), and the built specification once more (21 to 26) and again (27 to 32), and each of those cases was answered with its own run. Case 33 came from a run of the top level in production test mode. The table keeps each failing
case that held, how the design answers it, and the test or run that covers it. Figures
named here come from schematic runs of ``signoff sim`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - DAC2 as NRZ from the falling edge runs past the next sample, so no pair of
       positive coefficients matches (1 - z^-1)^2 and the loop has poles outside the
       unit circle.
     - high
     - DAC2 conducts only in phi2 and is switched at its reference side. k1 = 1 and
       k2 = 2 - g come from matching the sampled pulse responses.
     - ``tests/test_loop.py`` against an ideal sampled loop; ``settle_density``;
       ``convert_tt``
   * - 2
     - The SCR DAC is a conductance C_DAC fs across the summing nodes. It doubles OTA1's
       noise and offset at the input and folds OTA1's wideband noise into the band, which
       a static .noise run misses.
     - high
     - Rin = 64 kOhm, OTA1 kept to about 24 nV/rtHz in band. The noise bench puts
       1/(C_DAC fs) across the summing nodes, adds 3.4 times OTA1's white power, and
       says that the figure is an estimate.
     - ``noise`` at 125 C on every corner; ``offset_3sigma``
   * - 3
     - An NMOS switch at VCM is near subthreshold at ss_cold, so a crossbar SCR DAC
       loses its time constant and the jitter loss passes 1 dB.
     - high
     - Charge switches sit at VREFP and VREFN. The two discharge switches are
       bootstrapped NMOS devices with about VDD of gate drive.
     - rows ``discharge_ron``, ``ron_low_supply`` and ``scr_window`` (``ron`` bench); at
       ss_cold R_on is 7.3 % of R_DAC and W/tau is 6.5
   * - 4
     - A series transmission gate at the input is dead between 0.47 V and 0.63 V at
       ss_cold and sets HD3 near -60 dBc.
     - high
     - No switch in series with the signal. Rin is split and the test switch ties the
       mid-point to VCM.
     - ``convert_tt``; ``ron`` (test switch 8.4 % of Rin/2 at ss_cold)
   * - 5
     - A PMOS-input StrongARM resets low, so a NAND latch would force both outputs high
       for all of phi2.
     - medium
     - NOR set-reset latch.
     - row ``comp_hold``; every modulator bench
   * - 6
     - The first integrator exceeds its swing and each DAC pulse moves the summing nodes
       past the weak-inversion pair's linear range.
     - medium
     - C1 = 2.5 pF a side, OTA1 loop bandwidth of 150 MHz or more. Swings are taken at
       their peak within each period.
     - rows ``x1_swing`` and ``x2_swing``; ``sum_peak_mv`` of ``settle``, ``zero`` and
       ``dc``
   * - 7
     - CI time rested on an unmeasured simulation speed.
     - medium
     - The speed was measured on the whole netlist and every record length was set
       from it (see the device and speed notes).
     - CI duration
   * - 8
     - The test counter may start before the loop has settled, or count a frozen
       bitstream.
     - medium
     - RUN low clears the test logic asynchronously, and the count starts 128 clocks
       after RUN and the synchronised TEST are both high.
     - ``logic`` (cases test_before_en, en_dropped_while_counting, restart_after_en)
   * - 9
     - The test logic ignores TEST. A count taken in normal conversion before TEST rose
       is reported, so a good part can fail and a bad one pass.
     - high
     - The logic is held cleared unless RUN and the synchronised TEST are both high,
       so every count starts from a rise of TEST.
     - ``logic`` (cases conversion_only, test_during_conversion, second_of_two)
   * - 10
     - The model has no OTA nonlinearity or output limits, so the worst-corner SNDR row
       cannot fail on distortion or clipping, and the transistor tone runs only at tt.
     - high
     - Not built yet. The model must take each OTA's measured nonlinearity and output
       limits at the corner. Meanwhile the modulator benches print both integrators'
       peak swings at every corner.
     - listed as pending (model); rows ``x1_swing`` and ``x2_swing`` at every corner,
       and the crossing notes
   * - 11
     - With OTA2 at 30 MHz, over a third of the DAC2 pulse arrives after the next
       sample, which adds a z^-3 term.
     - high
     - OTA2 is a 150 MHz-class amplifier (loop crossing 154 MHz at tt). The loop script
       includes both OTA lags when it fits g, k2 and the peak swings.
     - ``stab2``; ``ota2_ac``; ``tests/test_loop.py``
   * - 12
     - The tone measurement counted only bins 8 to 10 of the ten in band as noise, and
       its symmetric Hann window spread a coherent tone beyond its bin and the two beside
       it. A second or third harmonic of the bin-5 tone fell out of band or into the
       tone's own lobe and went unseen.
     - high
     - Periodic Hann window. DC takes bins 0 and 1 and the tone its bin and one either
       side, and every other bin up to 192 kHz counts. The tone sits at bin 3 of 2,048,
       so HD2 (bin 6) and HD3 (bin 9) fall in band, and both are printed.
     - ``tests/test_measure.py`` (known SNR and HD3, both harmonic orders, a doubled
       HD3, a harmonic out of band); ``convert_tt``
   * - 13
     - ``stab1`` at ss_cold reaches its operating point only through ngspice's transient
       fallback, so its margins may describe a state the circuit is not in.
     - medium
     - Not fixed. The fallback state is the circuit's own: sweeping VDD up from zero and
       down from 1.08 V gives the same solution above 0.95 V, and shunts of 10 GOhm on
       every node converge without the fallback and move no node by more than 0.5 mV.
       Newton fails at the bias's EN inverter and no floating node or second solution
       was found. The bench now prints each OTA's output common mode, supply current
       and bias current beside its margins, so a wrong state would show.
     - ``stab1``, ``stab2`` printed operating points; design failures
   * - 14
     - The offset reached 6.7 mV of the 8 mV row at 3 sigma, while the OTA1 pair
       explains only 0.44 mV sigma at the input.
     - medium
     - Broken down by device group with ``mm_ok`` (offset notes). OTA1's common-mode
       load diodes M4 (7.2/0.5 um) gave 1.6 mV sigma and the bootstrap gate pull-downs
       about 1 mV. M4 is now 14.4/2 um and MBA4, MBB4 2 um wide, which gives
       -3.45 to +3.83 mV at 3 sigma on the schematic.
     - ``offset_3sigma``
   * - 15
     - The bias start-up figure was 0.93 to 0.96 us against 1.0 us.
     - medium
     - The bias settles 0.09 to 0.20 us after EN. The figure came from the bench's
       supply case, which counted from the start of a 1 us VDD ramp while the bias
       current follows the supply (13 to 42 %/V). The ramp case now counts from the
       end of the ramp, and the time from its start is printed beside it.
     - ``bias_startup`` (``t_start_us``, ``t_ramp_us``)
   * - 16
     - The second integrator peaked at 0.61 V at ff_hot against its 0.5 V budget.
     - medium
     - R2 70.2 kOhm and R_D2 123.2 kOhm, refitted with ``scripts/loop.py`` to the
       measured SCR time constant and sized for bcs passives on typical devices.
     - ``x2_swing``; the crossing notes (0.44 V at ss devices with bcs passives)
   * - 17
     - Both OTAs give 50 to 56 dB against the plan's 60 dB.
     - low
     - Kept as the budget: ``scripts/loop.py --gains`` puts the in-band cost of the
       measured gains at 0.01 dB or less at every corner (loop notes).
     - ``tests/test_loop.py``; ``ota1_ac`` and ``ota2_ac``
   * - 18
     - On the drawn core the bootstrap nodes carry 15 to 19 fF of wiring each, so the
       96 fF boot capacitor lifted the discharge switch's gate less, and R_on reached
       13 % of R_DAC at tt with 1.08 V.
     - high
     - Boot capacitors of 14 um (294 fF), with the refresh PMOS and the bottom-plate
       switch twice as wide so they still recharge in phi1 at ss_cold.
     - ``discharge_ron``, ``ron_low_supply`` and ``scr_window`` on the extracted core
   * - 19
     - The SCR time constant was read from one side of the pulse, whose common-mode charge
       and polarity-dependent switch turn-on bend its exponential. Read from both sides,
       W/tau was 5.67 at ss_cold and 5.7 with wcs passives at 27 C, under the window
       budget of 6.
     - high
     - R_DAC 2.6 kOhm and 8 um discharge switches, with a 3 um bottom-plate follower so
       that a pulse from VREFP turns on as fast as one from VREFN. The ``ron`` bench takes
       tau from both R_DAC over four pulses and fails a run that misses a polarity.
     - ``scr_window``, ``discharge_ron``, ``ron_low_supply``; the crossing notes
   * - 20
     - The drawn core adds +4.0 mV of systematic offset at tt (the schematic gives
       -0.06 mV), and with mismatch 3 sigma reaches +9.3 mV against 8 mV.
     - high
     - The two bootstrapped discharge paths are now wired as mirror images, side B
       drawn with flipped cells and twin nets on shared tracks, which gives -0.83 mV
       without mismatch (offset notes, On the drawn core).
     - ``offset_3sigma``; the ``charge`` bench
   * - 21
     - The model missed the transistors' distortion on the tone bench's own stimulus
       (83.5 dB against 73.15 dB at tt, HD2 -86 against -74.1 dBc), and the binding SNDR
       row is judged on the model.
     - high
     - The SCR charge of a decision depends on the decision before it (a one after a one
       carries 0.19 fC more than after a zero at tt, 0.41 fC at ff_hot), measured by the
       ``charge`` deck with the comparator deciding. The model carries the four charges,
       which gives HD2 near -77 dBc over 65,536 clocks at tt. The model runs the tone
       bench's stimulus, and a goal holds its SNDR within 2 dB of the transistors'. The
       2,048-clock figure has only six noise bins, so it scatters by several dB with any
       small change (model notes).
     - ``model_tone`` and the goal ``model_tone_gap_db`` with ``convert_tt``; ``sndr``
   * - 22
     - The agreement rows compared the model at the levels where its DAC charge had been
       fitted on the closed loop, so they agreed by construction.
     - high
     - Every parameter now comes from a block deck: the charges, their slope, Rin and the
       phi2 timing from held summing nodes, C1 from OTA1's ramp. No loop deck is left.
     - ``agree_m05``, ``agree_zero``, ``agree_p05``; ``tests/test_characterise.py``
   * - 23
     - The offset figure assumed a modulator gain of one, about 10 % low at tt.
     - medium
     - The ``zero`` bench measures the gain in its own run (64 clocks at 0.1 V after the
       zero-input record) and refers the offset through it. The extracted core's larger
       sigma came from a comparison with an out-of-date schematic figure. On today's
       circuits both give the same OTA1 and DAC terms, and the bootstrap gate pull-down
       devices set most of it (offset notes). The ±5 mV goal is not reached yet.
     - ``offset_3sigma``; ``tests/test_measure.py``; ``benches/ota1_offset.sp``
   * - 24
     - OTA1's own benches and the noise bench's OTA1 ran on an ideal 10 uA, and the noise
       bench's DAC resistor used the nominal C_DAC at every corner.
     - medium
     - Each OTA copy is fed from its own bias cell, and the noise bench measures a copy of
       C_DAC at the corner before its noise runs (noise notes).
     - ``noise``; ``ota1_ac``; ``ota2_ac``
   * - 25
     - Idle tones near DC input: an in-band spur at -81 dBFS for 0.005 FS.
     - medium
     - Mapped from the model at each corner, with what sinc2 and sinc3 decimators keep of
       the worst spur, in the datasheet. The same tones come from an ideal second-order
       loop. It was made again with the parameters of the split DAC capacitor (row 27).
     - ``make idle-tones``; ``tests/test_idle_tones.py``
   * - 26
     - CI took 97 of its 120 minutes with one block drawn.
     - medium
     - The core is simulated from Magic's netlist with each device's fingers merged (1.94
       times faster on ``dc``), the agreement levels share one transistor record, and the
       charge deck replaces the two loop decks of the characterisation (speed notes).
     - the duration of ``.ci/run``
   * - 27
     - offset_3sigma read -7.37 to +5.82 mV against 8 mV, the thinnest margin of the
       specification, and sigma from 30 samples is itself uncertain by about 13 %. The
       switches' common-mode turn-off charge met only the plates' 11 fF to ground, so about
       23 fC a side was drawn from the summing nodes, and its split moved with the strength
       of every bootstrap device (the pull-down cascode by 80 uV per mV of threshold).
     - high
     - C_DAC is two capacitors of 408 fF from the plates to VSS, which keeps that charge on
       the plates. The DAC's charge error falls from 1.85 to 0.44 mV of sigma, and the
       extracted core reads -3.44 to +2.74 mV at tt, -3.82 to +3.03 mV at ss_cold and -2.54
       to +2.49 mV at ff_hot (offset notes, section Split DAC capacitor); with the clock
       generator of row 32, -3.79 to +3.17, -3.91 to +3.11 and -3.57 to +3.27 mV. Enlarging
       the pull-down alone gave 1.38 mV at best.
     - ``offset_3sigma``; ``scr_window``, ``discharge_ron``, ``ron_low_supply``,
       ``jitter_loss``; the ``charge`` bench; ``core_pairs`` with the DAC capacitors
   * - 28
     - The 30 offset samples reran the whole ``zero`` record (10.56 us each), 237 of the
       run's 500 CPU minutes.
     - medium
     - The ``offset`` bench counts 64 zero-input clocks from clock 16 and 32 clocks at
       0.1 V and ends at 2.96 us. Against the long records of the same eight samples it
       differs by 0.17 mV rms, and it fits the integrator's step over each record. ``zero``
       ends after its sinc2 window (device notes, section Simulation speed).
     - ``offset_3sigma``; ``zero_density``; ``tests/test_measure.py``
   * - 29
     - The swapped SCR and DAC2 faults each reran the ``dc`` record at three corners
       (33 CPU minutes each).
     - medium
     - Each is now caught by a feedback-sense row of a short block bench: ``scr_feedback``
       on the ``charge`` bench (a one takes at least 163 fC from SUMP) and ``dac2_feedback``
       on the ``dac2`` bench (a one lowers x2 by at least 40 mV), 28 to 42 s a corner.
     - the faults ``scr_swapped`` and ``dac2_swapped``
   * - 30
     - A 2,048-clock tone holds six noise bins, so the model's distortion could not be
       compared with the transistors' on one record.
     - high
     - K records of the tone with seeded input noise, the model run on the same noise
       sequences, spectra averaged at the tone's phase (model notes, section The tone
       averaged over records). With K = 8 the transistors lie 3.7 dB (tt) and 7.2 dB
       (ff_hot) under the model in SNDR, with HD3 at ff_hot 6.4 dB over it. OTA1's SCR step
       and leak against x1, from a block deck, explain little of it. The averaged spectra
       and the second integrator's deck found DAC2's tail after phi2 (12 to 13 % of its
       charge, after the next decision), now carried by the model: the gap was then 1.08
       dB at tt and 5.4 dB at ff_hot. Stepping the model from the records' own states found
       the charging current's leak of row 32; with it mended the transistors lie 0.81 dB over
       the model at tt and 2.49 dB under it at ff_hot, harmonics met at both, and the SNDR
       gap at ff_hot stands in the pending list.
     - ``make tone-average``; ``tests/test_tone_average.py``; ``dac2_tail`` tests in
       ``tests/test_characterise.py``
   * - 31
     - The idle-tone map rested on the parameters of an earlier characterisation.
     - low
     - Made again from the parameter files of the split DAC capacitor, with the
       datasheet's idle-tone section.
     - ``make idle-tones``
   * - 32
     - The charging switches of C_DAC closed with P1 while the SCR switch's bootstrapped
       gate was still high, so part of the charging current reached the summing node, the
       more the earlier the comparator decided: the SCR charge of a one after a one grew by
       1.35 % from 0.1 to 400 mV of comparator input at ff_hot. The error follows |x2|; in
       the model it cost 3.9 dB of the averaged tone's SNDR at ff_hot and the noise shaping
       of a -70 dBFS tone.
     - high
     - The charging switches' gates take p1_late as a third input, so they close after GA
       and GB are down, and the charge is the same for every comparator input at every
       corner. The characterisation measures the charge at 1, 100 and 400 mV of comparator
       input and the model carries it, so a return of the leak shows in the model's rows.
     - overdrive tests in ``tests/test_characterise.py`` and ``tests/test_model.py``;
       ``dynamic_range`` and ``sndr`` through the characterisation; ``make tone-average``
   * - 33
     - The top level had neither TEST_DONE nor TEST_FAIL nor the test logic, so a tester
       got no flag.
     - high
     - ``dobex`` places ``dobex_test``, cleared by RUN, and drives both pins.
     - ``test_done``, ``test_done_early``, ``test_pass`` (``zero``)

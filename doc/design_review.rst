Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
review of the plan followed with three more cases (9 to 11). The table keeps each failing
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
     - Not built yet. The test logic is cleared while RUN is low and waits 128 clocks
       after RUN.
     - listed as pending (test logic)
   * - 9
     - The test logic ignores TEST. A count taken in normal conversion before TEST rose
       is reported, so a good part can fail and a bad one pass.
     - high
     - Not built yet. The logic must be held cleared unless RUN and a synchronised
       TEST are both high, and settle 128 clocks from there. Its bench raises TEST
       during conversion, and again after a finished test.
     - listed as pending (test logic)
   * - 10
     - The model has no OTA nonlinearity or output limits, so the worst-corner SNDR row
       cannot fail on distortion or clipping, and the transistor tone runs only at tt.
     - high
     - Not built yet. The model must take each OTA's measured nonlinearity and output
       limits at the corner. Meanwhile the modulator benches print both integrators'
       peak swings at every corner.
     - listed as pending (model); row ``x2_swing``, pending at ff_hot
   * - 11
     - With OTA2 at 30 MHz, over a third of the DAC2 pulse arrives after the next
       sample, which adds a z^-3 term.
     - high
     - OTA2 is a 150 MHz-class amplifier (loop crossing 154 MHz at tt). The loop script
       includes both OTA lags when it fits g, k2 and the peak swings.
     - ``stab2``; ``ota2_ac``; ``tests/test_loop.py``

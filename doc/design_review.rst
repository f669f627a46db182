Design review
=============

The plan was reviewed before design work against the specification and the
locked limits. Each fault below was shown with a concrete failing case and fixed
in the plan. The last column names the test or run that covers the fix and
whether it exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Gain correction on a 0.97 LSB grid, floored to 1 LSB: 0.40 LSB rms of
       quantisation instead of 0.29.
     - serious
     - Seventh fine decision on a half unit, grid 0.49 LSB.
     - ``tests/test_measure.py`` ramp through the correction (exists; the
       bound is missed below a word of 252, listed in ``signoff/pending``);
       controller ramp check in ``tests/rtl/tb_adc_controller.sv`` (exists);
       ``model_sndr`` at every corner (pending, no model yet).
   * - DR2
     - Input TG sized for settling only: its Ron varies with the input and
       gives HD3 worth 750 uV rms at 2.19 MHz.
     - serious
     - Ron may vary by at most 100 ohm over 0.2 to 1.0 V at ss_cold.
     - ``tg_tracking`` bench, row ``tg_ron_spread`` (exists); ``convert_sine``
       at 2.1875 MHz (exists); the model's TG term (pending).
   * - DR3
     - Four stacked devices at 1.065 V leave 0.11 V each, and the gain droops
       at plus or minus 0.6 V where the redundancy needs it.
     - serious
     - ``vocm`` 0.53 V, Vdsat at most 0.115 V, gain at 0.6 V within 2 % of the
       gain at 0.4 V with the supply 15 mV low.
     - ``amp_range`` bench, row ``amp_gain_droop`` (exists, missed at ss_hot
       with 5.35 %, pending); the model's gain curve (pending).
   * - DR4
     - 40 dB of PSRR at 10 MHz leaves 190 uV of ripple at the input, and
       harmonics at 37 MHz add up to about 400 uV.
     - serious
     - Design target of 46 dB at 37 MHz, budget line 150 uV.
     - ``amp_psrr`` prints both, rows ``amp_psrr`` and ``amp_psrr_37mhz``
       (exist); ``supply_ripple`` on transistors (exists); ``model_sndr``
       under ripple (pending).
   * - DR5
     - Redundancy allowances stated at different nodes add up to the whole
       12.5 mV.
     - serious
     - Every allowance at the converter input, comparator offset sigma at most
       1.4 mV at its gates.
     - ``comparator_offset`` over 20 seeds, row ``comparator_offset_sigma``
       (exists); ``amp_range`` (exists); ``model_sndr`` with seeds (pending).
   * - DR6
     - Amplifier reset and fine track switches on one clock edge: an early
       reset discharges 3.5 LSB of the residue.
     - serious
     - Fine top plates released in cycle 17, amplifier reset in cycle 18.
     - Controller testbench check (exists); ``convert_sine`` and
       ``calibrate_dc`` on transistors (exist).
   * - DR7
     - Calibration with 20-cycle frames ends after 8.6 periods against 8.
     - serious
     - 16-cycle frames, divider in at most 16 cycles, 144 cycles in all.
     - ``calibrate_dc`` prints ``cal_conversions`` at every corner (exists);
       controller testbench bound (exists).
   * - DR8
     - W in quarter steps: one count is 0.78 %, two counts miss the 1.5 %
       agreement row.
     - serious
     - Dither in eighth steps, W nominally 256, one count 0.39 %.
     - ``tests/test_measure.py`` gain-word arithmetic (exists);
       ``model_agreement`` at every corner (pending, no model yet).
   * - DR9
     - With preload the divider was skipped and the reciprocal kept its reset
       value: codes off by 3 to 32 LSB.
     - serious
     - The divider runs after every reset release, ``valid`` low until it ends.
     - Controller testbench preload case (exists); ``supply_ripple`` preloads
       the corner's word on transistors (exists).
   * - DR10
     - A 60 degree loop with 27 MHz of bandwidth settles in 43 ns.
     - minor
     - At least 70 degrees and 30 MHz at ss_hot.
     - ``amp_stability`` and ``amp_step`` at every corner (exist; 97 to 100
       degrees and 24 to 28 ns, but 19.9 MHz of loop bandwidth at ss_hot,
       pending).
   * - DR11
     - With calibration disabled the converter used W = 128 (quarter steps)
       while the real word is near 150.
     - minor
     - Reset value of W is the typical schematic's measured word.
     - ``W_RESET`` in the controller from the tt ``calibrate_dc`` run (exists);
       ``sndr_uncal_db`` of the model (pending).
   * - DR12
     - The mid-scale coarse step that W normalises on carries 110 uV rms of
       capacitor mismatch, missing from the budget.
     - minor
     - Budget line added.
     - ``model_sndr`` with fixed seeds (pending).
   * - DR13
     - Two groups of four calibration conversions right after reset turn the
       CMFB's settling drift into a step in W.
     - minor
     - Levels interleaved 15, 16, 16, 15, 15, 16, 16, 15.
     - Controller testbench order check (exists); ``calibrate_dc`` from a cold
       start at every corner (exists).

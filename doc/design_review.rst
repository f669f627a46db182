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

Review of the first converter
-----------------------------

The first converter was run whole in CI and the waveforms of ``calibrate_dc``
at tt were read. The plan was revised, and the revision was reviewed against the
specification, the plan and the first converter's netlists and notes. The
faults below come from both steps. States are from the schematic unless the
row says extracted, and the runs are listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR14
     - The comparator's unselected fine pair moved the latch's threshold by
       more than 9.5 mV, so an input 8.5 LSB above a coarse threshold was
       decided one code low after calibration.
     - serious
     - Series select switches between each pair and the latch, opened for
       the unselected pair; the fine DAC holds its final code until the
       next tracking phase.
     - ``comparator_isolation`` at every corner with 3 seeds, row
       ``comparator_isolation`` (met, below its 0.06 to 0.37 mV resolution);
       ``calibrate_dc`` row ``coarse_misses`` (none at tt);
       ``comparator_speed`` rerun (1.11 to 2.20 ns); planted fault
       ``comparator_select_phase`` (caught, 4.93 mV at tt).
   * - DR15
     - The folded cascode gave 46 to 50 dB, and the gain drooped by 5.35 %
       at plus or minus 0.6 V at ss_hot.
     - serious
     - Gain-boosted cascodes, at least 67 dB over 0.53 plus or minus 0.3 V
       per side.
     - ``amp_stability`` row ``amp_loop_gain`` (45.7 to 61.5 dB, met; open
       loop 72.6 to 88.6 dB at the swing's edges); ``amp_range`` (0.07 to
       0.53 %, met); ``amp_boosters`` row ``amp_booster_margin`` (66.2 to
       70.0 degrees, met). ``amp_psrr_37mhz`` is missed since the boosters
       were added (pending). ``amp_settling`` missed at ss_hot and ff_hot on
       the schematic and is met on the extracted netlist in R5, where the
       fixed input gives a step of 0.57 V rather than 0.6 V (pending
       ``amp_step_amplitude``).
   * - DR16
     - The CMFB settled about 29 mV off ``vocm`` and needed eight
       conversions from a cold start.
     - serious
     - Replica of the tail and fold node, charge-cancelling dummies on
       ``cmctl`` and the refresh plates, preset in reset.
     - ``cmfb_startup`` rows ``cmfb_first_preload``,
       ``cmfb_first_calibration`` and ``cmfb_settled``, met at every corner on
       the extracted blocks in R10 once the preset gates were lengthened and
       the plate switches got ordered phases (DR28 to DR32). ``supply_ripple``
       takes its ten conversions from the first.
   * - DR17
     - The coarse error table was referred at an attenuation of 0.84, but the
       summing nodes measured 0.65, so it added up to 13.65 mV.
     - serious
     - Every line referred through the measured attenuation, comparator
       sigma at most 1.45 mV at the input.
     - ``comparator_offset`` prints the attenuation (0.682 with the drawn
       amplifier) and row ``comparator_offset_input_sigma`` (1.76 mV over 20
       seeds in R10, 1.23 mV with the CMFB before its phase change and
       1.87 mV in R5, each a different draw of seeds, missed, pending).
   * - DR18
     - The landed CI took 380 CPU minutes, which a 2-core machine cannot
       finish in 120 minutes.
     - serious
     - ``reltol=1e-3``, shorter block benches, CMFB start-up apart from its
       loop-gain bench.
     - ``make solver-check`` on the revised circuit: every code equal to
       ``reltol=1e-4`` at every corner, the gain word one count lower at three
       corners (pending ``reltol_equality``). R10 took 46.6 minutes and 282
       CPU minutes on 8 cores (README); ``ci_time`` and ``cpu_per_conversion``
       pending.
   * - DR19
     - The amplifier's shorted outputs still sat 0.96 V apart when connect
       rose, farther than ``amp_step`` started.
     - minor
     - ``amp_step`` starts from its own reset release, as in a conversion.
     - ``amp_step`` prints ``start_v`` (0.88 to 1.03 V); a firm reset from
       ``connect_b`` settled in 59.6 ns at ss_hot and was not adopted
       (pending ``firm_reset``).

Review of the on-chip decoupling
--------------------------------

The decoupling block was reviewed before it was built, against the
specification and the plan alone. The review worked every number by hand and
ran nothing. It confirmed the resonances (503 MHz and 1.13 GHz), the
characteristic impedances (3.16 and 7.07 ohm), the ripple transfer at 37 MHz
(1.004) and the reference dip of the largest trial (25 mV, below 0.1 mV
within about 1.4 ns).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20
     - The tanks were called critically damped, but with the source
       resistance in the loop the damping ratio is 0.58 (vdd) and 0.57
       (references), so the reference recovers with about 11 % overshoot.
     - minor
     - Wording corrected in ``doc/design_notes.rst``. The values stay, because
       they give a flatter impedance.
     - None needed.
   * - DR21
     - A larger decoupling could round the 1 ns ripple edges on the core's
       supply and quietly soften the ripple row.
     - serious
     - ``supply_ripple`` averages the core's own ``vdd`` over the ripple
       periods of its ten conversions and prints the peak-to-peak and the
       10 to 90 % rise.
     - Rows ``core_ripple`` (at least 29.7 mV) and ``core_ripple_edge`` (at
       most 1.1 ns) at every corner.
   * - DR22
     - The CPU gain was measured with ideal capacitors in the bench on 600 ns
       of ``calibrate_dc``, 200 ns of which is the supply ramp.
     - serious
     - The block is built from the kit's nMOS, MIM and silicided-poly
       devices inside ``adc_core``.
     - Whole ``calibrate_dc`` at tt with the block (runs in the README) and
       ``make solver-check`` at every corner.
   * - DR23
     - Even with the block, a conversion period would cost about 1.2 CPU
       minutes, twice the plan's 0.6, and CI would pass 200 CPU minutes.
     - serious
     - Presented as a partial gain. Fewer fingers in the drawn amplifier and
       ``chgtol=1e-13`` in the whole-converter decks are the further steps.
     - CPU minutes of the CI run in the README (``cpu_per_conversion``,
       ``ci_time``).
   * - DR24
     - Gate leakage of a thin-oxide capacitor could reach 80 uA and eat the
       analog power margin, or read zero if the model had gate current off.
     - minor
     - Leakage read from the kit's model, which has gate current on: 3.4 uA
       at tt and 32 uA at ff_hot for the supply branch.
     - ``analog_power`` in ``calibrate_dc`` includes it.
   * - DR25
     - The plan has no area line for about 35,000 um2 of decoupling.
     - minor
     - ``vrefp`` uses an nMOS capacitor instead of MIM, which leaves 9,600 um2
       of gate and 13,300 um2 of MIM. Only ``vrefn`` at 0.2 V, below the
       threshold, needs MIM.
     - Area line in ``doc/design_notes.rst``; the block is not drawn.
   * - DR26
     - Reference settling has no line in the coarse error table.
     - minor
     - ``calibrate_dc`` prints the spread of ``vrefp - vrefn`` at the
       comparator's rising clock edges over the four DC conversions.
     - Row ``ref_spread`` (at most 0.1 mV) in ``calibrate_dc`` at every
       corner. A whole run at tt gave 0.004 mV.
   * - DR27
     - A damping resistor of less than one square is set mostly by its ends,
       and its spread is wide.
     - minor
     - The kit's rsil model was used (3.3 ohm from 10 um by 3.5 um, 6.7 ohm
       from 6 um by 4.5 um, ends included). A resistor 50 % low still gives a
       damping ratio of about 0.33.
     - Whole-converter runs at every corner use the model at the corner's
       resistor setting.

Review of the CMFB refresh phases
---------------------------------

The ordered refresh phases of the CMFB were reviewed against the
specification and the plan alone, after they were drawn and before they were
merged. The review ran nothing. It found the non-overlapping plate phases
sound, the normal conversion's 60 ns between the fall of ``refresh`` and the
release of reset ample even for a slow chain, and the added power negligible
(about 1 uW).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR28
     - The cmctl-side plate switches are wider than the cmbias side to offset
       the common-mode rise from reset to amplification. Channel charge
       follows the overdrive, which changes by about 2.5 times across the
       corners, so the trim cannot track a rise whose source is not known.
       ``cmfb_startup`` prints magnitudes at one instant, which can hide a
       sign change.
     - serious
     - Find the source of the rise, or return to symmetric switches with
       dummies.
     - ``cmfb_startup`` at every corner (in CI). Signed errors, the crossings
       and the mismatch seeds are not run (pending ``cmfb_trim``).
   * - DR29
     - The order of the plate and output-side switches rests on the
       difference of two gate delays, which shrinks at ff_hot and moves with
       load, and the cmctl dummy keeps its own phase.
     - serious
     - Take the output-side phase from the release phase, so the chain sets
       the order, and drive the dummy from the complement of the same phase.
     - A block bench measuring the gap between the gates at ff_hot, at ff
       and 1.08 V and under the ripple (pending ``cmfb_phase_order``).
   * - DR30
     - The shield of the plate tracks adds capacitance to ``cmctl`` and
       couples its own net onto the plates.
     - minor
     - The shield net is stated in the layout and the rows that depend on the
       loop are rerun on the new extraction.
     - ``cmfb_phase_margin``, ``ripple_spread`` and the ``cmfb_startup`` rows
       at every corner in CI.
   * - DR31
     - The nMOS preset switch on ``cmctl`` at L 0.3 um passes about 0.45 V
       with little overdrive at ss_cold and the ripple trough.
     - minor
     - A transmission gate, and a preset bench from both rails after the
       shortest reset.
     - Not built (pending ``cmfb_preset_margin``).
   * - DR32
     - The chain delays the moment a plate takes ``cmctl``. In a calibration
       frame the kick could land in the amplification window at ss_cold and
       show up as a gain-word error.
     - minor
     - Check that ``cmctl`` has settled before each forced amplification.
     - ``calibrate_dc`` at ss_cold gives the same gain word as the other
       corners within one count (in CI); the eight frames' common mode is not
       compared (pending ``cmfb_frame_settling``).
   * - DR33
     - A frame moved its forced code where the top plates open, so W raced
       two driver chains (321 at ss_hot).
     - serious
     - Code moved one edge later under reset, which ends an edge after.
     - Testbench order check, ``calibrate_dc`` large residues.
   * - DR34
     - Benches hung the bias source on ground; on vdd its 1 pF reached
       every mirror gate, 33.6 dB PSRR at ff_hot.
     - serious
     - RC filter before the mirrors.
     - ``amp_psrr`` with the source on vdd.

Review of the bias filter
-------------------------

The RC filter between the amplifier's bias diode and its mirror gates was
reviewed against the specification and the plan before it was built, and the
bypass switch that the first finding called for was reviewed again on its own.
Both reviews simulated the amplifier alone with stand-in loads, never the
whole converter. They found the resistor's thermal noise at the mirror gates
lower than before the change, the kickback into the filtered node equal in
frames of both signs, the switch's leakage negligible at ff_hot, and
``preset`` driven by ``rst_n`` alone, so it cannot close during conversions.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR35
     - With rhigh and MIM at ss_cold the mirror gates' own capacitance brings
       tau to about 210 ns. Frame 1 of the power-up calibration runs 38 %
       short of tail current, and a stand-in estimate of the gain word comes
       out 12.6 % low.
     - serious
     - An NMOS switch across the filter, closed while ``preset`` is high.
     - ``calibrate_dc`` and ``cmfb_startup`` at every corner in CI (the word
       at ss_cold on the schematic was 244 with the filter alone and 279
       with an ideal bypass, R26).
   * - DR36
     - The figures that chose the filter came from ideal parts. With rhigh
       and MIM at best-case passives the supply reaches the gates 2.5 dB
       more at ff_hot.
     - minor
     - rppd in place of rhigh, and the rows judged with kit parts.
     - ``amp_psrr`` on the extracted amplifier at every corner in CI.
   * - DR37
     - The switch's gate hung on the ``preset`` port itself, so in the
       converter bench the bridge output drove it at a fixed level through
       the supply ramp, where a kit driver only conducts above about 0.9 V
       at ss_cold.
     - minor
     - Two inverters inside the amplifier, as for ``reset`` and ``connect``.
     - ``calibrate_dc`` at every corner in CI.
   * - DR38
     - The switch holds the pin's momentary ripple on the gates when it
       opens: up to 4 % of bias error in frame 0 under 30 mV of 37 MHz
       ripple, below 0.6 % by the second frame.
     - minor
     - None. The spread between settled conversions is 0.4 to 0.5 %, against
       2.2 to 3.3 % before the change.
     - ``supply_ripple`` at every corner in CI, at one release phase.

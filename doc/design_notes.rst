Design notes
============

Changes to the plan and design failures met while building the converter,
each with its cause and fix.

Plan changes
------------

Dither capacitors of one eighth unit
   The plan gives two quarter-unit dither capacitors for positions of 1/8 and
   1/4 of a fine step. Moving one side of a capacitor of ``C`` units by the
   0.8 V reference span moves the held value by ``C`` fine steps, so a quarter
   unit gives 1/4 step on one side and 1/2 on both. We use ``Cu2 / 8`` (2 fF),
   which gives the planned 1/8 and 1/4.

Seventh fine decision on one side of a half unit
   Six binary capacitors of 16 to 0.5 units switched on both sides give 64
   levels of one fine step. The half-step seventh decision moves the P side
   alone of a second half-unit capacitor ``h``, whose N bottom plate stays on
   ``vrefn``. With the tracking pattern ``1000000`` as the first trial, the
   fine code lands on the plan's ``D2 / 2 - 31.75`` exactly.

Input short without a separate line
   Calibration keeps ``sample`` low, so the TGs never close and the bottom plates
   stay on the references with the pattern ``10000`` while the top plates sample
   ``vcm``. That pattern has zero differential weight (16 units up against 15
   and the dummy down), so it is a zero input, and the ``zero_input`` line of the
   plan is not needed.

Comparator enable
   A free-running comparator would kick back into the top plates while the
   amplifier transfers their charge. The comparator gets an ``enable`` line and
   gates its own clock, so it fires only in the 12 decision cycles of a
   conversion.

On-chip decoupling
   The plan feeds the core from the bench's sources through their bond wires
   (0.5 ohm and 1 nH on ``vdd``, 1 ohm and 1 nH on each reference) and puts
   no decoupling on the chip. With device capacitance alone ``vdd`` rang at
   several GHz with a Q of about 40 after every clock edge, and the references
   rang after every trial. We added the leaf block ``decap``: 100 pF of
   thin-oxide nMOS on ``vdd`` in series with 3.3 ohm, 20 pF of nMOS on
   ``vrefp`` and 20 pF of MIM on ``vrefn``, each in series with 6.7 ohm. The
   resistors are about the characteristic impedance of their branch, so each
   tank has a damping ratio near 0.6 with its source resistance. Its
   resonances sit near 0.5 GHz and 1.1 GHz, so the 37 MHz ripple reaches the
   core within 1 %, which ``supply_ripple`` checks on the core's own ``vdd``
   (rows ``core_ripple`` and ``core_ripple_edge``). The branches take about
   9,600 um2 of gate and 13,300 um2 of MIM, and the gate leaks 3.4 uA at tt
   and 32 uA at ff_hot (kit model, gate current on). Every bench that feeds
   the blocks through the bond wires carries the same block.

Coarse error budget
-------------------

Every line is referred to the converter input through the measured summing-node
attenuation of 0.682 (``comparator_offset`` at tt, extracted amplifier and
CMFB in the load). The comparator line is three times the offset sigma over 20
seeds at tt referred to the input (row ``comparator_offset_input_sigma``). The
unselected pair's line is the row's 0.5 mV at the gates, although
``comparator_isolation`` finds no shift at any corner. The reference line is
the row ``ref_spread``, against 0.0045 mV measured. The other lines are the
plan's.

.. list-table::
   :header-rows: 1

   * - Coarse error source
     - At the converter input
   * - comparator offset, 3 sigma (1.76 mV sigma, R10)
     - 5.29 mV
   * - threshold moved by the unselected pair (0.5 mV at the gates)
     - 0.73 mV
   * - amplifier offset, 3 sigma
     - 2.88 mV
   * - coarse settling
     - 1.0 mV
   * - comparator noise and kickback
     - 1.2 mV
   * - supply ripple
     - 1.8 mV
   * - reference settling at the clock edge
     - 0.1 mV
   * - total, against 12.0 mV and 12.5 mV of redundancy
     - 13.0 mV

The table does not close. The comparator's sigma over 20 seeds has come out
1.87 mV (R5), 1.23 mV (``signoff sim`` at commit cdc4a79, before the CMFB's
phase change) and 1.76 mV (R10) at the input. Every added or removed device
moves the mismatch draws of all seeds, so these are different samples of 20,
and the sigma sits near the 1.45 mV that the table needs. The lines add three
sigmas linearly, which overstates a sum of independent errors, but the table
is the plan's rule. ``calibrate_dc`` saw no coarse miss at any corner or with
the two seeds of ``make mismatch``.

Coarse decisions after calibration
----------------------------------

In ``calibrate_dc`` at tt on the first converter (schematic, ``signoff sim``),
the input at the centre of code 360 (-236.7 mV) was sampled after calibration
with ``W = 279``. The coarse SAR returned ``D1 = 10`` where the coarse
thresholds give 11, so the residue was +24.5 LSB instead of -7.5 LSB. The fine
stage caught it near the top of its range with ``D2 = 113``, and the controller
produced

.. code-block:: none

   32 x 10 + 16 + floor(32 (4 x 113 - 254) / 279) = 336 + 22 = 358

against the ideal 360. This is not the redundancy absorbing an ordinary
comparator error. The wrong decision came from the comparator's unselected
fine pair (DR14, below), and it used up most of the 12.5 mV of redundancy on
an input 8.5 LSB away from a threshold. The residue then landed where the
amplifier's gain droops, which left 2 LSB at tt and 3 at ss_hot.

Design failures
---------------

Output bits above 31 mirrored the low ones
   The d_cosim shim tests output bits with an ``int`` mask, so on a 61-bit port
   bit 32 came back as a copy of bit 0. The wrapper splits the outputs into two
   ports of at most 32 bits, which Verilator keeps in declaration order.

Library named ``.so``
   ``vlnggen`` names its library after the first argument that ends in ``.v``,
   and a ``.sv`` top gave a file called ``.so``. The build passes the wrapper
   through a ``.v`` link.

A 12-bit reciprocal was not exact
   ``floor(2^18 / W)`` with a 13-bit shift gave a code one off for about 1 % of
   the pairs of ``D2`` and ``W``. The controller stores ``floor(2^23 / W)`` and
   adds a bias of 256 before an 18-bit shift, which matches the exact formula
   for every ``D2`` and every ``W`` from 128 to 511. The divider takes two
   quotient bits a cycle, and ``cal_done`` rises 138 cycles after reset release.

Icarus quirks in the controller testbench
   ``$isunknown`` on a concatenation returned 1 with every bit known, so the
   outputs are packed into one variable first. Releasing reset on the falling
   edge where the monitor samples was a race, so it is released 1 ns later.

Bridge delays of 1 ns
   XSPICE bridges and gates default to 1 ns delays and edges, which would eat a
   fifth of each 5 ns half cycle. The input bridges have 10 ps delays and the
   output bridges 100 ps edges, the controller model adds 200 ps, and a control
   line crosses half supply about 280 ps after the clock.

Comparator hysteresis of 2.8 mV
   The SR latch's NAND gates sat directly on the StrongARM outputs and loaded
   them unequally, depending on the state they held. Equal buffer inverters now
   isolate both outputs and the latch is made of NOR gates. The systematic offset
   is below 0.1 mV.

Wide single-finger TGs lost mid-rail conductance
   A 168 um single-finger PMOS measured about 5 kohm at 0.8 V instead of about
   40 ohm in the kit models, and the input TG's Ron spread was 3.8 kohm. Fingers
   are now at most 4 um (NMOS) and 12 um (PMOS).

TG Ron spread of 119 ohm at ss_cold
   The TGs were made 1.35 times wider, to 4.75 um at L 0.4 um (NMOS) and
   14.25 um at L 0.2 um (PMOS) a unit. ``tg_tracking`` gives 96.7 ohm at
   ss_cold (schematic, ``signoff sim`` at each corner).

Comparator offset sigma of 1.93 mV
   A 6 um tail, a 3 um by 0.3 um latch and a 24 um2 input pair gave 1.93 mV. A
   2 um tail raises the pair's gm/ID, so the latch's offset counts for less, and
   with a 4 um by 0.4 um latch and a 30 um2 pair the sigma is 1.30 mV over 20
   seeds at tt (schematic, ``comparator_offset``).

Charge injection of the fine track switches
   Track switches of 18 um and 54 um released a step of 7.5 % of a 0.4 V residue.
   At 6 um and 18 um the step is a near-linear gain error of 2.6 to 5.2 % over
   the corners, which the gain word calibrates, and its non-linear part is about
   0.5 mV at the output over plus or minus 0.6 V.

CPU cost of the coarse DAC drivers
   Gating every bit switch with its own NAND and NOR gates took 190 MOS and 48 s
   of CPU per 130 ns. Each side's bit switches now run between local reference
   rails that four rail switches release, with 107 MOS and half the time.

Offset and speed benches on floating gates
   The first offset bench let its fixture sample the ramp's starting value, and
   the first speed bench left the gates floating so that they drifted by 0.3 mV
   at ss_cold. Both now drive the gates through 50 ohm into 1.28 pF of cap_cmim.

Common-mode control floating at the operating point
   The first amplifier step started with the outputs at 1.145 V, because
   ``cmctl`` holds only charge and had leaked to 0.16 V in the operating point.
   The amplifier benches hold ``cmctl`` at the CMFB's steady level for the
   operating point and release it once time advances (an ``.ic`` did not hold
   it exactly).

No operating point at ss_cold
   Every node came out as NaN at ss_cold, because the fine top plates and the
   coarse DAC's local reference rails hold only charge and leak too little. Each
   amplifier bench sets ``rshunt=1e12``.

Open-loop gain of 43 dB
   The cascode device below the output sat nearly in triode at L 0.3 um with
   0.127 V across it. At L 0.5 um and wider, with a starved cascode bias diode
   that leaves 0.15 to 0.18 V across it, the gain reached only about 47 dB, so
   the loop gain is about 20 dB and the closed-loop gain is 13.4 to 14.5 in
   place of 16. The gain word calibrates that error, but the gain droops by
   5.35 % at plus or minus 0.6 V at ss_hot (``amp_range``, schematic), against
   the 2 % of DR3. Gain-boosted cascodes or a second stage are the next fix,
   and ``amp_gain_droop`` stays in ``signoff/pending`` until then.

Output common mode 25 to 35 mV low
   The replica that makes ``cmbias`` carried too much current. Its NMOS widths
   are now a tenth of the output branch, which brings the common mode within
   16 mV at the operating point. After a cold start it still converges to 17 to
   58 mV off ``vocm`` (``cmfb_stability``, conversion 8), which we attribute to
   switch charge on ``cmctl`` without having isolated it.

Loop bandwidth of 20 MHz at ss_hot
   The real load is about 1.2 pF (fine DAC, CMFB capacitors, ``Cf`` and
   junctions) rather than 0.85 pF, and the input pair's gate capacitance brings
   the feedback factor to about 1/23. The loop bandwidth is 19.9 MHz at ss_hot
   against the 30 MHz of DR10, yet the phase margin is 97 to 100 degrees and a
   0.6 V step settles to 0.5 % in 24 to 28 ns at every corner (``amp_step``).

Summing-node attenuation of 0.65
   The comparator's coarse pair (30 um2, 60 fF in reset rising to 350 fF late
   in an evaluation) and the amplifier's input pair load the summing nodes, so
   a coarse trial step reaches the comparator with about 0.65 of its value
   against the 0.84 of the plan (measured in a whole-converter run at tt). The
   comparator's offset therefore counts 1.54 times at the converter input, and
   the coarse error budget has less margin than planned.

Whole-converter runs 4.5 times over their CPU budget
   With 330 PSP transistors, control edges of 100 ps every 5 ns and
   ``reltol=1e-4``, ngspice took about 1.8 CPU minutes for each 200 ns
   conversion period on one thread (``calibrate_dc``, 2.45 us, about 22 minutes
   at each corner, ``convert_sine``, 4.85 us, 42.5 minutes at tt), against the
   plan's 0.4. The benches were shortened to one conversion a DC level and a
   time step limit of 0.5 ns (12 % faster than 50 ps). We then ran the whole
   ``calibrate_dc`` of the first converter at ss_cold with four sets of
   options, two runs at a time on a loaded machine:

   .. list-table::
      :header-rows: 1

      * - Options (with ``method=gear``)
        - CPU
        - Time points
        - Codes and gain word
      * - ``reltol=1e-4``
        - 2079 s
        - 135,884
        - reference (D1 1, 11, 20, 30, W = 270)
      * - ``reltol=1e-3``
        - 876 s
        - 60,060
        - the same
      * - ``reltol=1e-3`` and KLU
        - 936 s
        - 60,033
        - the same
      * - ``reltol=1e-3 trtol=10``
        - 955 s
        - 60,060
        - the same

   ``reltol=1e-3`` takes 2.4 times less CPU. KLU does not help, because
   90 % of the time goes into loading the PSP devices, not into the matrix.
   On the first 600 ns, 29 % of the time points were rejected, and neither
   ``trtol=40`` nor ``itl4=40`` changed a single point. The steps are therefore
   set by breakpoints and event alignment at the 100 ps edges of the clock and
   the control lines, not by truncation error or Newton convergence. The
   median step is 11 ps, and half of the points fall within 1 ns after a
   clock edge.

Bond wires ringing against device capacitance
   With the gain-boosted amplifier drawn and extracted, ``calibrate_dc`` took
   37 to 43 minutes at each corner, about 3.3 CPU minutes a conversion period.
   On the first 600 ns at tt, 85 % of the time went into PSP evaluation, and
   the time points crowded after every clock edge and every reference switching
   (up to 750 in 10 ns during the supply ramp, 300 in 10 ns while converting).
   The cause was the bench's 1 nH on ``vdd`` and the references, which rang
   at several GHz against the bare device capacitance. We compared, on the
   same 600 ns (Newton iterations): 56,400 as drawn, 18,600 with the bond
   wires removed, 21,000 with damped ideal decoupling, and 12,900 with that
   decoupling and ``chgtol=1e-13``. ``chgtol=1e-12`` gave 10,900 but stopped
   on a too small time step at 771 ns of a whole run. ``trtol=20`` changed
   not a single point, and a 2 ns step limit or a ripple source without its
   breakpoints at zero ripple gave about 5 % each, so they were left out. The
   ``decap`` block (plan changes above) and ``chgtol=1e-13`` in
   ``benches/converter.inc`` took the whole ``calibrate_dc`` at tt from about
   40 to 12.4 CPU minutes with the same codes and gain word as
   ``reltol=1e-3`` alone.

Gain word one count apart between tolerances
   ``make solver-check`` ran ``calibrate_dc`` at every corner with the
   whole-converter decks' tolerances and with ``reltol=1e-4`` alone. At commit
   cdc4a79 the decks had ``reltol=1e-3 chgtol=1e-13``: every code and every
   ``D1`` and ``D2`` agreed, but the gain word came out one count lower at tt,
   ss_cold and ff_hot (298, 298, 321 and 299 against 299, 299, 321 and 300),
   and ``reltol=1e-3`` alone gave 298, 298, 320 and 300. Each setting lands on
   one side or the other of a rounding step of the word (a count is 0.33 %,
   against the 1.5 % of ``model_agreement``). The plan keeps a looser tolerance
   only where every code and word stays exactly the same.

   ``chgtol=1e-13`` at ``reltol=1e-4`` does. On the circuit of commit abeda52
   the check found every code, ``D1``, ``D2`` and gain word equal at all four
   corners (words 299, 299, 321 and 300):

   .. include:: solver_check_table.rst

   The looser side took about 70 % of the time of ``reltol=1e-4`` alone (1170
   against 1675 seconds a run, eight runs side by side on 8 cores beside four
   ``calibrate_dc`` runs of ``make ripple-words``), and about 1.46 times the
   CPU time of ``reltol=1e-3 chgtol=1e-13`` (577 against 396 seconds for
   ``calibrate_dc`` at tt, ``signoff sim`` beside two or three other runs). The
   decks took it up, and the whole ``.ci/run`` R18 at commit 201f92b then
   took 220.5 CPU minutes (32.1 minutes on 8 cores), past the hard bound of
   200: its whole-converter runs took 147 CPU minutes against about 82 at
   ``reltol=1e-3`` in R14. The decks are back at ``reltol=1e-3 chgtol=1e-13``
   with the words 298, 298, 321 and 299 in ``benches/ripple_words.inc`` (the
   output of ``make ripple-words`` at that setting), and the one-count
   difference stays listed (``reltol_equality``).

Coarse SAR one code low after calibration
   After calibration, inputs 8.5 LSB above a coarse threshold converted with
   ``D1`` one low at tt, ss_hot and ff_hot. The waveforms of ``calibrate_dc``
   at tt showed the cause. At the last coarse trial of the conversion sampled
   at 1645 ns the coarse gates saw +9.49 mV, yet the decision was low, because
   the fine DAC's top plates, which are the fine pair's gates, still held
   +0.446 V from the last calibration frame. With the word preloaded they held
   the small remainder of the previous conversion and the decision was right.
   The fine pair's tail was off, but once a drain fell below its gate voltage
   less a threshold late in the decision, the pair conducted from its held
   source node into the drain and moved the latch's threshold by more than
   9.5 mV. In normal conversion the fine gates hold the previous residue, so
   the error follows the signal (DR14). Each pair now reaches the latch through
   series switches that the select line opens for the unselected pair, and the
   fine DAC keeps its final code until the next tracking phase.

Valid data before the CMFB has converged
   With the gain word preloaded, conversions start ten cycles after reset
   release, while the CMFB is still converging from its cold start (136 to
   189 mV of common-mode error in the first conversion, ``cmfb_stability``). In
   a ``supply_ripple`` run that took the first ten conversions, the codes at
   ss_cold and ss_hot drifted from 519 to 513, a spread of 6 LSB, and settled
   after about six conversions. With calibration the eight frames cover that
   time. ``supply_ripple`` now takes its ten conversions after eight warm-up
   conversions. The controller should also hold ``valid`` low for those eight
   conversions after a preload, and that change is listed in
   ``signoff/pending``.

Offset referred to the converter input
   With the series select switches and a 30 um2 coarse pair the offset sigma
   was 1.058 mV at the gates over an attenuation of 0.718, 1.47 mV at the
   input. A 60 um2 pair gave 1.031 mV over 0.692, 1.491 mV, still above the
   1.45 mV line. A sensitivity run put 0.2 mV at the gates per mV of latch
   threshold difference and nothing from the switches, yet a larger latch
   (6 um by 0.6 um) raised the sigma to 1.066 mV and the mean to -2.4 mV, and
   was taken back. Less gate load from the amplifier's input pair on the
   summing nodes is the next step.

Comparator hysteresis of 0.6 mV
   A ramp that starts with the previous decisions low finds the threshold
   0.6 mV lower than a ramp from above. The comparator without select switches
   does the same, precharging the pair drains with PMOS alone left 0.5 mV, and
   the supply's 1 nH moves the rising threshold by 0.2 mV. The cause is not
   isolated. ``comparator_isolation`` always ramps upward, so its thresholds
   include it. ``comparator_offset`` now searches by halving steps, so its last
   decisions alternate and its threshold lies inside that band (see below).

Offset bench CPU time
   ``comparator_offset`` ramped its input in two passes, a coarse one of 3 mV
   steps and a fine one of 0.36 mV steps (224 ns, two operating points, 54 CPU
   seconds a seed at tt beside one other run). A behavioural source now moves
   the input after each decision by half the previous step towards the
   threshold, so ten decisions bracket it within plus or minus 12 mV to 4 to
   41 uV (120 ns, 33 CPU seconds). The attenuation is the slope of a
   straight-line fit over the ten decisions. Over the same 20 seeds at tt
   (``signoff sim ... --samples 20``) the sigma is 1.2185 mV at the gates and
   1.781 mV at the input, against 1.21 and 1.76 mV with the ramps in R11. At
   reltol=1e-4 the thresholds of five seeds lay within 16 uV of a run at
   reltol=1e-5; ``chgtol=1e-13`` moved them by up to 41 uV and stopped on a
   too small time step at ss_cold, and ``trtol=20`` moved them by up to
   0.11 mV, so the deck keeps the kit's tolerances.

Step bench under 0.6 V at a crossing
   ``make crossings`` gave no ``amp_settling`` figure at any crossing: at
   ff, 1.08 V and -40 C the 66.5 mV input of ``amp_step`` ended at 0.599 V,
   under the 0.6 V that the deck requires, and a run that stops voids the row
   everywhere. The closed-loop gain is 14.4 there. The input is now 67 mV
   (0.606 to 0.62 V over the corners and crossings).

Reference spread taken for a wrong unit
   ``signoff sim`` of ``calibrate_dc`` at ss_cold called ``ref_spread`` not
   measured, because 0.0024 mV against its 0.1 mV line looked like a figure
   printed in volts. It is printed in mV, and the bench now says so
   (``as_printed``).

Isolation bench windows too narrow
   With ramps of plus or minus 6 mV, the select switch driven from the wrong
   phase moved the threshold out of the window, and the bench printed no
   figure. A ladder to plus or minus 300 mV followed by a fine ramp across
   the bracket measures any shift.

Replica offset from narrow fingers
   A replica branch at 1/19 built from single fingers of other widths (5.53 um
   tail, 2.84 um sinks) balanced 42 mV away from the main branch, and the
   outputs sat 39 mV low at ss_hot, from the narrow-width threshold shift of
   the kit's models. Every replicated device now has 19 fingers (the tail 38)
   of the replica's own width.

Level-shifted boosters near triode
   Follower and five-transistor boosters left the lower booster's pair near
   triode, with a booster gain of 10 to 20 and a loop gain of 28 dB at plus or
   minus 0.3 V per side. Folded boosters that take the sense nodes directly
   replaced them, and cascoded booster mirrors raised the open-loop gain at
   the edges of the swing from 64.7 to 72.6 dB at ss_hot.

Slow boosters
   At 10 uA a side the boosters cut the loop bandwidth at ff_hot to 6 MHz, with
   a plateau in the loop gain from 10 to 30 MHz. Twice the current restored
   21 MHz.

Settling tail after the boosters
   A 0.6 V step settles in 49.5 ns at ss_hot and 40.19 ns at ff_hot. The
   waveforms of ``amp_step`` at ss_hot show the upper booster's output pulled
   160 mV down at connect and back over about 40 ns, while the output
   overshoots by 3 % and follows it. The coarse DAC's rails and the output
   common mode stay flat. Faster boosters (64 to 60 ns in an earlier trial)
   and smaller booster compensation capacitors (49.5 to 45.9 ns) help only a
   little. On the extracted netlist in the CI run R5 the step settled in 8.9 to
   33.8 ns, but there the amplifier's gain is 14.9 and ``amp_step``'s fixed
   input gives 0.57 V, not 0.6 V, so the tail at the full step is not yet
   shown to be gone.

Booster loop measurement
   Injecting at the sense node with the main loop closed, and Blackman's
   formula with the booster killed by a short of its folding node, gave
   figures that did not agree, because the main loop acts on the fold node
   and the short changes the booster's output impedance. A 20 ohm rsil
   resistor in each sense line lets ``amp_boosters`` break the loop with a
   current across it.

Weak output preset
   With 1 um and 2 um preset gates the outputs sat 26 mV off ``vocm`` during
   reset, because the gates carry the amplifier's common-mode current
   imbalance, and the first amplification was 28.4 mV off. Wide gates give
   -5.5 mV in reset and -9.7 mV at the first amplification at ss_hot.

Operating point at ss_cold in the amplifier benches
   The -0.6 V swing point of ``amp_stability`` and the first hold path of
   ``amp_boosters`` found no operating point at ss_cold. One swing polarity,
   which puts one output at each edge, and the same hold path in both benches
   fixed it. ``amp_psrr`` lost 3 of its 10 seeds at ss_cold on the schematic, and
   none on the extracted netlist in the CI run R5.

First DRC of the amplifier
   Capacitor pin stacks beside the MIM left TopMetal1 and Metal5 tabs past the
   plate (MIM.e, TM1.b, M5.b), and a 20 um single-finger switch left P+
   diffusion 21 um from the ntap (LU.a). The stacks now sit inside the plate,
   and the switch is drawn as two 10 um fingers, which LVS merges.

Coupling in the drawn amplifier and CMFB
   The first amplifier layout carried 785 fF of wiring, and ``connect_b`` ran
   unshielded beside ``outp`` for about 150 um (9.7 fF against 1.0 fF on
   ``outn``). Quiet full-width neighbours, a wider track pitch and the output
   short on the axis of symmetry brought the outputs to 72.0 and 69.5 fF. In
   the CMFB the first track order gave 32.25 mV of settled common-mode error
   on the extracted netlist against 1.73 mV on the schematic, from 3.5 fF and
   4.6 fF of ``cmctl`` to the two refresh lines. Moving ``cmctl`` and the
   refresh plates beside the nmos row and ``refresh_t`` two tracks away gave
   5.74 mV, and 6.62 mV once the preset switches were widened. About ten
   other track orders did not balance both plates.

No operating point with reltol=1e-3 in the block benches
   With ``reltol=1e-3`` in every configuration, ``cmfb_stability`` found no
   operating point at ss_cold (the CI run on a clean clone stopped there), and
   the same deck at ``1e-4`` gave 88.7 degrees. The looser tolerance is now set
   in ``benches/converter.inc`` alone, for the three whole-converter decks,
   and the block benches keep ``1e-4``.

Fewer fingers in the drawn amplifier
   Magic extracts every finger as its own transistor, and the 365 of the drawn
   amplifier took most of the converter benches' time. The kit's models are
   fitted up to 10 um a finger, and wider fingers change the devices. Above
   about 15 um the PMOS threshold rises steeply, so the fold sources drawn as 12
   fingers of 38 um carry 0.11 mA where 38 fingers of 12 um carry 1.29 mA at the
   same bias. The NMOS threshold falls steadily with width, by 46 mV from
   2.84 um to 19 um at L 0.5u, which moves the tail and the sinks away from the
   replica's single fingers. On the schematic at tt, fingers of 25 to 40 um
   left the amplifier with 10 to 12 dB of open-loop gain, and NMOS fingers of
   25 to 35 um alone did the same. The tail, fold sources and sinks therefore
   keep their fingers. The input pair (six of 16.7 um), the NMOS cascodes (three
   of 18 um), and the PMOS cascodes and booster sources (12 um) have fewer, and
   the amplifier extracts to 297 transistors. The lower boosters' outputs sit
   about 44 mV lower, because the wider cascodes have a lower threshold. NMOS
   fingers stay under 19 um, so that the channel end lies within the 20 um of
   LU.b from the row's tap.

CMFB preset too weak at ss_cold
   The first amplification after a preset start was 62.7 mV high at ss_cold
   (extracted blocks, ``cmfb_startup``), and the preloaded and calibration
   starts agreed to 3 uV, so the error was set before the first clock edge.
   The waveforms showed the preset failing before its release at 300 ns.
   ``cmctl`` was still 6.3 mV below ``cmbias`` at 299 ns and settling with a
   time constant near 65 ns, and both outputs sat 74 mV above ``vocm``, because
   ``xs13`` and the output preset gates at L 0.13 um barely conduct near 0.45 V
   and 0.53 V at 1.08 V and -40 C. The sense capacitors therefore started
   80 mV off their balanced charge, the outputs went to 95 mV after release,
   and the first refresh took off only 40 % of it. ``xs13`` is now 1 um at
   L 0.3 um with a 0.6 um dummy, and the output preset gates are at L 0.3 um.
   At 299 ns ``cmctl`` is within 0.1 mV of ``cmbias`` and the outputs 5 mV
   below ``vocm``, and the first amplification is 4.7 mV off at ss_cold.

Settled CMFB error from the refresh edges
   The settled error was 9.45 mV low at ss_cold and 24.5 mV high at ff_hot
   (extracted). Reading the waveforms cycle by cycle separated three parts.

   * ``cmctl`` settles 2.0 to 2.4 mV below ``cmbias`` at every corner (replica
     error), which the CMFB passes to the outputs.
   * The common mode rises by 4.1 mV (ss_cold) to 6.7 mV (ff_hot) from reset
     to amplification, with ``cmctl`` moving by 0.8 mV. The CMFB samples in
     reset and cannot see this rise.
   * The refresh edges left a charge on the refresh plates equivalent to
     +11 mV at ss_cold and -20 mV at ff_hot. At the falling edge of
     ``refresh``, ``refresh_b`` rose before ``refresh_t`` fell, so ``rbp``
     and ``rbn`` joined ``cmctl`` while still on ``cmbias``. In that overlap
     the output-side gates pulled ``rap`` from 0.53 V down to 0.19 V and
     back, and ``cmbias`` dipped by 128 mV at ff_hot. The charge left on
     the plates depended on where each threshold fell on the edges, so its
     sign changed between the corners.

   The plate switches now have their own phases, ``to_cmbias`` and
   ``to_cmctl``, from two NOR gates on a four-inverter chain. The switch that
   releases a plate opens before any output-side gate moves, and the one that
   takes it closes after, so each plate carries only the charge of its own
   two switches and the kick of the output side never reaches it. The
   dummies on the plates were removed, and the ``cmctl`` dummy follows
   ``to_cmbias``. In the layout the plate tracks lie between ``cmctl`` and
   ``cmbias`` with ``vss`` above, and no refresh line crosses them. The
   extracted plates couple 0.32 and 0.26 fF to ``to_cmbias``, the same to
   ``to_cmctl`` and nothing to the other lines. Attempts, with the extracted
   amplifier:

   .. list-table::
      :header-rows: 1

      * - CMFB
        - First, ss_cold
        - Settled, ss_cold
        - First, ff_hot
        - Settled, ff_hot
      * - Before (drawn)
        - 62.8 mV
        - -9.45 mV
        - -1.12 mV
        - 24.5 mV
      * - Ordered phases, plate switches all 0.5 um (schematic)
        - -0.51 mV
        - 2.73 mV
        - 6.07 mV
        - 4.93 mV
      * - ``xs5`` and ``xs6`` at 0.7 um (schematic)
        -
        -
        - 6.44 mV
        - -0.90 mV
      * - The same, drawn
        - -4.16 mV
        - -0.73 mV
        - 0.86 mV
        - 2.49 mV

   With equal switches the settled error at ff_hot was at the limit, because
   the rise into amplification adds to the replica error there. ``xs5`` and
   ``xs6`` are 0.2 um wider than ``xs11`` and ``xs12``, so the plates leave
   ``cmctl`` with a little more channel charge than they bring from
   ``cmbias``. That pulls the common mode down by an amount that grows with
   the gate overdrive, like the rise (5.8 mV at ff_hot on the schematic).

   With the drawn CMFB as it stands (``xs15`` at 0.6 um, below) the extracted
   blocks give, in ``cmfb_startup``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - First, preload
        - First, calibration
        - Settled
        - ``cmfb_phase_margin``
      * - tt
        - 2.56 mV
        - 2.57 mV
        - 0.75 mV
        - 85.4 deg
      * - ss_cold
        - 4.70 mV
        - 4.70 mV
        - 0.75 mV
        - 86.8 deg
      * - ss_hot
        - 6.19 mV
        - 6.15 mV
        - 2.09 mV
        - 86.4 deg
      * - ff_hot
        - 0.70 mV
        - 0.69 mV
        - 1.49 mV
        - 83.6 deg

   The phase margin was 85.0 degrees at tt before the change.

Supply rejection of 38 to 42 dB at 37 MHz
   ``amp_psrr`` on the extracted amplifier gave a worst of 39.8 dB at tt over
   its 10 seeds (R11) against the 46 dB of ``amp_psrr_37mhz``, with 8 dB of
   spread between seeds. Each attempt below was run with ``signoff sim
   --schematic ... amp_psrr --corner tt --samples 10``, the added part an ideal
   capacitor or a moved terminal, so that every seed kept its mismatch draw
   and the seeds compare one by one.

   1. 1.35 pF from ``vbp`` to vdd, so that the folding sources' gates ride on
      the supply above the diode's pole near 30 MHz: no change (worst 38.16
      against 38.54 dB, every seed within 1 dB).
   2. The PMOS boosters' compensation capacitors (``boostpp``, ``boostpn``)
      moved from vss to vdd, so the PMOS cascodes' gates follow their
      sources: worst 44.8 dB, six of ten seeds up by 2 to 12 dB. The boosters
      were the path.
   3. With 2, 0.5 pF from ``vcp`` to vdd, the gate line of every PMOS
      cascode in the boosters, which the starved diode ``xmb3`` cannot pull
      along: worst 48.0 dB. A larger ``vcp`` capacitor gave nothing more, and
      the ``vbp`` capacitor nothing with 2.
   4. With 2 and 3, 0.5 pF from ``vcn`` to vss: worst 46.6 to 47.3 dB over a
      new draw of seeds (0.7 dB), since ``xmb5`` feeds the ``vcn`` diode from
      the lagging ``vbp``.

   2, 3 and 4 were drawn (``xcbpp``, ``xcbpn`` to vdd; ``xcvcp1``,
   ``xcvcp2``; ``xcvcn1``, ``xcvcn2``; each added capacitor a 12.9 um plate).
   On the extracted amplifier at tt ``amp_psrr_37mhz`` came to 45.58 dB with
   2 and 3 and to 46.01 dB with 2, 3 and 4 (worst of 10 seeds, ``signoff
   sim``), and the booster margins (64.7 degrees at tt, 64.0 at ff_hot) did
   not move. But with 3, ``cmfb_stability`` of ``signoff/cmfb.toml`` (extracted
   CMFB, schematic amplifier) found no operating point at ss_cold, and with 2
   and 4 alone at tt and one more corner, while the same benches in the other
   configurations converged (see the next note). 3 and 4 are taken back, and
   only 2 stays. ``amp_psrr_37mhz`` stays open at the figure of the amplifier
   with 2 alone.

Operating point of the block benches
   A NOR gate with two pmos in series leaves its middle node floating when
   both inputs are high, and ``cmfb_stability`` then found no operating point
   at tt. The NOR gates now take their pmos source from the earlier inverter
   (``early_t`` for ``to_cmbias``, ``early_b`` for ``to_cmctl``), which is
   high exactly when the gate may rise, so every node is driven in both steady
   states. ``signoff/cmfb.toml``, whose ``cmfb_stability`` runs the schematic
   amplifier, still found none at tt and ss_hot. The same deck converged with
   the comparator taken out, or with a nodeset on the comparator's output
   latch (``q`` and ``qb``). Small changes in the CMFB that do not touch the
   operating point (the length of the preset gates, the width of a dummy, the
   output preset gates as one device of two fingers) made it converge at some
   corners and fail at others. The comparator's NOR latch has two stable states and
   none is preferred in DC, so the gmin and source stepping of these
   benches can fail after a change anywhere in the deck.
   ``xs15`` is now 0.6 um in place of 0.5 um, and with it an operating
   point of every block bench that holds the comparator converged at every
   corner in both configurations without the transient fallback. That
   settles the present layout only. A defined latch state in DC, in the
   comparator or its benches, would remove the hazard.

   It came back with the amplifier's bypass capacitors on vcp and vcn (previous
   note). With the vcp capacitors the schematic ``amp_stability`` of
   ``signoff/residue_amp.toml`` found no operating point at ss_cold, and the
   transient fallback stopped on a too small step. A ``.nodeset`` on the idle
   comparator's latch (``q`` high, ``qb`` low) in the six block benches that
   hold it mended that run; with ``q`` low it lost ``cmfb_stability`` of
   ``signoff/cmfb.toml`` at ss_cold instead. That ``cmfb_stability`` (extracted
   CMFB, schematic amplifier) then failed at ss_cold with any latch setting and
   with none, converged with nodesets on vcp, vcn, vbp and the latch together,
   and with the vcp capacitors gone still failed at tt and one more corner with
   the vcn capacitors. More Newton iterations or gmin and source steps did not
   help. Capacitors add no DC path, so the operating point of these benches
   depends on the Newton path, not on the circuit. With the booster capacitors
   on vdd alone, every configuration converges at every corner with and without
   the latch nodeset, and the nodesets are taken back. The comparator still has
   no preferred state in DC.

Calibration frame racing the top-plate switches
   A calibration frame moved the forced code on the edge where ``sample_top``
   fell. With ``sample`` low the coarse bottom plates already sit on the
   references, so the bit drivers moved them while the top-plate switches
   were still opening, and the level-15 residue depended on which driver chain
   won. Level 16 is the sampling pattern and does not move. The word came out
   high by about half the level-15 error, and every code carried that fraction
   of its residue. ``calibrate_dc`` did not show it, because its four inputs
   had fine codes near mid-range. It now also converts 380 and 700 (+12.5 LSB
   from the cell's centre) and inputs 2.5 LSB inside the thresholds at 224 and
   800. Before the repair that bench gave a word of 321 at ss_hot and read 378,
   698, 219 and 804 for them, 2 LSB each with the sign of the residue (R20).
   At ff, 1.08 V, 85 C with best-case passives the word was 372 and the worst
   error 4 LSB (R22).

   The frame now opens the top plates at cycle 2 with nothing else moving,
   moves the forced code and the dummy step at cycle 3 under reset, and
   releases reset at cycle 4, where no bottom plate moves. The fine window
   shifts by one cycle and the seventh decision is added to the sum straight
   from ``decision`` at the frame's last edge, so the frame stays 16 cycles
   and ``cal_done`` still rises 138 cycles after reset release. The words are
   270, 265, 267 and 271 at tt, ss_cold, ss_hot and ff_hot, and every one of
   the eight inputs converts within 1 LSB at every corner (R21). At ff,
   1.08 V, 85 C with best-case passives the word is 270 and the worst error
   1 LSB (R23). ``W_RESET`` follows the tt word.

   A copy of ``calibrate_dc`` at tt on the mended frame, with the amplifier
   output saved and two more inputs at the centres of codes 511 and 512
   (residues of +15.5 and -15.5 LSB with ``D1`` = 15 and 16, the frames'
   levels), read the differential output where ``track`` falls (R25). The
   frames gave +0.367 to +0.371 V at level 15 and -0.371 to -0.375 V at level
   16, 23.20 mV per LSB of residue. The two conversions gave +0.3452 and
   -0.3473 V, 22.34 mV per LSB, so the conversions amplify 3.8 % less than the
   frames near mid-scale, about 0.6 LSB at the ends of the residue range, and
   the two inputs read 510 and 513. A conversion still releases reset on the
   edge where the dummy step moves, and bit 0 too when ``D1`` is even (DR41),
   which the frame no longer does. That order is the likeliest cause, but it
   was not isolated (``frame_conversion_gain`` in ``signoff/pending``).

Supply current through the bias pin
   The board drives ``ibias`` with 20 uA from vdd, with 1 Mohm and 1 pF from
   vdd to the pin. At 10 MHz that 1 pF injects supply current into the pin,
   and the bias diode passed it to every mirror gate of the amplifier, so all
   bias currents moved with the supply and each seed's mismatch turned them
   into a differential output. The block benches hung the source on ground,
   where the worst of ten seeds was above 48 dB (R19). With the source on vdd,
   as in the converter harness, ``amp_psrr`` gave 33.6 dB at ff_hot and
   36.2 dB at tt on the extracted amplifier (R24).

   We put an RC low-pass between the diode and the mirror gates. On the
   schematic with ideal parts, 40 kohm and 1 pF gave 44.3 dB worst at ff_hot,
   40 kohm and 2 pF 45.9 dB, and 40 kohm and 100 pF 50.6 dB, where paths around the
   filter set the floor. The built filter is 50 kohm of rppd in eight
   segments and 2 pF of MIM in six plates. rhigh was dropped because its
   spread and -2300 ppm/K more than double tau from ff_hot to ss_cold.

   The filter alone starved the first calibration frames. The mirror gates
   add 1 to 1.6 pF, so tau reaches about 200 ns at ss_cold, and the frames
   start 100 ns after the supply ramp. The whole converter on the schematic
   at ss_cold gave a word of 244 and a DC error of 3 LSB, against 279 and
   1 LSB without the filter. An ideal bypass held until reset release gave
   279 and 1 LSB again (R26). The amplifier now has a ``preset`` port, and
   the NMOS switch ``xmbf`` shorts the filter while the controller holds
   ``preset`` high, until the first clock edge after reset release. The line
   reaches the switch through two inverters of the amplifier's own. With a
   2 um switch ``amp_psrr`` gave 45.5 dB worst of 40 seeds, at ff_hot, on the
   extracted amplifier (R28).

   The switch conducts only once vdd clears the pin by a threshold, near
   0.95 V at ss_cold, late in the 200 ns ramp. At 2 um wide it brought the
   mirror gates within 1 mV of the pin only at 235 ns, and the amplifier's
   output common mode then jumped by about 120 mV near 270 ns, across the
   CMFB's release at 300 ns. ``cmfb_startup`` read 76.6 and 77.4 mV at ss_cold
   against 20 mV. With an ideal bypass from time zero it read -11.7 mV at the
   same instant, and with the switch 8 um wide the bump ends before the
   release and the rows hold at every corner (R30). The extracted amplifier with the
   8 um switch gives words of 270, 263, 267 and 271, and every DC input
   converts within 1 LSB at every corner (R27).

   Four benches lost their numerics on the way.
   ``amp_range`` stopped on a too small time step at tt and ss_hot while the
   comparator's output latch resolved from its DC midpoint, and now starts the
   latch resolved with a ``.nodeset`` (R29). Steps of at most 0.2 ns mended tt
   but not ss_hot. ``amp_psrr`` lost its operating point for up to three seeds
   at ss_cold with a 1 Tohm shunt on every node and for one at ff_hot with
   100 Gohm, and finds it with 10 Gohm (R28). With the 8 um switch, ``calibrate_dc``
   and ``supply_ripple`` stopped on a too small time step at 461 and 782 ns
   at ss_cold. Switches of 6 and 10 um moved the stop in ``supply_ripple`` to
   194 ns and left it at 782 ns, while steps of at most 0.4 ns let both
   decks finish, with the word of 263 and a spread of 0 LSB (R31).

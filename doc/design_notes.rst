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

Design failures
---------------

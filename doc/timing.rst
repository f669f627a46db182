Conversion timing and control lines
===================================

The controller runs on the 100 MHz bench clock. Every control line changes just
after a rising edge and holds for the whole cycle. The comparator evaluates while
the clock is low and its ``enable`` line is high, so the DAC gets the first 5 ns of
a cycle to settle and the comparator the last 5 ns. The controller reads
``decision`` at the next rising edge.

Codes and signs
---------------

* ``D1`` (0 to 31) rises with the differential input ``vinp - vinn``.
* ``D2`` (0 to 127, in half fine steps) rises with the amplified residue
  ``outp - outn``.
* ``decision`` is high when the selected pair's positive input is the higher one.
  ``adc_core`` ties the coarse pair as ``coarsep = topn`` and ``coarsen = topp``,
  so for both stages a high decision keeps the bit under trial.
* The residue amplifier is inverting from its top-plate inputs. With
  ``Cf`` from ``outp`` to ``topp`` and from ``outn`` to ``topn``, the
  differential output is ``+16`` times the residue ``vin - DAC1``.

The input in LSB about mid-scale (1 LSB = 1.6 V / 1024) is

.. code-block:: none

   vin / LSB = 32 (D1 - 15.5) + 256 (D2 / 2 - 31.75 - k / 8) / W

and the output code is ``32 D1 + 16 + floor(32 (4 D2 - 254 - k) / W)``,
clamped to 0 to 1023, where ``k`` is the dither position in eighth fine steps
(zero in normal conversions) and ``W`` the gain word in eighth fine steps.

Coarse DAC
----------

Each side holds 16, 8, 4, 2 and 1 units and a 1-unit dummy (``Cu1`` = 40 fF).

=============== ==================================================================
Line            Meaning when high
=============== ==================================================================
``sample``      bottom plates on ``vinp`` / ``vinn`` through the TGs
``sample_top``  top plates on ``vcm``
``code4..0``    bit ``i`` on: P bottom plate on ``vrefp``, N on ``vrefn``;
                off: P on ``vrefn``, N on ``vrefp``
``dummy_step``  dummy N bottom plate moves from ``vrefp`` to ``vrefn``
                (the P side stays on ``vrefn``), adding half a coarse step
=============== ==================================================================

``sample`` and ``sample_top`` fall on the same edge. The coarse DAC's own drivers
open the top-plate switches first and only then move the bottom plates from the
TGs to the references (break before make).

Fine DAC
--------

Each side holds 16, 8, 4, 2, 1 and 0.5 units switched on both sides, a 0.5-unit
capacitor ``h`` switched on the P side alone for the seventh decision, and two
dither capacitors of one eighth unit (``Cu2`` = 16 fF). Its top plates
(``finep``, ``finen``) track ``outp`` / ``outn`` while ``track`` is high.

=================== ===============================================================
Line                Meaning when high
=================== ===============================================================
``track``           top plates on the amplifier outputs
``fcode6..1``       bit on: P bottom plate on ``vrefn``, N on ``vrefp`` (the bit
                    subtracts from the held residue); off: the reverse
``fcode0``          ``h`` P bottom plate on ``vrefn`` (off: ``vrefp``); ``h`` N
                    bottom plate stays on ``vrefn``
``dither_p1..0``    dither capacitor P bottom plate on ``vrefp`` (off: ``vrefn``)
``dither_n1..0``    dither capacitor N bottom plate on ``vrefn`` (off: ``vrefp``)
=================== ===============================================================

The tracking pattern is ``fcode = 1000000``, the first trial, so the first fine
decision compares the held residue with zero and needs no switching. Dither
position ``k`` sets ``dither_p = 00, 01, 01, 11`` and ``dither_n = 00, 00, 01,
01`` for ``k = 0, 1, 2, 3``; one side of one capacitor moves the held value by
one eighth of a fine step. The fine DAC's drivers hold the dither move until the
track switches are open.

Comparator, amplifier and CMFB
------------------------------

============ ==========================================================================================
Line         Meaning when high
============ ==========================================================================================
``enable``   the comparator evaluates while the clock is low
``select``   coarse pair (``coarsep``, ``coarsen``) switched onto the latch; low: fine pair
``reset``    amplifier in reset: ``Cf`` discharged, outputs held at common mode
``connect``  amplifier inputs on the top plates and ``Cf`` in the loop
``refresh``  CMFB refresh capacitors on ``vocm`` and ``cmbias``
``preset``   CMFB held at its balance point and the amplifier's bias filter bypassed, during reset only
============ ==========================================================================================

Normal conversion (20 cycles)
-----------------------------

========== ====== ========== ============== ========== ======== ========= ========= ======= ========================
Cycle      sample sample_top code4..0       dummy_step enable   select    reset     connect track   fcode
========== ====== ========== ============== ========== ======== ========= ========= ======= ========================
0 to 3     1      1          10000          0          1        0         1         0       0       fine bits 3 to 0 of the previous sample
4, 5       1      1          10000          0          0        0         1         0       0       final code, held
6          0      0          10000 (trial)  0          0        1         1         0       0       final code, held
7 to 11    0      0          SAR            0          1        1         1         0       0       final code, held
12         0      0          D1             1          0        1         0         0       0       final code, held
13 to 16   0      0          D1             1          0        0         0         1       1       1000000
17         0      0          D1             1          1        0         0         1       0       1000000 (bit 6 trial)
18, 19     0      0          D1             1          1        0         1         0       0       fine bits 5, 4
========== ====== ========== ============== ========== ======== ========= ========= ======= ========================

``refresh`` is high in cycles 0 to 5. The comparator evaluates the coarse bits 4
to 0 in cycles 7 to 11 and the fine bits 6 to 0 in cycles 17, 18, 19 and 0 to 3 of
the next conversion. The amplifier is reset in cycle 18, one cycle after the fine
top plates are released in cycle 17, never on the same edge. ``D2`` is known at the
start of cycle 4, and ``data`` changes at that edge.

Calibration frame (16 cycles)
-----------------------------

Calibration keeps ``sample`` low, so the TGs stay open and the top plates sample
``vcm`` with the bottom plates on the pattern ``10000``, whose differential weight
is zero. The input is thereby shorted without loading the driver.

========== ========== ============== ========== ====== ======== ========= ======= ======= =========
Cycle      sample_top code4..0       dummy_step select reset    connect   track   enable  refresh
========== ========== ============== ========== ====== ======== ========= ======= ======= =========
0, 1       1          10000          0          0      1        0         0       0       1
2          0          10000          0          1      1        0         0       0       0
3          0          15 or 16       1          1      1        0         0       0       0
4          0          15 or 16       1          1      0        0         0       0       0
5 to 8     0          15 or 16       1          0      0        1         1       0       0
9          0          15 or 16       1          0      0        1         0       1       0
10 to 15   0          15 or 16       1          0      1        0         0       1       0
========== ========== ============== ========== ====== ======== ========= ======= ======= =========

The top plates open at the start of cycle 2 and nothing else moves on that edge.
The forced code and the dummy step follow at the start of cycle 3 with the
amplifier still in reset, and reset is released at the start of cycle 4, where no
bottom plate moves. A bottom plate that moves while the top-plate switches are
still opening leaves a residue that depends on which driver chain is faster, and
the frame would then measure a gain that conversions never see. The coarse pair is
selected from cycle 2 until ``connect`` rises, with ``enable`` low, as in a
conversion. Amplification in cycles 5 to 9 has the conversion's length, the fine
top plates are released at the start of cycle 9, and the fine decisions are taken
in cycles 9 to 15, the last one at the edge that ends the frame.

Frames run with ``D1`` = 15, 16, 16, 15, 15, 16, 16, 15 and dither positions
``k`` = 0, 0, 1, 1, 2, 2, 3, 3, so each level is converted once at each position
and a linear drift of the common mode cancels. Then

.. code-block:: none

   W = sum of D2 at D1 = 15  -  sum of D2 at D1 = 16

and a serial divider forms ``R = 2^18 / W`` in at most 16 cycles. Eight frames and
the divider take at most 144 cycles (7.2 conversion periods).

Controller
==========

``rtl/adc_controller.sv`` sequences the converter, combines the two codes and
measures the inter-stage gain. It is one clock domain on ``clk`` with an
asynchronous active-low reset, and every control line leaves a flip-flop. We
decode the lines from the next state and register them, so they change only at
rising edges and cannot glitch into the analog blocks. The line timing is the one
in ``doc/timing.rst``. This note gives the registers, the arithmetic, the
calibration sequence and the cosimulation interface.

Registers
---------

================= ====== ==================================================================
Register          Bits   Contents
================= ====== ==================================================================
``mode``          2      start (held in reset), calibrate, convert
``cycle``         5      cycle of the conversion (0 to 19) or of the frame (0 to 15)
``frame``         3      calibration frame; bits 2..1 are the dither position ``k``
``fine_pending``  1      the previous sample still has fine decisions in cycles 0 to 3
``lines``         13     registered control lines other than the codes
``code``          5      coarse SAR register, drives ``code4..0``
``fcode``         7      fine SAR register, drives ``fcode6..0``
``sample_d1``     5      D1 of the sample whose fine SAR ends in the next conversion
``word_sum``      11     signed calibration sum
``divisor``       9      gain word handed to the divider
``remainder``     9      divider partial remainder
``reciprocal``    17     ``floor(2^23 / W)``
``divider_count`` 4      divider cycles left
================= ====== ==================================================================

The outputs ``data``, ``d1``, ``d2``, ``over_range``, ``valid``, ``cal_done``,
``gain_word`` and ``word_error`` are registers as well.

Conversion
----------

A conversion is 20 cycles. The coarse SAR takes its decisions at the edges that
end cycles 7 to 11, and ``code`` then holds D1 until cycle 19. At the end of cycle
19 D1 is copied to ``sample_d1`` and ``code`` returns to ``10000``. The fine SAR
decides at the ends of cycles 17, 18 and 19 and of cycles 0 to 3 of the next
conversion. ``fcode`` and the dither lines then hold the final code until the end
of cycle 12 and return to ``1000000`` for tracking in cycle 13, so the fine top
plates, which are the gates of the comparator's fine pair, carry only the small
SAR remainder while the coarse pair decides (DR14). In a calibration frame the
code is held likewise until the end of frame cycle 3, and tracking starts in
cycle 5. Both SARs keep the bit under trial when ``decision`` is high.

``preset`` is high while ``rst_n`` is low and falls at the first clock edge after
reset release. The CMFB starts from its balance point at that edge, so every
amplification after reset, with or without a preloaded word, starts with the
common mode near ``vocm``. The same line shorts the residue amplifier's bias
filter, so the mirror gates follow the bias pin through the supply ramp and the
first calibration frame runs on a settled bias. ``valid`` stays low through reset, the calibration
frames and the divider.

The first conversion after reset or calibration has no pending sample, so
``enable`` stays low in its cycles 0 to 3 and ``fcode`` stays at ``1000000``.

Code combination
----------------

The output code is ``32 D1 + 16 + floor(32 (4 D2 - 254) / W)``, clamped to 0 to
1023. We form it as

.. code-block:: none

   data = clamp(32 D1 + 16 + ((4 D2 - 254) R + 256) >>> 18)
   R    = floor(2^23 / W)

and this equals the exact formula for every D2 in 0 to 127 and every W in 128 to
511. The error of ``R`` moves the product by less than 257
counts, and the bias of 256 keeps that shift inside the 513 counts (2^18 / 511)
by which any non-integer quotient stays away from the next integer. A 12-bit
``floor(2^18 / W)`` with a shift of 13 stays within 0.031 LSB of the exact value
but lands one code off for about 1 % of all (D2, W) pairs, so we carry five more
bits. ``floor(2^18 / W)`` is ``reciprocal[16:5]``.

The last fine decision arrives late in cycle 3. During cycle 3 we compute the
code for both values of the last bit from registers (``fcode[6:1]``,
``sample_d1``, ``reciprocal``), and ``decision`` only selects one of them at the
edge that starts cycle 4. ``data``, ``d1``, ``d2`` and ``over_range`` change on
that edge. ``over_range`` is set when D2 is 0 or 127, and ``valid`` is set with
the first data after the divider has ended.

Calibration
-----------

After every reset release the controller reads ``preload`` and ``cal_skip`` at
the first rising edge, so both must be held until that edge:

* with both low it runs the eight calibration frames and then divides the
  measured word;
* with ``preload`` high it runs no frames and divides ``word_in``;
* with ``cal_skip`` high (and ``preload`` low) it runs no frames and divides
  ``W_RESET``.

In the frames ``code`` takes the forced level at the end of frame cycle 2, one
edge after the top plates open and one edge before reset is released. The
dither lines take position ``k`` on the edge where ``track`` falls (frame cycle 9)
and return to zero at the next frame, since the fine DAC's drivers hold the move
until its track switches are open. The seventh fine decision of a frame arrives at
the edge that ends frame cycle 15. As in the code combination, both sums are
formed during that cycle and ``decision`` selects one, so the final fine code is
added to ``word_sum`` for level 15 and subtracted for level 16 at that edge, and
the sum after frame 7 is W in eighth steps.

The divider is a restoring divider of 2^23 by W. It starts from a remainder of 32
and brings down two zero bits a cycle for nine cycles. A word outside 128 to 511
(zero and negative included) sets ``word_error``, and ``W_RESET`` is divided
instead, so the divisor is never zero. ``gain_word`` shows the word in use. Note
that conversions start together with the divider, because no data is formed
before cycle 4 of the second conversion.

================================= ==================== ===============
Event (rising edges after reset)  Calibration          Preload or skip
================================= ==================== ===============
frames                            1 to 128             none
divider loaded, conversion 1 open 129                  1
``cal_done`` rises                138                  10
first ``data`` and ``valid``      153                  25
================================= ==================== ===============

``cal_done`` thus rises 138 cycles after reset release, against the 144 allowed.
A ``cal_request`` pulse in normal operation is latched and taken at the end of
cycle 3 of a conversion once the divider is idle. The previous sample still gets
its data on that edge, the sample being tracked is dropped, and ``valid`` and
``cal_done`` stay low until the new divider has ended and a new sample has data.

``W_RESET`` defaults to 270, the word that calibration measures at tt, and must
lie in 128 to 511. Elaboration stops otherwise.

Cosimulation interface
----------------------

``rtl/adc_cosim.sv`` wraps the controller for ngspice ``d_cosim``. ``vlnggen``
takes the ports in the order of Verilator's model header, which groups them by
width class and only then by declaration. The shim that it compiles in tests
output bits with a 32-bit mask, and a 64-bit port mirrors bits 32 and up onto
bits 0 and up. We therefore use one 16-bit input vector and split the 62-bit
output word into two ports of the 32-bit class, ``outputs_lower`` (word bits 31
to 0) and ``outputs_upper`` (word bits 61 to 32), which keep their declaration
order. ``d_cosim`` lists every vector from its most significant bit down.

=========== ================ ===========
Input bit   Signal           ``d_cosim``
                             input pin
=========== ================ ===========
0           ``clk``          15
1           ``rst_n``        14
2           ``decision``     13
3           ``preload``      12
4           ``cal_request``  11
5           ``cal_skip``     10
6 to 15     ``word_in0..9``  9 to 0
=========== ================ ===========

=========== ================== ===========
Output bit  Signal             ``d_cosim``
                               output pin
=========== ================== ===========
0           ``sample``         31
1           ``sample_top``     30
2 to 6      ``code0..4``       29 to 25
7           ``dummy_step``     24
8           ``enable``         23
9           ``select``         22
10          ``reset``          21
11          ``connect``        20
12          ``refresh``        19
13          ``track``          18
14 to 20    ``fcode0..6``      17 to 11
21, 22      ``dither_p0..1``   10, 9
23, 24      ``dither_n0..1``   8, 7
25 to 31    ``data0..6``       6 to 0
32 to 34    ``data7..9``       61 to 59
35          ``valid``          58
36          ``cal_done``       57
37 to 46    ``gain_word0..9``  56 to 47
47          ``over_range``     46
48          ``word_error``     45
49 to 53    ``d1_0..4``        44 to 40
54 to 60    ``d2_0..6``        39 to 33
61          ``preset``         32
=========== ================== ===========

The instance in ``tests/cases/cosim_smoke.sp`` is written out in this order and
can be copied. ``make cosim`` builds ``build/cosim/adc_cosim.so`` with
``ngspice vlnggen`` in its own folder. ``vlnggen`` names the library after the
first argument ending in ``.v``, so the wrapper is passed through a ``.v`` link.

In ``d_cosim`` the model evaluates when an input event arrives and posts its
outputs after the model's ``delay`` parameter. With ``adc_bridge`` delays of
10 ps, ``delay=200p`` and 100 ps ``dac_bridge`` edges, an output crosses half
supply 280 ps after the clock does (about 20 ps of this is the time step at the
crossing). ``decision`` is taken as it was just before the clock edge. In the
smoke run, transitions 10 ps or more on either side of an edge fall on the
expected side, while transitions within a few picoseconds of the edge can land in
the same time step as the clock and be taken with it.

Verification
------------

``make test-rtl`` runs ``tests/rtl/tb_adc_controller.sv`` in Icarus. A behavioural
converter in the testbench answers the comparator from the control lines, with a
real-valued gain word and a coarse comparator offset of plus or minus 6 LSB. The testbench
checks every line against the tables of ``doc/timing.rst`` in every cycle, the
reset and track order (DR6), that no bottom plate moves in a frame on the edge
where the top plates open or reset is released, the frame order and dither
positions (DR13), the calibration sum and reciprocal against the model (DR8),
``cal_done`` within 144 cycles (DR7), preload without frames (DR9),
``cal_skip``, a request during conversion, bad words (0, 100, 600 preloaded, and calibrations that give W = 0
and W < 0), unknown outputs, and the code combination against the exact formula
for W from 128 to 511. A ramp over full scale in steps of about 0.25 LSB gives
the following error after calibration (DR1).

============================= ========= =========================
Fine-path gain (W true)       W stored  Ramp error (LSB rms)
============================= ========= =========================
1.0 (256.0)                   256       0.289
0.95 (269.5)                  269       0.318
0.9 (284.4)                   285       0.320
0.85 (301.2)                  301       0.313
typical (270.4)               271       0.317
============================= ========= =========================

Note that words below 256 give a coarser fine grid. The same ramp gives 0.328 LSB
rms at W = 240 and 0.337 LSB rms at W = 218.

``make cosim-smoke`` runs ``tests/cases/cosim_smoke.sp``, which drives the
library through the bridges, checks 22 line changes against their edges, the
sampling of ``decision``, ``cal_done``, the gain word and the first data. It takes
about 3 s of CPU time. ``make -f rtl/rtl.mk lint-rtl`` runs Verilator lint with
``-Wall`` and a Yosys synthesis that fails on any latch.

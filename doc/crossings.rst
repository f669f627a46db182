Corner crossings
================

The signed-off corners put slow transistors with low supply and fast ones
with high supply. We also run the shortest bench of each block once at the
crossings that the supply range (1.08 to 1.32 V), the temperature range (-40
to 85 C) and the passive corners allow, outside CI, with ``make crossings``.
The crossings are defined in ``benches/crossings.toml``:

============== ======= ======= ====== ==========
Crossing       Process Supply  Temp   Passives
============== ======= ======= ====== ==========
ss_cold_high   ss      1.32 V  -40 C  wcs
ff_hot_low     ff      1.08 V  85 C   bcs
ff_cold_low    ff      1.08 V  -40 C  bcs
tt_wcs         tt      1.2 V   27 C   wcs
tt_bcs         tt      1.2 V   27 C   bcs
ff_wcs         ff      1.32 V  85 C   wcs
ss_bcs         ss      1.08 V  85 C   bcs
============== ======= ======= ====== ==========

The benches are ``tg_tracking`` (coarse DAC), ``comparator_speed``
(comparator), ``amp_step`` (residue amplifier, which also loads it with the fine
DAC and the CMFB) and ``cmfb_stability`` (CMFB). The fine DAC has no bench of
its own, so it is exercised at the crossings only as the amplifier's load, and
the whole converter was not run at any crossing.

Results
-------

The table below is written by ``make crossings`` (``timber_twostep/crossings.py``),
run on 2026-12-21 at commit 712a523 (the circuit of the CI run R19), with the
decoupling block, the amplifier's PMOS booster capacitors on vdd and the 67 mV
step of ``amp_step``. The residue amplifier and the CMFB are their extracted
netlists, the other blocks schematics (``signoff sim`` names them; its status
words say "on the schematic" for every row of a ``signoff sim`` run). Every row
was met. An earlier run at commit 9c03515, with the 66.5 mV step, gave no
``amp_settling`` figure at all: at ff_cold_low the output step ended at
0.599 V, under the 0.6 V that the deck requires, and the deck stopped. The
6.26 ns that the circuit of commit cdf5e98 gave at ff_wcs is now 25.8 ns.

.. include:: crossings_table.rst

Mismatch
--------

``make mismatch`` runs ``calibrate_dc`` at tt with two fixed mismatch seeds.
It ran once at commit cdc4a79 (extracted amplifier and CMFB, decoupling
block), beside the nominal run:

=========== ================= ========== ============= =========
Run         Codes             dc_error   coarse_misses Gain word
=========== ================= ========== ============= =========
nominal     40, 360, 660, 980 0 LSB      0             298
seed 1      41, 361, 661, 981 1 LSB      0             297
seed 2      39, 359, 658, 978 2 LSB      0             300
=========== ================= ========== ============= =========

Every coarse code is the ideal one with both seeds. The errors are an offset
common to the four inputs (one and about one and a half LSB), which the
converter does not remove. Both seeds meet ``dc_accuracy`` (at most 2 LSB),
the second one at its limit.

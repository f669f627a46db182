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
run once on 2026-12-21 at commit cdf5e98, the commit of the CI run R5. Every
figure comes from the schematic. Every row was met. The ``amp_settling`` figure
of 6.26 ns at ff_wcs is far below the others (17.7 to 36.5 ns), and its waveform
has not been read, so it may come from a settling measure that triggered
early.

.. include:: crossings_table.rst

Runs outside CI
===============

These runs are too long for CI or use corners that the specification's ranges allow but the
locked corners leave out. Each was made on 2026-12-24 from this tree, with the comparator and
``vcm_bias`` extracted from their layouts and the other leaves as schematics. Their configuration
is ``benches/crossings.toml`` (the crossings and the steady-state deck) or
``signoff/phomlesar.toml`` (``make corners``).

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench at three crossings: fast transistors at 125 C
and 1.62 V (ff_hot_low), slow transistors at -40 C and 1.62 V with low resistors and capacitors
(ss_cold_lowrc), and fast transistors at 125 C and 1.98 V with high resistors and capacitors
(ff_hot_highrc). Slow and cold is the locked corner ss_cold. The limits are those of the rows
that the same benches feed in CI.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - tracking error, plus and minus full scale
     - at most 0.1 LSB
     - 0.0114 LSB
     - 0.0011 LSB
     - 0.0009 LSB
   * - thin-oxide stress at the sampling nets
     - at most 1.98 V
     - 1.55 V
     - 1.54 V
     - 1.51 V
   * - boosted gate drive
     - at least 0.85 VDDA
     - 1.413 V (0.87 VDDA)
     - 1.443 V (0.89 VDDA)
     - 1.779 V (0.90 VDDA)
   * - top-plate switch resistance
     - at most 190 ohm
     - 66 ohm
     - 58 ohm
     - 48 ohm
   * - top-plate gain G
     - at least 0.99
     - 0.9958
     - 0.9953
     - 0.9971
   * - comparator noise sigma
     - 0.7 to 1.5 mV
     - 1.01 mV
     - 1.25 mV
     - 0.98 mV
   * - VCM
     - 0.65 to 0.9 V
     - 0.747 V
     - 0.895 V
     - 0.719 V
   * - comparator decision at 1.4 mV
     - at most 10 ns
     - 3.20 ns
     - 4.35 ns
     - 3.31 ns
   * - comparator node stress
     - at most 1.98 V
     - 1.74 V
     - 1.74 V
     - 2.12 V
   * - reset length after power-up
     - at most 320 cycles
     - 28
     - 195
     - 44

Every block works at the three crossings. The node stress at ff_hot_highrc misses its row as it
does at ff_cold and ff_hot, with VDDA at 1.98 V, and stays on the pending list. VCM at
ss_cold_lowrc lies at the top of its range, because the low resistor corner raises the replica
current, and the comparator noise is highest there, 1.25 mV against 1.5 mV. The first crossing
run found the boosted gate drive at 0.84 VDDA at ff_hot_low, which led to the 4 pF bootstrap
capacitor (Design failures). The table is from the run after that change.

Steady state
------------

STEADY_SECTION

Corners with mismatch
---------------------

CORNERS_SECTION

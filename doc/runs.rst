Runs outside CI
===============

These runs are too long for CI or use corners that the specification's ranges allow but the
locked corners leave out. The crossings, the steady state, the CDAC mismatch samples and the
power over a sine were made on 2026-12-25 from this tree with every leaf extracted from its
layout. The converter at the corners with the comparator offset samples (``make corners``) was
made before the CDAC, the drivers and the bootstrapped switch were drawn, with only the
comparator and ``vcm_bias`` extracted. Their configuration is ``benches/crossings.toml`` (the
crossings and the steady-state deck), ``signoff/dac.toml`` (the CDAC samples) or
``signoff/phomlesar.toml`` (the rest).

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
     - 0.0104 LSB
     - 0.0015 LSB
     - 0.0010 LSB
   * - thin-oxide stress at the sampling nets
     - at most 1.98 V
     - 1.47 V
     - 1.57 V
     - 1.46 V
   * - boosted gate drive
     - at least 0.85 VDDA
     - 1.408 V (0.869 VDDA)
     - 1.436 V (0.886 VDDA)
     - 1.774 V (0.896 VDDA)
   * - MSB trial settling, 13 ns
     - at most 0.1 LSB
     - 0.0004 LSB
     - 0.0026 LSB
     - 0.0004 LSB
   * - top-plate switch resistance
     - at most 190 ohm
     - 69 ohm
     - 66 ohm
     - 48 ohm
   * - differential top-plate gain G
     - at least 0.99
     - 0.99071
     - 0.99066
     - 0.99343
   * - comparator noise sigma
     - 0.7 to 1.5 mV
     - 1.28 mV
     - 0.81 mV
     - 1.27 mV
   * - VCM
     - 0.65 to 0.9 V (architecture)
     - 0.829 V
     - 0.931 V
     - 0.791 V
   * - comparator decision at 1.4 mV
     - at most 10 ns
     - 5.42 ns
     - 5.33 ns
     - 6.93 ns
   * - comparator node stress
     - at most 1.98 V
     - 1.74 V
     - 1.73 V
     - 2.13 V
   * - reset length after power-up
     - at most 320 cycles
     - 77
     - 253
     - 101

Every block meets its rows at the three crossings except the node stress at ff_hot_highrc, which
misses as it does at ff_cold and ff_hot, with VDDA at 1.98 V, and stays on the pending list. VCM
at ss_cold_lowrc is 0.931 V, 31 mV over the top of the range that the architecture gives it,
because the low resistor corner raises the replica current and the 0.6/0.6 um replica, at about a
fifth of the former W/L, needs a higher gate voltage for it. No row holds the VCM level, and at
that crossing the comparator noise (0.81 mV), its decision (5.33 ns), the top-plate switch and the
reset length (253 cycles) all meet their rows, so the excess is listed here and in the design
review rather than mended. The differential top-plate gain keeps only 0.0007 above its limit at
ss_cold_lowrc and ff_hot_low, as at ff_cold and ff_hot, the corners with low capacitors, where the
MIM units are smallest against the wiring. The table is from ``make crossings`` of 2026-12-25
with every leaf extracted (1 min 39 s of wall time on 8 cores). An earlier run on the redrawn
core stopped at ss_cold_lowrc without a reset length, because the top plates still crept at the
end of the 16 us power-up run (Design failures, top plates slow to reach VCM after the replica
was resized), and the first crossing run of all found the boosted gate drive at 0.84 VDDA at
ff_hot_low, which led to the 4 pF bootstrap capacitor.

Steady state
------------

``make steady`` runs ``benches/steady.sp`` at tt and ss_cold with the input at 1.3024 V
(``signoff sim benches/crossings.toml steady --corner tt,ss_cold --at vdiff=1.3024``): twelve
conversions in a row after reset, each printing its code and its held common mode against VCM at
rest. With every leaf extracted the run took 16 min 40 s of wall time for both corners, against
9 min 57 s with only the comparator and ``vcm_bias`` extracted, part of it beside other runs.

.. list-table::
   :header-rows: 1

   * - frame
     - 1
     - 2
     - 3
     - 4
     - 6
     - 8
     - 10
     - 12
   * - tt, held common mode, mV
     - -1.04
     - -0.29
     - 0.28
     - 0.73
     - 1.34
     - 1.70
     - 1.91
     - 2.05
   * - ss_cold, held common mode, mV
     - -0.70
     - -0.44
     - -0.24
     - -0.08
     - 0.15
     - 0.29
     - 0.39
     - 0.44

Every frame gave code 988 at both corners. At tt each frame's step is about 0.8 times the last,
so the twelve frames span about three time constants, and the geometric tail puts the settled
value near 2.3 mV (about 0.6 mV at ss_cold). The second frame lies within 2.6 mV (tt) and 1.0 mV
(ss_cold) of the settled held common mode, against the 20 mV of its row, and gives the same
code, so the second frame of ``convert`` stands for steady state.

Corners with mismatch
---------------------

``make corners MC=40`` (``signoff/phomlesar.toml``) converted the eight DC levels at the five
locked corners and ran 40 fixed-seed mismatch samples of ``comp_offset`` and ``cdac_mm`` at tt.
It took 12 min 4 s of wall time on 8 cores, and every row it ran was met.

.. list-table::
   :header-rows: 1

   * - corner
     - code error, worse of two frames, worst of eight levels
     - held common mode against VCM at rest, worst of eight levels
   * - tt
     - 0.60 LSB
     - 1.33 mV
   * - ss_cold
     - 0.60 LSB
     - 0.94 mV
   * - ss_hot
     - 0.60 LSB
     - 0.90 mV
   * - ff_cold
     - 0.60 LSB
     - 2.26 mV
   * - ff_hot
     - 0.60 LSB
     - 2.72 mV

The codes are the same at every corner and in both frames, and the code errors of the eight
levels run from 0.24 to 0.60 LSB. The model's noiseless code equals the transistors' at all 40
level and corner pairs (model gap 0 LSB).

.. list-table::
   :header-rows: 1

   * - figure, before trim, at tt
     - 10 samples
     - 40 samples
   * - comparator input offset, sigma
     - 15.11 mV (largest 25.6 mV)
     - 12.94 mV (largest 25.6 mV)
   * - CDAC mid-scale offset, sigma, schematic
     - 0.015 LSB
     - 0.019 LSB (largest 0.052 LSB)
   * - CDAC mid-scale offset, sigma, extracted arrays
     - 0.013 LSB (largest 0.025 LSB)
     - 0.018 LSB (largest 0.048 LSB)
   * - CDAC DNL from the unit weights, largest, schematic
     - 0.059 LSB
     - 0.105 LSB
   * - CDAC DNL from the unit weights, largest, extracted arrays
     - 0.052 LSB
     - 0.093 LSB
   * - CDAC INL from the unit weights, largest, schematic
     - 0.046 LSB
     - 0.066 LSB
   * - CDAC INL from the unit weights, largest, extracted arrays
     - 0.052 LSB
     - 0.069 LSB

The sigmas are sample standard deviations, the figures that the rows comparator_offset and
cdac_offset print. The first ten samples are those of CI, so the 10-sample figures are also those
of the ``signoff run``. The comparator offset is that of the extracted core, with ``vcm_bias``
extracted too. The CDAC rows on the schematic come from ``make corners``, and those on the
extracted arrays from ``signoff sim signoff/dac.toml cdac_mm --samples 40`` on 2026-12-25 (12 s
of wall time). The extracted netlist orders its units differently, so the same seed does not
draw the same units in both. The former core, with a 0.7/0.15 um input pair, gave 40.1 mV over
10 samples and 52.4 mV over 40 (largest 123 mV).

Power over a sine
-----------------

``make sine_power`` converts the eight distinct levels of a -1 dBFS sine sampled at the midpoints
of sixteen equal phase steps (plus and minus 0.2434, 0.6932, 1.0375 and 1.2238 V), each with the
``power`` bench at tt, and averages them. With every leaf extracted the converter draws
88.98 uW, 31.11 uW from VDDA and 57.87 uW from VREF (run of 2026-12-25, 4 min 6 s of wall time),
against 101.2 uW at negative full scale (row power, run G of the design review). On the redrawn
core with the other leaves as schematics it drew 76.7 uW over the sine and 87.5 uW at negative full
scale. The extracted bottom plates carry about 1.4 pF of wiring a side against the 0.33 pF that
the CDAC schematic estimated, the small bits most of all (46 fF on a one-unit group), and Magic
counts about 4.2 % of every MIM plate twice, so the charge drawn from VREF rises with both, while
the extracted drivers and switches add to the switched capacitance on VDDA. The total stays under
the 150 uW of the specification, and at negative full scale it stands 1.2 uW over the 100 uW that
the architecture set as its design target.

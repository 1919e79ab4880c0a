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

``make steady`` runs ``benches/steady.sp`` at tt and ss_cold with the input at 1.3024 V
(``signoff sim benches/crossings.toml steady --corner tt,ss_cold --at vdiff=1.3024``): twelve
conversions in a row after reset, each printing its code and its held common mode against VCM at
rest. The run took 1054 s of CPU time and 11 min 27 s of wall time for both corners.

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
     - -1.64
     - -1.55
     - -1.47
     - -1.43
     - -1.36
     - -1.33
     - -1.32
     - -1.30
   * - ss_cold, held common mode, mV
     - -1.31
     - -1.59
     - -1.80
     - -1.96
     - -2.18
     - -2.31
     - -2.38
     - -2.43

Every frame gave code 988 at both corners. At ss_cold each frame's step is about 0.77 times the
last, a time constant of 3.8 frames, so the twelve frames span more than three of them, and the
geometric tail puts the settled value near -2.5 mV. The second frame lies within 0.3 mV (tt) and
0.9 mV (ss_cold) of the settled held common mode, against the 20 mV of its row, and gives the
same code, so the second frame of ``convert`` stands for steady state.

Corners with mismatch
---------------------

``make corners MC=40`` (``signoff/phomlesar.toml``) converted the eight DC levels at the five
locked corners and ran 40 fixed-seed mismatch samples of ``comp_offset`` and ``cdac_mm`` at tt.
It took 7089 s of CPU time and 17 min 47 s of wall time on 8 cores, and it exited non-zero: the
row model_agreement gave no value in any of the 40 conversions, because the model does not exist
yet and ``convert`` prints no model gap. Every other row it ran was met.

.. list-table::
   :header-rows: 1

   * - corner
     - code error, worse of two frames, worst of eight levels
     - held common mode against VCM at rest, worst of eight levels
   * - tt
     - 0.79 LSB
     - 1.80 mV
   * - ss_cold
     - 0.79 LSB
     - 1.59 mV
   * - ss_hot
     - 0.79 LSB
     - 1.12 mV
   * - ff_cold
     - 0.79 LSB
     - 3.87 mV
   * - ff_hot
     - 0.79 LSB
     - 3.50 mV

The codes are the same at every corner and in both frames; the code errors of the eight levels
run from 0.15 to 0.79 LSB.

.. list-table::
   :header-rows: 1

   * - figure, before trim, at tt
     - 10 samples
     - 40 samples
   * - comparator input offset, sigma
     - 40.1 mV (largest 62.7 mV)
     - 52.4 mV (largest 123 mV)
   * - CDAC mid-scale offset, sigma
     - 0.015 LSB
     - 0.019 LSB (largest 0.052 LSB)
   * - CDAC DNL from the unit weights, largest
     - 0.059 LSB
     - 0.105 LSB
   * - CDAC INL from the unit weights, largest
     - 0.046 LSB
     - 0.066 LSB

The sigmas are sample standard deviations, the figures that the rows comparator_offset and
cdac_offset print. The first ten samples are those of CI, so the 10-sample figures are also those
of run C. The comparator offset is that of the extracted core, with ``vcm_bias`` extracted too;
the CDAC is a schematic.

The model gap on the corners' runs
----------------------------------

The post of ``convert`` was rerun on the folders of the 40 runs above, with the comparator offset
from its narrow search on each run's own cells (the post as it now stands). The model's
noiseless code equals the transistors' at 39 of the 40 level and corner pairs. At ss_cold and
-0.152 V the gap is 1.41 LSB (Design failures, model agreement at a tie). The offsets without
mismatch are -0.262 mV (tt, ff_cold and ff_hot), -0.254 mV (ss_hot) and -0.238 mV (ss_cold), and
the post spends about 50 s of CPU time on its block simulations.

Power over a sine
-----------------

``make sine_power`` converts the eight distinct levels of a -1 dBFS sine sampled at the midpoints
of sixteen equal phase steps (plus and minus 0.2434, 0.6932, 1.0375 and 1.2238 V), each with the
``power`` bench at tt, and averages them. The converter draws 76.0 uW, 24.4 uW from VDDA and
51.7 uW from VREF, against 87.0 uW at negative full scale.

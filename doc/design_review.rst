Design review
=============

The plan was reviewed before any circuit existed (DR-1 to DR-7), a second reading of the plan and
the specification added R2-1 and R2-2, and the first converter was reviewed from its netlists and
from waveforms of the ``convert`` deck over one and three frames (R3-1 to R3-10). The complete
converter was reviewed from its netlists, its benches, the extracted comparator and a clean-clone
``.ci/run``, with the model bench run outside CI at 40 mismatch samples (R4-1 to R4-5), and the
repair plan that followed was read once more against the kit's matching constants (R4-6 to
R4-10). The plan to draw the remaining leaves was read before they were drawn (R5-1 to R5-5).
Each finding below gives the failing case, its severity, the fix and the bench, row or
test that covers it, with its latest result. No limit was eased.

Run C is the ``signoff run`` of ``signoff/phomlesar.toml`` and ``signoff/comparator.toml`` that
``.ci/run`` made on a clean clone on 2026-12-24, over all five corners, with the comparator and
``vcm_bias`` extracted from their layouts and the other leaves as schematics. The rows that the
earlier run B also had gave the same figures in both. Results marked
"outside CI" come from the runs recorded in Runs outside CI.

The comparator was then resized for mismatch (R4-1, R4-6, R4-8) and drawn again, and the R4
rows give the figures of two runs:

- Run D is the ``signoff run`` of ``signoff/phomlesar.toml`` and ``signoff/comparator.toml`` from
  this tree on 2026-12-25, over all five corners, with the redrawn comparator and ``vcm_bias``
  extracted and the other leaves as schematics.
- Run Y is ``make yield MC=40`` (Yield over mismatch) on 2026-12-25: the model bench at every
  corner and ``comp_offset`` at tt, each over 40 fixed-seed mismatch samples on the extracted
  cells.
- The review run is the model bench at tt, ss_cold and ss_hot over 40 fixed-seed samples on the
  former core (``signoff sim signoff/phomlesar.toml model --corner ss_cold --samples 40`` and
  the same at the other two corners), made for the review of the complete converter.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, latest result
   * - DR-1
     - The first conversion after reset is wrong: with SAMPLE high in reset the bootstrap
       capacitor never charges, and with the drivers off the bottom plates float and the first
       sample kicks VCM.
     - high
     - Reset holds SAMPLE = 0, TPS = 1, drivers on at mid-scale and CMP_EN = 0 for at least four
       cycles, then one cycle with the drivers off and the bottom-plate twins shorted. Decks
       start from their DC operating point.
     - ``convert`` and ``psrr`` read the first conversion after reset. The reset test of the
       controller (row logic_reset) asserts rst_n between clock edges and finds no unknown
       output after it. Run C: all 80 conversions of the 40 runs are within 0.79 LSB of ideal,
       and logic_reset counts 0 unknown outputs.
   * - DR-2
     - SAMPLE fell on the edge that turned the drivers on, so the drivers pulled bottom plates
       through segments still on: about 3.2 V across thin oxide and a path from VREF to ground.
     - high
     - TPS falls at cycle 2, SAMPLE at 2.5 and the drivers turn on at 3. Every device that can
       see more than 1.98 V is thick oxide.
     - ``bootswitch`` bench, row thin_oxide_stress at plus and minus full scale. Run C: 1.57 V
       at worst (ff_cold). The comparator's latch nodes are held by row comparator_node_stress,
       open at 2.13 V at the fast corners after three attempts.
   * - DR-3
     - With the input pair at a fixed VCM = VREF/2 the comparator noise spreads 2.8 to 3.8
       times over the corners, against the 2.14:1 window of 0.7 to 1.5 mV.
     - high
     - VCM comes from a replica of the input device biased from VREF through a kit resistor, so
       the pair keeps a near-constant overdrive.
     - ``comp_noise`` at all five corners on the extracted comparator, row comparator_noise, and
       the model rows sndr and estimator_gain. Run C: sigma from 0.83 mV (ff_cold) to 1.00 mV
       (ff_hot), a spread of 1.21:1, with VCM from 0.74 to 0.87 V. With each corner's own noise
       and four mismatch samples the model gives at least 60.8 dB SNDR and 6.0 dB of estimator
       gain (ss_cold, sample 3), and 63.5 to 64.6 dB SNDR as corner means.
   * - DR-4
     - A single evaluation from power-up may not move OUT, and a metastable start can give a
       falsely short or stale delay.
     - medium
     - The bench fires the opposite sign first, times both directions and prints the worse. A
       missing crossing fails.
     - ``comp_delay``, row comparator_decision, in both configurations. Run C: 4.89 ns at ss_cold
       and 1.4 mV on the extracted cells.
   * - DR-5
     - A seeded noise source in series with the comparator input was an ideal element between
       two blocks, and injected the typical noise at every corner.
     - medium
     - The transistor runs are noiseless. Noise is judged by the model at every corner with each
       corner's sigma from .noise.
     - ``convert`` has no noise source. The model rows sndr and estimator_gain take sigma from
       ``comp_noise`` at each corner and mismatch sample. Run C: the samples' sigma spans 0.76 to
       1.45 mV at ss_cold, 0.96 to 1.27 mV at ss_hot and 0.80 to 1.01 mV at the other corners,
       and every sample meets both rows.
   * - DR-6
     - The power figure depended on an unnamed input, with a 28 uW spread between levels.
     - medium
     - The power bench converts the most costly level (negative full scale) and prints it.
     - ``power``, row power. Run C: 87.0 uW at negative full scale, tt. The datasheet gives
       76.0 uW averaged over a -1 dBFS sine (``make sine_power``).
   * - DR-7
     - A bridge at a fixed 1.8 V drove an analog gate, so tracking was 2 to 3 times faster in
       simulation than in silicon at ss and 1.62 V.
     - medium
     - Every analog gate is driven by a buffer inside its own cell from VDDA, and bridge levels
       follow the corner supply.
     - ``bootswitch`` bench, row tracking_error, ``convert``, and the top-plate rows of R2-1.
       Run C: tracking error at most 0.0011 LSB (ss_hot).
   * - R2-1
     - The top-plate switches cannot conduct at ss_cold with their gates at VDDA. VCM is near
       0.85 V there, so an NMOS is left with about 0.75 V of gate drive and 0.85 V of body
       bias, and a PMOS with 0.85 V.
     - high
     - The switch gate TG is boosted to about twice VDDA by a doubler inside ``cdac``. TPS is low
       for half a cycle before each frame to recharge the doubler. A third switch shorts TOPP to
       TOPN while tracking.
     - ``topplate`` bench, rows topplate_switch and top_plate_gain. Run C: 86 ohm at worst
       (ss_hot) against 190 ohm with the switches at 24 um, and G of 0.9958 or more.
   * - R2-2
     - The supply-rejection bench at vdiff = 0 sits on the MSB boundary, where D cannot fall
       below 512, so a threshold shift of 3 LSB shows as 0.65 LSB.
     - medium
     - ``psrr`` converts ideal code 517.25, away from every major transition, once clean and
       then under ripple of each polarity, and prints the larger shift.
     - ``psrr``, row supply_rejection. Run C: no shift at any of the five corners.
   * - R3-1
     - The sampled common mode was 28 mV (tt) to 130 mV (ss_cold) below VCM at rest, so the
       comparator worked at another operating point than its benches.
     - high
     - The tracking-start kick is removed at its source (R3-3). VCM comes from the replica's
       own 17 kohm into 5.4 pF of decoupling, without the isolation resistor, and low-threshold
       keepers hold the top plates on VCM while TG is not boosted (R3-6).
     - ``convert`` prints the held common mode of both frames, own row held_common_mode at every
       corner. Run C: at most 3.9 mV (ff_cold) against 20 mV.
   * - R3-2
     - Only the first frame after reset was judged, so steady state at 1 MS/s was unverified.
     - high
     - ``convert`` converts two frames of its level and prints the worse code error, with both
       codes and ones counts.
     - Rows conversion and conversion_typ. Run C: 0.79 LSB, the same in both frames at every
       corner.
   * - R3-3
     - The bottom plates float in the drivers-off cycle and follow the top plates when tracking
       starts, up to VREF plus a diode (2.25 V at ss_cold), which failed thin_oxide_stress.
     - medium
     - In the second half of cycle 31 BPS shorts each P bottom plate to its N twin through a
       CMOS switch in ``drivers``, so no plate floats. The ten SAR pairs start from about VREF/2;
       the dummy pair, both at VREF after the repeats, stays there.
     - ``bootswitch`` bench, row thin_oxide_stress. Run C: 1.57 V at worst, met at every corner
       (2.27 V before). The waveforms of one ``convert`` run (tt, vdiff = 1.3024, 2026-12-24,
       the deck with the bottom plates and control lines saved) were read from the end of the
       first frame to the first trial of the second: while BPS is high bit 0's twins meet at
       0.72 V and the dummy's at 1.43 V; VCM and the top plates rise by 42 mV when TPS rises and
       are back within 5 mV of VCM at rest a quarter cycle after SAMPLE rises; after SAMPLE
       falls, with the top plates already open, the bottom plates dip to -80 mV, and the
       drivers restore them at cycle 3.
   * - R3-4
     - Comparator noise below 1 MHz is common to one conversion's repeats but changes between
       conversions, and a model with only the windowed sigma would read high.
     - medium
     - The model takes the windowed sigma for each repeat and the part between fs/N and 1 MHz
       drawn once a conversion, both from the same .noise run.
     - Model rows sndr and estimator_gain. Run C with ``make model``: the part below 1 MHz is
       0.33 to 0.41 mV as corner means, and it costs 1.8 to 3.3 dB of SNDR and 1.5 to 2.8 dB of
       estimator gain as corner means (the same records with it set to zero).
   * - R3-5
     - The top plate dips below ground in the MSB trial (-0.34 V for 2 ns at ss_cold).
     - low
     - None: about 0.5 fC passes at ff_hot, 35 nV on the plate. The held common mode is now
       near VCM, which leaves a smaller dip.
     - Rows conversion at ss_hot and ff_hot. Run C: 0.79 LSB.
   * - R3-6
     - In reset TG was not boosted and the top plates sat where the operating point left them,
       0.72 V against VCM at 0.84 V at ss_cold, so the first frame after power-up sampled the
       wrong common mode, and ``convert`` could not show it.
     - high
     - Keepers (0.5/1 um low-threshold NMOS on the buffered TPS) hold the top plates on VCM while
       TPS is high, so the operating point is the settled reset state and TPS stays high through
       reset. The ``powerup`` bench ramps VDDA and VREF from 0 V and gives the reset length.
     - Own row reset_length at every corner. Run C: 21 (ff_hot) to 230 cycles (ss_cold)
       against 320, stated in the README.
   * - R3-7
     - Absorbing the kick with a buffer or a large passive capacitor breaks the power row or the
       CI budget.
     - medium
     - The kick is removed at its source (R3-3). VCM costs about 7 uA from VREF.
     - Row power. Run C: 87.0 uW at tt.
   * - R3-8
     - Two frames are not steady state if VCM is slow.
     - medium
     - Outside CI, twelve frames in a row at tt and ss_cold. The first run, with the isolation
       resistor, showed the held common mode creeping by about 1.3 mV a frame towards 12 mV,
       which led to the 5.4 pF decoupling (Design failures).
     - ``steady`` deck, outside CI (``make steady``, 2026-12-24): code 988 in all twelve frames
       at both corners; the second frame's held common mode lies within 0.3 mV (tt) and 0.9 mV
       (ss_cold) of the settled value (Runs outside CI, Steady state).
   * - R3-9
     - The top-plate switches' turn-off charge lands after the sampling instant and was outside
       the sampled-CM figure.
     - medium
     - The held common mode is read after the switches have opened and before SAMPLE falls, and
       the switches are 24 um (86 ohm at worst against 190 ohm).
     - Own row held_common_mode. Run C: at most 3.9 mV (ff_cold).
   * - R3-10
     - Low-frequency comparator noise had no budget, and estimator_gain is at its limit for a
       sigma of 0.7 mV.
     - medium
     - The replica current was raised to about 7 uA so that sigma stays at 0.8 mV or more at
       every corner on the extracted comparator (0.74 mV at ss_cold before).
     - ``comp_noise`` at every corner, and the model rows. Run C: 0.83 mV at least without
       mismatch. Mismatch moves the integration window, and one sample at ss_cold has 0.76 mV
       with the low part at 0.36 mV, where the estimator still gains 6.9 dB. The least gain of the
       20 samples is 6.0 dB. Run D, redrawn core: 0.74 mV at ss_cold, under the 0.8 mV of this
       fix, which assumed about 0.4 mV below 1 MHz. The larger pair leaves 0.25 to 0.30 mV
       there, and in run Y the least gain of the 40 ss_cold samples is 7.34 dB, with sigma down
       to 0.711 mV.
   * - R4-1
     - The main figure does not hold over mismatch. In the review run at ss_cold 7 of 40 samples
       are under 60 dB (53.05 to 65.94 dB) and 6 under 5 dB of estimator gain, with the
       comparator sigma of the samples from 0.67 to 3.05 mV. In the high-sigma samples the input
       pair leaves saturation at the latch's balance point, or falls into weak inversion where
       the replica's threshold differs from the pair's.
     - high
     - The input pair and the replica are 0.6/0.6 um, and the latch is 2/0.2 um (nmos) and
       2/0.35 um (pmos), all low-threshold in the latch, so the pair stays saturated at the
       balance point in every sample (R4-6, R4-8). The StrongARM topology stays.
     - The model bench over 40 samples at every corner, outside CI (``make yield MC=40``, Yield
       over mismatch), every sample at least 60 dB and 5 dB or each miss listed, the design
       failure Comparator noise spread over mismatch, and the CI rows sndr and estimator_gain
       (4 samples). Run Y: all 200 samples meet both rows. The least SNDR is 61.99 dB (ff_hot,
       sample 20) and the least gain 6.76 dB (ff_hot, sample 24), and sigma over the samples
       runs from 0.711 mV (ss_cold) to 1.311 mV (ff_hot). At ss_cold the least SNDR is
       65.51 dB, where the review run had 53.05 dB.
   * - R4-2
     - The untrimmed offset uses up the -1 dBFS headroom. The offset sigma was 52.4 mV over 40
       samples (largest 123 mV, outside CI), and a -1 dBFS peak lies 152 mV inside full scale,
       so about 0.4 % of parts clip and fail the SNDR row.
     - high
     - The comparator is resized together with R4-1 for an offset sigma of at most 26 mV, which
       puts clipping at -1 dBFS beyond 5.8 sigma.
     - Own row comparator_offset_40 (sigma of 40 ``comp_offset`` samples at tt, at most 21 mV),
       the locked report comparator_offset, and a model case at the largest of the 40 offsets
       (``make yield``, Yield over mismatch, Offset against headroom). Run D: 12.94 mV over 40
       samples and 15.11 mV over the first 10. Run Y: the largest of the 40 offsets is -25.6 mV
       (sample 1), and the model of tt sample 1 gives 64.99 dB and 8.20 dB of gain with it.
   * - R4-3
     - The repeats and the table are never exercised on transistors, because every noiseless
       transistor run ends with k = 0 or 18. The one transistor fact about them was adverse: at
       ss_cold the comparator decided differently after a 0 and after a 1 within a few
       microvolts (Design failures, model agreement at a tie).
     - high
     - ``comp_memory`` measures, without noise, on the comparator with its two 15.4 pF
       top-plate loads: the threshold after a 0 and after a 1, the drift of the held residue
       over 18 repeats and the decision at 0.1 mV overdrive. The model takes the hysteresis
       and the drift of its corner and sample and decides each repeat against the threshold
       that its last decision left.
     - Own rows comparator_hysteresis (at most 0.1 mV), held_residue_drift (at most 0.05 LSB)
       and decision_small_overdrive (at most 15.625 ns) at every corner, the model's memory in
       the rows sndr, estimator_gain and model_agreement. Run D: no hysteresis at any corner
       within the 10 uV search, a drift of 0.0027 (ss_cold) to 0.0043 LSB (ff_cold), a
       decision at 0.1 mV in 4.63 (ff_cold) to 7.07 ns (ff_hot), and model_agreement 0 LSB at
       all 40 level and corner pairs.
   * - R4-4
     - Every supply-ripple edge fell on a rising clock edge, in the comparator's reset phase,
       so supply rejection was judged only as a static shift (0 LSB at every corner in run C).
     - medium
     - The ripple runs at three phases of both polarities in one transient, with edges early
       in the evaluations at c + 0.5 for c = 3 mod 8 and c = 4 mod 8 and an edge 1 ns before
       TPS falls, and the row takes the worst frame.
     - ``psrr``, row supply_rejection at every corner. Run D: 0 LSB at every corner, with the
       same code (517.6875) in the clean frame and in all six ripple frames.
   * - R4-5
     - The drawn latch nodes were loaded unequally (ln 418 aF and lp 440 aF to VSSA, 278 and
       288 aF to CLKC), which gave about -0.25 mV of offset without mismatch and the tie where
       model_agreement fails at ss_cold.
     - low
     - The redrawn core routes ln and lp alike, on the same tracks with the same neighbours and
       the same overlap with the clock.
     - Own row comparator_offset_nominal (mean of the ``comp_memory`` thresholds, at most
       0.1 mV at every corner) and model_agreement. Run D: 0.001 mV (ff_cold and ff_hot) to
       0.038 mV (ss_hot), against -0.238 to -0.262 mV on the former core. Extracted, ln and lp
       carry 3.730 and 3.743 fF, with 0.318 and 0.319 fF to CLKC.
   * - R4-6
     - The offset repair alone lowers sigma under its floor. A 1.4/0.3 um pair cuts the offset
       to about 11 mV but scales sigma by about 0.84, to 0.70 mV at ff_cold and 0.56 mV in the
       worst ss_cold sample, because offset and noise are set by the same devices.
     - high
     - Offset and noise are budgeted as one line, and the sizes were chosen by the attempts
       recorded in Design failures, Comparator noise spread over mismatch: pair 0.6/0.6 um,
       latch nmos 2/0.2 um and pmos 2/0.35 um, both low-threshold. The knob that keeps sigma up
       is the capacitance on ln, lp, dip and din.
     - ``comp_noise`` at every corner (row comparator_noise, 0.7 to 1.5 mV), ``comp_delay``
       (row comparator_decision), the model rows and ``make yield``. Run D, extracted: sigma
       0.97 (tt), 0.74 (ss_cold), 1.21 (ss_hot), 0.81 (ff_cold) and 1.29 mV (ff_hot), and a
       decision at 1.4 mV in 5.98 ns at ss_cold. The table is built for sigma_nom = 0.97 mV.
       At ff_cold the pair's flicker variance falls by 0.259 mV², and the thermal noise of the
       pair (+0.157 mV²) and of the latch pmos (+0.083 mV²) replaces it, so sigma reads 0.81
       against 0.83 mV on the former core (per-device noise summary, outside CI, in Design
       failures).
   * - R4-7
     - A repeats bench with injected noise measures only its own source, since the histogram
       of k is binomial for any comparator whose threshold holds still, and a 0.1 LSB row on
       the mean estimate fails on the known offset alone.
     - high
     - No noise is injected in CI. The noiseless transistor facts of R4-3 are measured and the
       model takes them.
     - Own rows comparator_hysteresis, held_residue_drift and decision_small_overdrive, and the
       model's memory in model_agreement, with the figures of R4-3.
   * - R4-8
     - The VCM replica's own mismatch drives the spread. A 0.7/0.15 um replica puts about
       24 mV on VCM, which reached +42 mV in the 40 samples, and neither the VCM level nor more
       replica current is an acceptable knob.
     - medium
     - The replica MREP is drawn at the input pair's own W and L, 0.6/0.6 um, which lowers the
       sigma of VCM with no extra current.
     - The model bench over mismatch (``make yield``), in which each sample's ``comp_noise``
       runs at the VCM that its own replica sets, and own row vcm_spread (sigma of VCM over 40
       samples at every corner, at most 10 mV). Run D: 7.35 (ff_hot) to 7.68 mV (ss_cold).
       Without mismatch VCM is 0.827 V (ff_hot) to 0.901 V (ss_cold), 1 mV above the 0.9 V
       that the architecture names at ss_cold, and 0.931 V at the slow, cold, low-resistor
       crossing (Runs outside CI), where every block still meets its rows. No row holds the
       level, so both excesses stay listed.
   * - R4-9
     - The 26 mV offset budget had no gate, and 10 samples read between 0.55 and 1.45 of the
       true sigma, so a 35 mV design reads under 26 mV for one seed in six.
     - medium
     - Own row comparator_offset_40 holds the sigma of 40 ``comp_offset`` samples at tt to at
       most 21 mV, so that 26 mV holds with 95 % confidence.
     - Row comparator_offset_40 and a model case at the largest offset (``make yield``). Run D:
       12.94 mV over 40 samples. Run Y: largest offset -25.6 mV, met by the model case.
   * - R4-10
     - The ripple phases missed the deck's closest decision, bit 1 at cycle 11.5, 0.42 to
       0.68 mV from its threshold, which a phase in the bit-0 evaluation alone never reaches.
     - medium
     - Phases are named by evaluation index modulo 8 as in R4-4, and the deck keeps its level
       of 5.75 LSB so that no trial is a tie.
     - ``psrr``, row supply_rejection at every corner. Run D: 0 LSB at every corner and phase.
   * - R5-1
     - With the CDAC's layout listed, every bench simulates its extraction, so the two CDAC
       faults, which patched only the generator or the sheet, would pass unseen, and the fault
       that must move a figure of the model would be gone.
     - high
     - Both faults now patch ``design/cdac_array.py`` and ``layout/cdac.tcl`` alike, the same
       slip in both views, so that LVS still matches and the circuit is wrong: the keepers' gate
       on TN, and the P-side bottom plates of bits 1 and 0 swapped. Each rebuilds the netlists
       and the layout in the configuration that holds its row.
     - Faults keeper_gate_inverted (``signoff/dac.toml``, row top_plate_gain) and
       cdac_lsb_labels_swapped (``signoff/phomlesar.toml``, row estimator_gain). Run F: the
       keeper fault is caught, and by hand on a copy it reads G = 0.861 with LVS matching. Run G:
       both faults are caught.
   * - R5-2
     - A kind-analog row whose bench simulates an undrawn cell is met only on the schematic, and
       a configuration for each new leaf would take the 2048-unit array through DRC, LVS and
       extraction three times.
     - medium
     - One configuration of kind analog, ``signoff/dac.toml``, lists the three new leaves with
       the comparator and ``vcm_bias``. It holds the locked cdac_offset row and the project's own
       rows on each new leaf: topplate_switch and top_plate_gain on the CDAC, msb_settling on
       the drivers, and tracking_error, boosted_gate_drive and thin_oxide_stress on the
       bootstrapped switch. ``signoff/phomlesar.toml`` lists the same layouts.
     - Run F: SIGNOFF PASS in 72 s of wall time on 8 cores, DRC and LVS clean on all five
       cells. One two-frame ``convert`` with every leaf extracted took 219 s of CPU time at tt
       (vdiff = 1.3024), against 181 s on the same tree with the three new leaves as schematics,
       over the 3 CPU-minutes of the budget. Run G took 41 min 8 s of wall time, of which
       ``make test`` took 2465 s, over the 30 minutes that CI aims at and inside its 120.
   * - R5-3
     - The routes between leaves were part of the leaf schematics, and no row saw a top plate's
       coupling to another leaf's nets: 3.6 fF from a boosted gate falling by VIN + VDDA onto one
       floating top plate is 0.57 mV.
     - medium
     - ``spice/routes.spice`` holds the estimates until the macro is extracted: 30 fF from each
       top plate to the comparator, 20 fF (bits 9 to 7) or 5 fF from each bottom plate to its
       driver slice and again to its sampling segment, 3.6 fF from each top plate to its own
       side's boosted gate and 1 fF to each gate of its MSB driver slice. ``phomlesar`` and the
       leaf benches instantiate them.
     - ``convert``, rows conversion, conversion_typ, model_agreement and held_common_mode.
       Run G: code error at most 0.60 LSB, model gap 0 LSB at all 40 level and corner pairs,
       held common mode within 2.53 mV. With 1 fF to each MSB driver gate the first clean-clone
       run missed model_agreement (Design failures, model agreement lost to the estimated
       top-plate coupling).
   * - R5-4
     - Eleven equal branches of the boosted gate along a 140 um edge would add about 131 fF to G
       and take the drive from 0.872 VDDA to about 0.85 at the fast, hot, low-supply crossing.
     - medium
     - The segments stand on one gate line of about 29 um beside the bootstrap plate, and the
       extracted G is compared with the schematic's 20 fF. It reads 30.6 fF, of which about
       17 fF is the coupling of the gate fingers to the segments' own strips.
     - Own row boosted_gate_drive (at least 0.85 VDDA at plus and minus full scale). Run F:
       0.8728 VDDA at worst (ff_hot), against 0.8734 on the former schematic. At the fast, hot,
       low-supply crossing it reads 0.8689 VDDA (``signoff sim`` of ``bootswitch`` on
       2026-12-25).
   * - R5-5
     - ``topplate`` drove all 22 bottom plates from one source, so the capacitance between TOPP
       and TOPN carried no charge, and the row would pass after the differential gain fell
       under 0.99.
     - medium
     - ``topplate`` now steps the P bottom plates up and the N bottom plates down by 50 mV each,
       and top_plate_gain is the differential step of the top plates over the 100 mV. The two
       top-plate lines meet only inside the shorting switch.
     - Row top_plate_gain. Run F: 0.99071 at worst (ff_hot), 0.9934 at the slow corners. The
       extracted capacitance between TOPP and TOPN is 2.73 fF. Magic counts about 4.2 % of every
       MIM plate twice (Design failures, Boosted gate wiring after extraction), and without that
       excess the worst G would be about 0.9903, so the margin is thin.

The review left one budget open, the CPU time of one converter transient. One two-frame
conversion took 103 s of CPU time at tt and 95 s at ss_cold (``signoff sim`` of ``convert`` at
vdiff=1.3024 under ``/usr/bin/time`` on 2026-12-24, user plus system time), and the ``.ci/run``
of run C took 32 min 42 s of wall time on 8 cores, over the 30 minutes that CI aims at: the
model gap in every ``convert`` post, the model bench and the planted CDAC fault, which reruns the
model at every corner and sample with two workers (641 s), take most of the rise. The comparator
offset is now found by a coarse search and a fine one around its result, and the ``make test``
that made run D took 25 min 37 s of wall time on 8 cores, counting the Python environment, the
netlists and the layouts: 1192 s for the rows of ``signoff/phomlesar.toml`` and 317 s for its
three faults.
The clean-clone ``.ci/run`` of the redrawn core on 2026-12-25 (run E, with the same figures as
run D) took 24 min 13 s of wall time on 8 cores. It ended with SIGNOFF PASS for the comparator and SIGNOFF OPEN for the converter, whose
one open row is comparator_node_stress.

The plan to draw the CDAC, the drivers and the bootstrapped switch was reviewed as well (R5-1 to
R5-5), and the leaves were then drawn. Run F is the ``signoff run`` of ``signoff/dac.toml`` from
this tree on 2026-12-25, with every leaf extracted. Run G is the ``signoff run`` of the three
configurations that ``.ci/run`` made on a clean clone of the same tree later that day, and run Z
is ``make yield MC=40`` on the same day, in which all 200 samples hold 60 dB of SNDR (worst
61.97 dB, ff_hot sample 26) and 5 dB of estimator gain (worst 6.72 dB). On the rows of
``signoff/dac.toml`` run G gave run F's figures except msb_settling, 0.0040 against 0.0037 LSB,
because the allowance for the coupling of the top plates to the MSB driver gates changed between
the two runs. Run G ended with SIGNOFF PASS for the comparator and the drawn leaves, and SIGNOFF
OPEN for the converter, whose one open row is comparator_node_stress. Its converter rows differ
from run D as follows: the reset length is 246 cycles at ss_cold (238 before), the power at
negative full scale 101.2 uW (87.5 uW), the held common mode at most 2.53 mV, and the code
errors, the model gap and the comparator rows are unchanged.

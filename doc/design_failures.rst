Design failures
===============

Each failure met while building phomlesar, with its cause and fix. Each figure comes from a run
of the named bench at the named corner, made on 2026-12-24 or, for the CDAC, the drivers and the
bootstrapped switch, on 2026-12-25, while the block was built and not kept; the runs are on the
schematics, except where an entry names an extracted layout. The
current figures are those of run C (Design review) and of Runs outside CI.

Comparator decisions that depended on the last one
--------------------------------------------------

With the NAND latch driven straight from the StrongARM outputs, +1 mV was decided as negative at
tt and ss_cold. The NAND inputs load the two outputs unequally depending on the state the latch
holds. A pair of minimum inverters on each side now isolates the latch, so both outputs see the
same load whatever was decided last.

Noise operating point with standard-threshold latch devices
-----------------------------------------------------------

At ss_cold the balance point of the latch left the input pair in triode (about 2 mV across it),
and at tt the .noise density came out about 14 times the thermal figure. Standard NMOS and PMOS
thresholds leave no headroom at 1.62 V and -40 C. The cross-coupled devices are now low-threshold
(lvt), so the input pair stays saturated at every corner, which also speeds regeneration at
1.62 V.

Latch outputs above VDDA at the fast corners
--------------------------------------------

The StrongARM outputs reach 2.15 V for about 50 ps at ff_cold and ff_hot, at the reset edge,
where the falling side is pulled back up and couples into the high side through the
cross-coupled devices. A weaker CLKC pull-up trims the evaluation-edge kick from 2.16 V to
2.05 V. The row comparator_node_stress of the ``comp_delay`` bench now holds every latch and
output node to 1.98 V at every corner. It is open at ff_cold and ff_hot with 2.14 V, and the SR
latch outputs also reach 2.08 V there. VDDA is itself 1.98 V at those corners, so any overshoot of
a logic node exceeds the limit.

The peak comes at the reset edge. CLKC falls in about 60 ps, the low latch node is pulled up
through its reset PMOS, and the rising edge reaches the high node through the gate-drain
capacitance of three devices (M3, M5 and M6) before its own reset PMOS can hold it. The second
attempt lengthens the CLKC pull-down MB2N from 0.15 to 1 um, which slows the reset edge. In the
``comp_delay`` bench at ff_cold the latch peak fell from 2.145 to 2.117 V, and the decision time
at ss_cold rose from 3.28 to 3.39 ns. Longer reset PMOS (L = 0.3 and 0.5 um) and slower
isolation inverters were also tried and gave 2.13 to 2.16 V, so they were not kept. Any CMOS node
whose input rises while the node sits at VDDA is lifted by the Miller charge of that input, so at
a 1.98 V supply the row can only be met if that charge is small against the node's load. The
third attempt is the drawn layout, whose extracted wiring loads every node. On the extracted
core the peak is 2.134 V at ff_cold and 2.123 V at ff_hot, no better than the schematic, because
the layout was made compact to keep the latch nodes light for speed and noise. The row stays
open with the schematic's 2.117 V as its best figure.

Controller output wider than 32 bits in d_cosim
-----------------------------------------------

ngspice hung on a one-frame run when the controller wrapper had a single 58-bit output port. The
Icarus interface of d_cosim handles at most 32 bits a Verilog port, and a wider port makes its
output loop run forever. The wrapper now has two output ports of 26 and 32 bits, while the SPICE
side keeps one 58-node vector. A frame with a behavioural stand-in then takes about 1.6 s.

Reset state missing at the DC operating point
---------------------------------------------

At t = 0 every controller output was 0, so TPS was low and the drivers were off with the plates
floating, and the reset state arrived only 50 ps later. d_cosim holds its outputs at 0 until
Icarus first runs, which is after the operating point. The outputs that are high in reset leave
the wrapper inverted and pass an inverting bridge, so the operating point already has the reset
state. The mask in the wrapper, the reset values in ``sar_ctrl`` and the bridge lists must change
together.

A missing controller image is only a warning
--------------------------------------------

When the Icarus image is missing, ngspice prints "Unable to open input file", runs to the end
with every controller output at 0, and every measure succeeds. The post scripts of ``convert``,
``psrr`` and ``power`` therefore fail when DVALID is low at a read time.

Asynchronous reset without an edge
----------------------------------

An Icarus self-check that started ``rst_n`` at 0 with an initialiser never reset the controller,
because no edge occurred, and every output stayed unknown. A reset test must take ``rst_n`` from
1 to 0 after time 0. Under d_cosim the interface's change from unknown to 0 does trigger it.

Drivers enabled with DRV_EN low
-------------------------------

The first bootswitch runs at tt tracked to errors of hundreds of LSB, drew about 2 mA through
the 50 ohm sources and took two minutes for 250 ns. The enable buffer of ``drivers`` drove ENB
from two inverters of opposite sense, so the internal enable sat between the rails and the
output stages fought the sampling switches. The generator now makes ENX, ENI and ENB from one
chain of three inverters. The same run then took 12 s and tracked to 0.001 LSB.

Bench defaults overriding the swept parameters
----------------------------------------------

Both ``bootswitch`` runs at plus and minus full scale gave nearly the same figures. signoff
writes a row's parameters ahead of the deck, and a ``.param vdiff`` left in the deck came later
and won, so every run converted the deck's own value. The decks of ``convert``, ``bootswitch``
and ``psrr`` no longer define a parameter that a row sets.

Top-plate gate not boosted in the first frame
---------------------------------------------

The top-plate switches are driven by a doubler that charges while TPS is low. Reset holds TPS
high, so in the first frame after reset the switch gates reached only VDDA minus a threshold,
about 1.2 V at ss_cold with VCM at 0.84 V (bootswitch bench, ss_cold). The controller now lowers TPS for the first half of
cycle 31 and of the cycle that leaves reset, and raises it half a cycle before tracking. The
top plates are then held at VCM before the bottom plates move.

Bottom plates beyond the thin-oxide limit when tracking starts
--------------------------------------------------------------

When tracking starts, every bottom plate moves from its last code to the input at once, and
the net charge lifts or lowers the top plate faster than its switch can hold it. Plates that
were already near the input ride with the top plate, and the thin-oxide output stages of the
drivers see up to 2.34 V at ss_cold in the first frame after reset at plus or minus full scale.
Three changes were tried, with the ``bootswitch`` bench at every corner:

1. TPS raised half a cycle before tracking (above): 2.02 V at tt, 2.34 V at ss_cold.
2. A narrower bootstrap charge device, so the sampling gates rise over about 4 ns: 1.84 V at
   tt with W = 2 um, but the boosted gate came up too late at ss_cold and the stress rose to
   2.14 V. At W = 6 um it was 1.98 V at tt and 2.31 V at ss_cold. Dropped.
3. A boosted switch that shorts TOPP to TOPN while tracking, so the differential part of the
   kick sees a third of the resistance: 1.82 to 1.94 V at tt, ss_hot and both fast corners,
   2.27 V at ss_cold. Kept.

The three attempts treated the stress, not its cause. The bottom plates float in the cycle
with the drivers off and follow the top plates when tracking starts, until a driver's output
junction clamps them at VREF plus a diode drop. The fourth attempt removes the floating plates:
in the second half of that cycle BPS shorts each P plate to its N twin through a CMOS switch in
``drivers``, so every pair starts tracking from about VREF/2 and the two sides move by plus and
minus vdiff/2. The ``bootswitch`` bench at tt and ss_cold then gave 1.54 V at most, and the
tracking error at ss_cold fell from 0.021 to 0.010 LSB.

Time reversal between ngspice and Icarus
----------------------------------------

In the first run over all corners, 13 of 40 conversions and 2 of 5 supply-rejection runs
printed "Error: time reversal in Icarus Shim VPI" and were voided. ngspice had rejected a step
by 6 to 90 ps after Icarus had already advanced, and the shim reports any step back longer than
one Icarus tick, which was 1 ps. The controller has no delays of its own, so its time precision
is now 100 ps. Four of the failed runs, at ss_cold and ff_cold, then ran with no such message and
the same codes.

Top plates off VCM at the operating point
-----------------------------------------

With the bottom-plate twins shorted the held common mode was 1 to 2 mV at tt, but 107 mV below
VCM at rest at ss_cold (``convert`` at vdiff = 1.3024 V). At the operating point TPS is high but
TG has never been boosted, so it sits at VDDA less a PMOS threshold (1.2 V at ss_cold), which
leaves the thick-oxide switches off with VCM at 0.84 V. The top plates settled at 0.70 V. When
the doubler first boosted TG, 30.8 pF of top plates shared their charge with the 1.8 pF of VCM
decoupling, and VCM needed microseconds to recover. Letting TPS follow the clock in reset, so the
doubler recharged every cycle, made it worse at tt, because every TPS fall pulled VCM down by 60
to 90 mV through the switches' channel charge.

Two low-threshold keepers (0.5/1 um, gate on the buffered TPS) now hold each top plate on VCM
whenever TPS is high, so the operating point is the settled reset state, and TPS stays high
through reset. The top-plate switches were narrowed from 48 to 24 um, which halves their
turn-off charge, and their resistance is 83 ohm at ss_hot (``topplate`` bench). The held common
mode is then 0.78 mV at tt and 0.42 mV at ss_cold at vdiff = 1.3024 V, and 0.55 mV at ss_cold
at vdiff = -0.9018 V.

Held common mode read after SAMPLE fell
---------------------------------------

The first version of the held common-mode figure was read just before the drivers switch at
cycle 3 and gave -250 mV at tt. Between cycles 2.5 and 3 the bottom plates float, and the
sampling segments' turn-off charge moves them and the top plates with them. The drivers restore
the bottom plates at cycle 3 and the top plates' charge, held since cycle 2, is unchanged, so the
conversion does not see it. The figure is now read at cycle 2.45, after the top-plate switches
have opened and before SAMPLE falls.

Held common mode building up over frames
----------------------------------------

Two frames showed a held common mode within 2.5 mV of VCM at rest, but six frames in a row at
vdiff = 1.3024 V (``steady`` deck, outside CI) showed it creeping by about 1.3 mV a frame at
tt and 1.6 mV at ff_hot, each step 0.89 times the last, towards about 12 mV. The top plates meet
VCM only while TPS is high, about 78 ns a frame, and VCM then came through the replica and the
30 kohm isolation resistor, about 47 kohm for 32.6 pF, so each frame corrected only a tenth of
their common-mode error. The isolation resistor also shifted the balance of the charge that
each frame leaves, so the error built up instead of averaging out.

The isolation resistor was removed, which leaves the replica's own 17 kohm, and the VCM
decoupling grew from 1.8 to 5.4 pF (four 26 um plates), so the top plates share their error
with a sixth of their own capacitance each time they reconnect. Six frames in a row then gave
-1.32 to 0.37 mV at tt, -1.06 to -0.67 mV at ss_cold and -2.86 to -0.90 mV at ff_hot, each
step about 0.75 times the last, settling within 1 mV of VCM at rest.

Comparator layout
-----------------

The drawn comparator met DRC and LVS only after these slips were mended, each found by
``signoff extract signoff/comparator.toml comparator``:

- The clock-gate columns started at a fixed height inside the 0.84 um PMOS pads, which shorted
  CLK to VDDA. Each column now starts at its own device's gate contact.
- The qb stub was copied from q's mirror image, but qb lands on a lower track, so qb was open.
  Each side has its own stub.
- Via enclosures at the input-pair gates sat 0.115 um from the drain pads, and notches beside
  the tail strap and the q bridge broke the metal1 spacing in both decks. The enclosures are laid
  along x there, and the bridges are widened.
- The first placement put about 4 fF of wiring on ln and lp against the 0.5 fF estimate. The
  decision time at tt went from 2.18 to 4.24 ns, and the noise at ss_cold fell to 0.698 mV, under
  the 0.7 mV floor. CLKC now runs above the PMOS row, the isolation inverters sit beside the latch
  pair, and the gate columns are narrower.
- ln and lp first ran on different tracks, so their couplings to CLKC (0.30 against 0.19 fF) and
  to the isolation inverters differed. LVS still matched, but the offset was about 3 mV and OUT
  stopped toggling at 1.4 mV of overdrive. The long runs are now mirror images, and the offset of
  the extracted core is -0.17 mV.

The extracted netlist lists the mirrored devices' source and drain the other way round from the
schematic, and the ``comp_noise`` operating point then fell into a latched state at ss_hot,
ff_cold and ff_hot, which printed sigma of 1.9 to 2.9 V. The deck now sets a nodeset at the
latch's balance point.

Comparator sign-off with an undrawn bias cell
---------------------------------------------

The comparator's own configuration ended in SIGNOFF FAIL with the core clean, because its delay
bench also simulates ``vcm_bias``, which had no layout, so the row was only met on the
schematic. ``vcm_bias`` is now drawn as its own cell (layout/vcm_bias.tcl), and both cells pass
DRC and LVS. The kit's other KLayout deck (sky130A.lydrc) flagged a MIM plate over 40 um on a
side, so the 5.4 pF decoupling is four plates of 26 um, and it flagged the narrow metal3 and
metal4 straps leaving those plates, which now leave as 3.2 um tabs.

Comparator noise under the design floor at ss_cold
--------------------------------------------------

On the extracted core the comparator noise was 0.737 mV at ss_cold (``comp_noise``), inside the
0.7 to 1.5 mV window but under the 0.8 mV that the low-frequency noise budget needs. The wiring
on the latch nodes lengthens integration, and at -40 C the input pair's overdrive was the
smallest. The replica's bias current was raised from 4.5 to about 7 uA (RB from 140 to 84 um),
which lifts VCM by 30 to 40 mV and the pair's overdrive with it. With both cells extracted,
sigma is then 0.86 (tt), 0.88 (ss_cold), 0.98 (ss_hot), 0.83 (ff_cold) and 1.00 mV (ff_hot), a
spread of 1.2:1, for about 4 uW more from VREF, and VCM lies between 0.74 and 0.87 V.

The core resized for mismatch brings ss_cold back to 0.74 mV (Comparator noise spread over
mismatch). The 0.8 mV line was set for 0.33 to 0.41 mV of noise below 1 MHz, and the resized
core's larger input pair leaves 0.25 to 0.30 mV there over the corners. Over 40 mismatch samples
at ss_cold the estimator gains at least 7.34 dB (``make yield MC=40``).

Power-up bench still settling at the end of its run
----------------------------------------------------

The first power-up runs ended at 12 us, and at the slow corners the top plates still moved by
1.5 to 2 mV over the last 3 us, so the deck stopped without a figure, as it must. The run is now
16 us long and the settling check looks at its last 4 us.

Bootstrapped gate drive under its budget at ff, 125 C
-----------------------------------------------------

The ``bootswitch`` bench gave a boosted gate drive of 1.664 V at ff_hot, 0.84 VDDA, against the
0.85 VDDA budget, and 1.357 V (0.84 VDDA) at the crossing of fast transistors, 125 C and 1.62 V.
The hot junctions of the eleven segments and their gate line share more of the bootstrap
capacitor's charge. The tracking error stayed at 0.012 LSB or less. The capacitor grew from 3
to 4 pF (30 x 66 um), which gives 0.875 VDDA at ff_hot, 0.872 VDDA at the crossing and 0.91
VDDA at ss_cold.

Comparator noise read away from its balance point
-------------------------------------------------

The first model runs took each mismatch sample's comparator noise from ``comp_noise`` with both
inputs at VCM. With a mismatch offset of tens of millivolts the latch then sits well away from its
balance point, where the linearised noise means little. At ss_cold the four samples gave sigma from
0.59 to 1.49 mV, and sample 3 missed the SNDR row with 59.7 dB. In a conversion the SAR search
absorbs the offset, so the held residue leaves the comparator at its own threshold. The model now
runs the offset search first and sets the noise deck's inputs to that offset (parameter
``offset_in``, zero without mismatch). The same four samples then give 0.76 to 1.45 mV and at least
60.6 dB (``signoff sim signoff/phomlesar.toml model --corner ss_cold``). The spread that is left
follows the integration window, which mismatch moves from 1.1 to 2.5 ns at ss_cold.

Comparator noise spread over mismatch
-------------------------------------

The model bench run outside CI at ss_cold with 40 mismatch samples (``signoff sim
signoff/phomlesar.toml model --corner ss_cold --samples 40``) gave sample 1 a sigma of 0.76 mV,
sample 5 2.36 mV and sample 34 3.05 mV, with SNDR of 64.6, 55.7 and 53.0 dB. The operating point
of each sample's ``comp_noise`` deck at its own offset, on the extracted core, shows why.

.. list-table::
   :header-rows: 1

   * - sample
     - offset
     - window
     - input devices, current
     - input devices, region
   * - 1
     - -35.5 mV
     - 2.47 ns
     - 2.38 and 2.08 uA
     - both saturated, one 20 mV above its saturation voltage
   * - 5
     - -20.7 mV
     - 0.90 ns
     - 0.98 and 1.10 uA
     - both in weak inversion, 40 mV under threshold
   * - 34
     - -120.7 mV
     - 1.02 ns
     - 0.53 and 3.27 uA
     - one in triode (56 mV across it against 79 mV)

In sample 5 the pair's thresholds stand about 50 mV above the replica's, so the VCM that the
replica sets leaves the pair at half its current. In sample 34 the latch mismatch is balanced by
120 mV at the input, and the side that carries the current leaves saturation. In both the
integration window collapses to about 1 ns and sigma triples. The pair (0.7/0.15 um), the replica
(0.7/0.15 um) and the latch (0.5/0.15 and 0.42/0.35 um) were near minimum, which also gave the
52.4 mV offset sigma.

The fix gives every device of the offset path area, and the latch room at its balance point.
The attempts, each on the schematic with estimated wiring on the latch and drain nodes (2 fF on
ln and lp, 1.2 fF between them, 1.5 fF on dip and din, which reproduces the extracted core's noise
within 5 %), were:

.. list-table::
   :header-rows: 1

   * - pair and replica
     - latch nmos, pmos
     - sigma, ss_cold to ff_hot
     - offset sigma
     - reading
   * - 0.7/0.6
     - 1/0.3, 0.84/0.7
     - 1.92 (ss_cold) to 0.66 mV (ff_cold)
     - 12.0 mV
     - the long pmos take 0.86 V of the 1.62 V, so the pair is in triode at ss_cold
   * - 1.4/0.3
     - 1/0.3, 0.84/0.7
     - 0.50 to 1.39 mV
     - 11.1 mV
     - the wide pair's drains load dip and din, so sigma falls under the floor
   * - 0.7/0.6
     - 2/0.2, 3/0.35
     - 0.68 to 1.23 mV
     - 9.4 mV (7 samples)
     - headroom restored (87 mV over saturation), sigma now follows temperature
   * - 0.6/0.6
     - 2/0.2, 2/0.35
     - 0.75 to 1.28 mV
     - 13.9 mV (40 samples)
     - kept

Without mismatch sigma now follows temperature (0.75 mV at ss_cold to 1.28 mV at ff_hot), because
the window shortens as the latch PMOS threshold falls. The former design's flat figures came from
a pair close to triode at ss_cold, which is what mismatch took apart. A 5 um latch PMOS lengthened
the window at ss_cold (0.66 mV), a 1.5 um one left the pair 28 mV over saturation at ss_cold, and a
replica current lowered by 13 % brought ss_cold to 0.73 mV, so none of these was kept. The model
bench on the kept sizes at ss_cold (schematic, eight samples, samples 1 to 8) gave sigma from 0.73
to 0.81 mV, SNDR from 65.4 to 65.8 dB and estimator gain from 7.5 to 8.0 dB, where sample 5 had
missed by 4.3 dB.

The redrawn core put 2.6 fF of wiring on each of ln and lp against the 2 fF estimate, most of it
between the source and drain strips of the 2 um latch devices. Extracted and without mismatch,
sigma is 0.97 mV at tt, 0.74 mV at ss_cold, 1.21 mV at ss_hot, 0.81 mV at ff_cold and 1.29 mV at
ff_hot, within 0.013 mV of the schematic estimates, and the decision at 1.4 mV takes 5.98 ns at
ss_cold (``signoff sim signoff/phomlesar.toml comp_noise comp_delay`` at each corner). The
estimator table was built again for sigma_nom = 0.97 mV.

The larger pair costs sigma most at ff_cold, so the split of the variance was read there from
ngspice's per-device noise summary of the ``comp_noise`` deck, each device's density referred to
the input and weighted by the deck's own integration window. The former core was extracted from
its last layout for this reading, and the redrawn core's deck is that of the clean-clone
``.ci/run`` of 2026-12-25. Both were run once outside CI, and the summary is not kept as a bench.

.. list-table::
   :header-rows: 1

   * - term, ff_cold
     - former core, mV²
     - redrawn core, mV²
   * - input pair, flicker
     - 0.400
     - 0.141
   * - input pair, thermal
     - 0.199
     - 0.355
   * - latch pmos, thermal
     - 0.047
     - 0.129
   * - latch nmos, thermal
     - 0.031
     - 0.034
   * - total (sigma)
     - 0.682 (0.826 mV)
     - 0.663 (0.814 mV)

The pair's flicker noise falls by 0.259 mV², and the thermal noise of the pair (+0.157 mV²) and
of the latch pmos (+0.083 mV²) takes its place. The integration window is 1.02 ns on the
redrawn core against 0.76 ns on the former one.

Model agreement at a tie
------------------------

The row model_agreement compares the model's noiseless code with the transistors' at each of
the eight levels. At vdiff = -0.152 V the ideal code is 455.911, so the residue held after
D = 456 is -0.089 LSB, or -0.242 mV at the comparator. The comparator's own offset without
mismatch is about -0.25 mV, so that level sits on its threshold, and a shift of microvolts turns
all 18 repeats over and moves X by 2 T[18] = 1.41 LSB. Three attempts were made.

1. The model took no comparator offset, since mismatch is off. ``make typ`` gave a gap of
   1.41 LSB at this level and 0.41 LSB at 0.3526 V, where the LSB decision turned over.
2. The post now runs the offset search on the run's own cells with a bracket of 4 mV and a
   resolution of 10 uV (-0.262 mV at tt, -0.238 mV at ss_cold). The bracket is now 1 mV, which
   saves two trials and gives the same offsets. Rerun on the folders of the 40
   convert runs of ``make corners``, every other level and corner then agrees exactly, and ss_cold at -0.152 V is left with 1.41 LSB. The residue there lies 3 uV
   on the other side of the measured threshold.
3. A search to 1 uV at ss_cold stops at -0.2383 mV, where the comparator decides differently
   after a 0 and after a 1. Its threshold is therefore undefined to within its memory of the last
   decision, and the level lies inside that band. At tt the same search gives -0.2642 mV, 23 uV
   clear of the residue.

The transistor conversions are noiseless, so this tie decides the code. With the comparator's
noise of about 0.9 mV the same level would count about 9 ones, and the tie has no effect on a
real conversion. The row stayed open with its best figure, 1.41 LSB at ss_cold.

4. The model now takes the comparator's memory from the ``comp_memory`` bench: the threshold
   after a 0 and after a 1, and the step of the residue on the floating top plates at each change
   of decision (7 to 12 uV on the drawn core, from the coupling of the latched state into the
   inputs). On the redrawn core the offset without mismatch is 0.009 mV at ss_cold and at most
   0.038 mV at any corner, so the residue of -0.242 mV at -0.152 V lies a quarter of a millivolt
   clear of the threshold. The ``signoff run`` of ``signoff/phomlesar.toml`` on the redrawn core
   (run D) gave 0 LSB at all 40 level and corner pairs, and the row is met.

Top plates slow to reach VCM after the replica was resized
----------------------------------------------------------

With the replica at the input pair's 0.6/0.6 um, VCM at ss_cold came out 0.901 V, and the
``powerup`` bench at ss_cold stopped without a figure: the top plates still moved by 3 mV over
the last 4 us of its 16 us. A 24 us run gave 341 reset cycles against the limit of 320 (230 with
the former replica). On the 32 us run below VCM comes within 50 mV of its final value about 1 us
after the supply ramp ends, and within 5 mV 4.4 us after it. The top plates follow it through
the keepers (nfet_01v8_lvt, 0.5/1 um), whose gate sits at VDDA, so at 1.62 V and -40 C they have
only about 0.15 V of overdrive and a time constant of about 3.5 us on 15.4 pF, which a few
millivolts of VCM move a long way. The keepers are now 1 um wide, with 86 pA of off leakage at
ff, 125 C and 0.9 V, and ss_cold needs 233 cycles (``signoff sim signoff/phomlesar.toml powerup
--corner ss_cold,ss_hot``, with ss_hot at 181).

The tail of that settling is slow enough that 16 us was too short a run. At the crossing of slow
and cold with low resistors VCM is 0.931 V, and the top plates still moved by 1.15 mV over the
last 4 us, so ``make crossings`` stopped there without a figure. At ss_cold the end value itself
was still creeping, which understated the reset length by 5 cycles. The bench now runs for
32 us. Runs of 32 and 40 us give the same figures, 238 cycles at ss_cold and 241 at the
crossing (``signoff sim benches/crossings.toml powerup --corner ss_cold_lowrc,ss_cold --at
tstop=32e-6`` and the same at 40e-6), and 181 at ss_hot. In the waveform of the 32 us run at
ss_cold (the deck of the clean-clone ``.ci/run`` of 2026-12-25, run again with signoff's start-up
file) VCM and both top plates rise without overshoot. The top plates come within 5 mV of their
final value 7.4 us after the ramp, 3 us behind VCM, and within 1 mV at 11.8 us.

Drift transient at a coarser time step
--------------------------------------

The drift transient of ``comp_memory`` sets the floating plates one search step (10 uV) above
the threshold that the 20 ps trials found. At a 50 ps step the comparator's threshold moves by a
few microvolts, and at tt sample 2 of ``make model`` the first repeat no longer turned the
decision from 0 to 1, so the deck stopped. The drift transient keeps the 20 ps step of the
search. Only the small-overdrive decision, 0.1 mV past the threshold, runs at 50 ps.

Thick-oxide markers of the sampling segments
--------------------------------------------

With the eleven sampling segments 0.6 um apart, the kit's KLayout deck found four hvi.2a errors
(thick-oxide marker spacing under 0.7 um). Magic grows each device's marker by 0.185 um and
bridges the gaps in the parent cell, except at the lower corners of the 0.42 um segments beside
taller ones, where slivers of 0.025 um stayed. The segments now stand 0.34 um apart, so that
their markers overlap. In the same cell Magic's nwell.8 (2 um between thick-oxide wells) fired
because the well of the bootstrap plate's devices stood 1.89 um from the VDDA well of the
buffers, which now stands 2.29 um away.

Boosted gate wiring after extraction
------------------------------------

The drawn ``bootswitch`` gives G 30.6 fF against the 20 fF that the schematic estimated, but
about 17 fF of it is the coupling of the gate fingers to the source and drain strips inside the
segments, which scales with their width and which the estimate left out. At ff_hot the boosted drive reads 0.8727 VDDA on the
extracted cell against 0.8734 on the former schematic, and 0.8689 against 0.8710 at the fast,
hot, low-supply crossing (``signoff sim`` of ``bootswitch`` at vdiff = 1.3, on 2026-12-25). Magic
also adds the area capacitance of metal4 over metal3 under every MIM plate, about 4.2 % of the
plate, in parallel with the kit's own MIM model, which already holds the plate capacitance. On
the 4 pF bootstrap plate that is 169 fF, and without it the drive at ff_hot is 0.8673 VDDA, still
above 0.85. The same excess sits on every CDAC unit and scales every weight alike, so it cancels
in the ratios and raises the top-plate gain by a fraction of a percent.

Top plate lifted at the MSB trial
---------------------------------

On the first extracted ``drivers`` the top plate TOPN peaked at 1.76 V at tt and 1.894 V at
ss_cold when the drivers turned on with the MSB trial, against 1.625 V on the schematic and the
1.98 V of thin_oxide_stress. ENB came from ENI through one more inverter, so every output pmos
turned on before any output nmos. Plates that were to fall floated for that gap and were lifted by
their rising twins, and the top plate with them. The extracted ENI and ENB lines (47 fF each and
16 fF between them, switching in opposite directions) stretched the gap from 0.115 to 0.176 ns.
ENB is now taken from EN itself, and the first stage that makes ENX is four times wider, so ENI
and ENB switch within 20 ps of each other. The top plates now peak at their settled value (1.51 V
at tt), and thin_oxide_v reads 1.572 V at tt, 1.558 V at ss_cold and 1.526 V at ff_hot
(``signoff sim`` of ``bootswitch`` at vdiff = 1.3 on the extracted cell, 2026-12-25). An
intermediate version with ENB clearly first pulled TOPP down to -0.47 V, and the present one
leaves -0.16 V against -0.13 V on the schematic.

CDAC units with no room for their vias
--------------------------------------

Magic keeps the metal3 of other plates 1.34 um from a capm edge, so at a uniform 4.1 um pitch a
2.6 um unit has no room beside it for the via2 that takes its bottom plate down to its bit's
strap, and no via2 may sit under capm. The rows now come in pairs, 1.5 um apart with 1.9 um
between pairs, and each plate reaches into the wide gap for its own via2. The row pitch
alternates between 4.1 and 4.5 um.

CDAC top-plate parasitic and uneven bit weights
-----------------------------------------------

Figures here are from the extracted ``cdac`` at tt (``topplate`` and ``cdac_mm``). The first
drawn array joined the top plates with metal4 lines along the rows, which gave each
top plate 111 fF to VSSA from their fringe over the gaps. The next cut crossed the lines over
the bottom-plate straps, which coupled each crossing into whatever strap lay below: bit 5 came
out 0.07 unit low, bit 9 0.06 unit low, and the DNL about 0.13 LSB. A top-plate line placed
along the middle row gap coupled only to the two middle rows, and put bit 0 and the dummy 1.4 %
high. Each column now has its own metal4 line with small top contacts, every unit has its own
metal2 and metal1 under its half of each gap, the straps run beside the column's middle, bits 1
and 0 and the dummy run on metal1 under a grounded cover, and the common top-plate line runs
along the array's top gap. Each top plate has 60.8 fF to VSSA, the coupling of a top plate to
its own bottom plates is equal within 0.006 fF a unit (bit 3 within 0.010 fF and bit 2 within
0.032 fF), and these couplings scale with their bits, so they count as DAC capacitance.

Offset from the shorting switch's drains
----------------------------------------

The shorting switch MTS drawn as one device of four fingers gave TOPP three drain strips and
TOPN two, about 4 fF of imbalance, and a mid-scale offset of -0.06 LSB in ``cdac_mm`` on the
extracted array at tt. MTS is
now drawn as two halves of two fingers, turned against each other, which netgen merges into the
schematic's one device.

Script slips that LVS found in the CDAC
---------------------------------------

While the CDAC script was written, LVS found four slips before any simulation: the buffer loop
reused the keepers' column variable, so the keeper gate line shorted TB to VCM; a sign error put
the P array on the right, where its top-plate exit crossed the axis into TOPN; an off-by-one in
the bit map left bit 6 without a column; and the top-plate line stopped 0.2 um short of its via
stack, so every top plate floated. Each was mended in the script, and the layout matched on the
next run.

Model agreement lost to the estimated top-plate coupling
--------------------------------------------------------

The first clean-clone ``.ci/run`` with every leaf extracted missed model_agreement: at
vdiff = -0.578 V the transistors gave D = 300 and k = 0 at tt, ff_cold and ff_hot, where the
model gave k = 18, a gap of 1.375 LSB, and at 0.3526 V they gave D = 641 where the model gave
640. The first estimate in ``spice/routes.spice`` coupled each top plate to the gate nets of its
bit 9 driver slice with 1 fF each. Those nets sit at VDDA and VSSA while the drivers are off and
then follow the MSB, so they put about 0.085 LSB on the held residue with the sign of the MSB,
which the model's CDAC weights (from ``cdac_mm``, without the drivers) do not hold. With the
boosted-gate coupling (3.6 fF, about 0.05 LSB at -0.578 V) it outweighed the 0.117 LSB residue
of that level. Magic's extraction of the drivers and one bootstrapped switch placed 1 um below the
arrays found no coupling from either top plate to those nets, because the top plates leave the
array at its far edge. The driver gate allowance is now 0.1 fF, the 3.6 fF of the boosted gates
stays, and both levels give a gap of 0 at tt and ff_hot (``signoff sim signoff/phomlesar.toml
convert --corner tt,ff_hot`` at both levels, 2026-12-25). The macro must therefore keep the
top-plate routes clear of the driver slices.

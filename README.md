# phomlesar

phomlesar is a 10-bit, 1 MS/s differential SAR ADC for the rail and current telemetry channel of a
power-management chip, in SKY130. After the ten SAR decisions the comparator fires 18 more times on
the held residue, and the count of ones selects a signed correction from a 19-entry
maximum-likelihood table. The output is a 10.6 fixed-point code. The design starts from the 65 nm
converter of Jayaraj et al., "Maximum Likelihood Estimation Based SAR ADC", and moves it to MIM
unit capacitors, a 1.8 V supply and a wider range of corners.

## Block diagram

```
 VINP -- 50 ohm -- bootswitch (P) -- BPP[10:0] --+-- cdac P array --- TOPP --+--> comparator INN
 VINN -- 50 ohm -- bootswitch (N) -- BPN[10:0] --+-- cdac N array --- TOPN --+--> comparator INP
                        ^ SAMPLE                 |        ^ TPS   ^ VCM <------ vcm_bias (from VREF)
 VREF ------------------------------------- drivers (22 tri-state, from VREF, twin shorts)
                                                 ^ DRV_EN, BPS, DP[10:0], DN[10:0]
 CLK 32 MHz ---------------------------------> sar_ctrl <--------------------- comparator OUT
                                                 |
                                                 +--> DOUT[15:0], DVALID
```

| block | form | contents |
|---|---|---|
| `bootswitch` | xschem, placed once a side | bootstrap circuit driving a thick-oxide sampling switch split in 11 segments, one a bit group |
| `cdac` | xschem | 2 x 1024 cap_mim_m3_1 units of 15 fF, the top-plate switches to VCM and the switch between the top plates with a gate doubler, and low-threshold keepers that hold the top plates on VCM while TG is not boosted |
| `comparator` | xschem, drawn | clock gate and its buffers, StrongARM latch, NAND SR latch and output buffer |
| `vcm_bias` | xschem, drawn | replica of one comparator input device biased from VREF through a kit resistor, and 5.4 pF of VCM decoupling |
| `drivers` | xschem | 22 tri-state inverters from VREF with buffers from VDDA, sized per bit, and 11 switches that short each P bottom plate to its N twin while BPS is high |
| `phomlesar` | SPICE | the five leaves wired together |
| `phomlesar_cosim` | SPICE | `phomlesar` with `sar_ctrl` in d_cosim through Icarus |
| `sar_ctrl` | SystemVerilog | sequencer, SAR register, ones counter, table and adder |

The design has no feedback amplifier and no self-biased block. VCM comes from a diode-connected
replica fed from VREF through a resistor, which needs no start-up circuit.

## Reset

In reset the controller holds SAMPLE low, TPS high, the drivers on at mid-scale and the
comparator disabled. TG is not boosted then, and the keepers hold the top plates on VCM. The
cycle that leaves reset turns the drivers off, lowers TPS for half a cycle to charge the gate
doubler and then shorts the bottom-plate twins (BPS), exactly as cycle 31 of every frame does.
After VDDA and VREF reach their final values, reset must be held for at least 230 clock cycles
(7.2 us at 32 MHz) before the first conversion, which is the worst corner (ss_cold) of the
`powerup` bench in run C. The converter benches start from their DC operating point, which is
the settled reset state, and then hold reset for four cycles.

## Drawn cells

The comparator core with its clock buffers and `vcm_bias` are drawn by the Magic Tcl scripts in
`layout/` (`make layout`). `signoff/comparator.toml` holds both to zero DRC errors in KLayout and
Magic, an LVS match in netgen, and the comparator's decision time on their extracted netlists.
`signoff/phomlesar.toml` lists the same layouts, so every converter bench simulates the extracted
comparator and `vcm_bias`. The other leaves are schematics with junction areas and estimated wire
loads.

| cell | area | wiring capacitance |
|---|---|---|
| `comparator` | 252.2 um2 (14.0 x 18.0 um) | 48.1 fF |
| `vcm_bias` | 3316 um2 (59.1 x 56.2 um) | 254 fF, nearly all on VCM |

![comparator layout](doc/comparator_layout.png)

## Results

Run C is the `signoff run` of both configurations that `.ci/run` made on a clean clone of this
tree on 2026-12-24. The comparator and `vcm_bias` are extracted layouts, the other leaves
schematics. The transistor runs are noiseless, because ngspice devices are silent in transient,
so noise is judged by the model. The model takes each corner's CDAC steps and comparator offset
and noise from block simulations at four mismatch samples, with the comparator noise an estimate
from `.noise`.

| row | limit | result | corners | source |
|---|---|---|---|---|
| conversion, eight DC inputs, code error, worse of two frames | at most 2 LSB | 0.79 LSB worst | all five | transistors, run C |
| conversion at typical | at most 1 LSB | 0.79 LSB worst | tt | transistors, run C |
| model agreement, eight DC codes | at most 1 LSB | 0 LSB, except 1.41 LSB at ss_cold and -0.152 V, open | all five | model against transistors, run C |
| SNDR at -1 dBFS | at least 60 dB | 60.8 dB worst (ss_cold, sample 3), 63.5 dB worst corner mean | all five, 4 samples | model, run C |
| estimator gain, SNR with over without | at least 5 dB | 6.0 dB worst (ss_cold, sample 3) | all five, 4 samples | model, run C |
| SNDR at typical (stretch) | at least 64 dB | 64.2 dB worst sample, 64.6 dB mean | tt, 4 samples | model, run C |
| comparator noise sigma | 0.7 to 1.5 mV | 0.83 (ff_cold) to 1.00 mV (ff_hot) | all five | extracted, `.noise`, run C |
| comparator decision at 1.4 mV | at most 10 ns | 4.89 ns | ss_cold | extracted, run C |
| supply rejection, code shift | at most 1 LSB | 0 LSB | all five | transistors, run C |
| power, VDDA and VREF | at most 150 uW | 87.0 uW at negative full scale (24.7 uW VDDA, 62.3 uW VREF) | tt | transistors, run C |
| comparator offset before trim, sigma (stretch) | none | 40.1 mV from 10 samples (run C), 52.4 mV from 40 (make corners) | tt | extracted |
| CDAC mid-scale offset before trim, sigma (stretch) | none | 0.015 LSB from 10 samples (run C), 0.019 LSB from 40 (make corners) | tt | schematic |
| controller against its reference | 0 failures | 0 of 80102 comparisons | none | RTL in Icarus, run C |
| controller reset test | 0 unknown outputs | 0 | none | RTL in Icarus, run C |
| controller routing violations | 0 | 0 | slow and fast | routed controller, run C |
| controller setup slack, 5 % derate | at least 0 ns | 0.327 ns | slow | routed controller, run C |
| controller hold slack, 5 % derate | at least 0 ns | 0.296 ns | fast | routed controller, run C |
| held common mode against VCM at rest (own row) | at most 20 mV | 3.9 mV (ff_cold) | all five | transistors, run C |
| reset length after power-up (own row) | at most 320 cycles | 230 cycles (ss_cold) | all five | transistors, run C |
| thin-oxide stress at the sampling nets (own row) | at most 1.98 V | 1.57 V | all five | schematic, run C |
| comparator node stress (own row) | at most 1.98 V | 2.13 V at ff_cold and ff_hot, open | all five | extracted, run C |
| tracking error at the sampling instant (own row) | at most 0.1 LSB | 0.0011 LSB (ss_hot) | all five | schematic, run C |
| top-plate switch resistance (own row) | at most 190 ohm | 86 ohm (ss_hot) | all five | schematic, run C |
| top-plate gain G (own row) | at least 0.99 | 0.9958 | all five | schematic, run C |

The model's figures, the mean over the four samples at each corner, are those of `make model`,
which runs the same bench with the same seeds as CI:

| corner | SNDR | SNR | SNDR without estimator | SNR without estimator | estimator gain | sigma | sigma below 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 64.55 dB | 64.56 dB | 57.21 dB | 57.22 dB | 7.35 dB | 0.86 mV | 0.37 mV |
| ss_cold | 63.51 dB | 63.53 dB | 56.39 dB | 56.40 dB | 7.13 dB | 1.08 mV | 0.33 mV |
| ss_hot | 63.84 dB | 63.87 dB | 56.25 dB | 56.27 dB | 7.59 dB | 1.07 mV | 0.34 mV |
| ff_cold | 64.09 dB | 64.11 dB | 57.30 dB | 57.31 dB | 6.80 dB | 0.82 mV | 0.41 mV |
| ff_hot | 63.89 dB | 63.91 dB | 56.55 dB | 56.56 dB | 7.35 dB | 0.99 mV | 0.39 mV |

Averaged over a -1 dBFS sine the converter draws 76.0 uW at tt (24.4 uW from VDDA and 51.7 uW
from VREF), from the power bench at eight phase levels of the sine (`make sine_power`,
2026-12-24).

The noiseless codes are the same at every corner, so every conversion lies 0.70 LSB (the table's
end value) from its SAR code, and the worst error, 0.79 LSB, comes from a residue near the
half-LSB boundary. The model agrees with the transistors at 39 of the 40 level and corner pairs.
At ss_cold and -0.152 V the held residue lies 3 uV from the comparator's threshold, inside its
memory of the last decision, so the noiseless repeats turn over and the gap is 2 T[18], 1.41 LSB
(Design failures, model agreement at a tie). One two-frame conversion (2.2 us) took 103 s of CPU
time at tt and 95 s at ss_cold (`signoff sim signoff/phomlesar.toml convert --corner tt --at
vdiff=1.3024` under `/usr/bin/time`, user plus system time), and its post spends about 50 s more
on the model's block simulations. The `.ci/run` of run C took 32 min 42 s of wall time on 8 cores (make test 1958 s, of which
the planted faults took 641 s), over the 30 minutes that CI aims at.
The codes at the eight levels, with the model's, are printed by `make typ`.

The untrimmed comparator offset is large, because the input pair and the latch are near minimum
size for speed and noise. It shifts every code of a conversion alike and is reported, not
limited.

Open items, with their reasons, are listed in `signoff/pending`. The datasheet, the design review
with its results, every design failure met so far with its cause and fix, and the runs made
outside CI (corners with mismatch, the crossings of the specification's ranges, and steady state
over twelve frames) are kept under `doc/`.

## Set-up

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, the sky130A kit under
`PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and a Yosys that has
`read_slang`, and `signoff`, the sign-off command. `signoff` judges every figure against the
specification's limits, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

```
make typ     # the eight DC levels at typical, whole converter as transistors
make test    # pytest, then signoff run on every configuration in signoff/
```

Both targets create a Python environment in `build/venv` with the packages in
`requirements.txt` and netlist the xschem cells into `build/xschem`, and `make test` also draws
the layouts with Magic. Magic, netgen and KLayout are needed for the layouts.

| target | what it runs |
|---|---|
| `make layout` | both layout scripts, `signoff run signoff/comparator.toml`, and the comparator's noise and delay benches on the extracted netlists at tt |
| `make corners MC=40` | the eight DC levels at every corner, and 40 mismatch samples of the comparator offset and the CDAC weights at tt |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make steady` | twelve conversions in a row at tt and ss_cold |
| `make model N=4096` | the model bench at every corner with its four mismatch samples, then the spectra, the corner plot and the table in `doc/` |
| `make sine_power` | the power bench at eight phase levels of a -1 dBFS sine at tt, and their average |
| `make logic` | the controller's Icarus bench and reset test against the Python reference |
| `make cases` | regenerates the controller's cases in `tests/cases/` |
| `make flow` | the controller through the stock OpenROAD flow, timed at the slow and fast corners |
| `make datasheet` | `doc/datasheet.rst` from the last `signoff run` of each configuration, `make model` and `make sine_power` |

## Layout of the tree

| folder | contents |
|---|---|
| `design/` | xschem leaf cells, and the scripts that type out the CDAC array and the drivers |
| `spice/` | the levels above the leaves |
| `rtl/` | controller, its d_cosim wrapper and its generated table |
| `phomlesar/` | estimator table, the model of errors and noise, the controller's reference, and the measurement code of the benches |
| `benches/` | ngspice decks, the controller's Icarus testbench, and the configuration of the runs outside CI |
| `layout/` | Magic Tcl of the drawn cells, and the script of the layout picture |
| `flow/` | the controller's OpenROAD configuration, constraints and timing script |
| `signoff/` | configurations, the copies of the locked limits, `pending` |
| `tests/` | pytest, with `cases/` and `faults/` |
| `doc/` | datasheet, design review, design failures, runs outside CI, the model's spectra and the layout picture |

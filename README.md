# phomlesar

phomlesar is a 10-bit, 1 MS/s differential SAR ADC IP in SKY130 for the rail and current
telemetry channel of a power-management chip. After the ten SAR decisions the comparator fires 18
more times on the held residue, and the count of ones selects a signed correction from a 19-entry
maximum-likelihood table, so the output is a 10.6 fixed-point code. The design starts from A.
Jayaraj, S. T. Chandrasekaran, A. Ganesh, I. Banerjee and A. Sanyal, "Maximum Likelihood
Estimation Based SAR ADC", and moves it from 65 nm to MIM unit capacitors, a 1.8 V supply and a
wider range of corners (datasheet, Changes from the published design).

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

| block | schematic | layout | benches | rows |
|---|---|---|---|---|
| `bootswitch` | [design/bootswitch.sch](design/bootswitch.sch) | [layout/bootswitch.tcl](layout/bootswitch.tcl) | `bootswitch` | tracking_error, boosted_gate_drive, thin_oxide_stress |
| `cdac` | [design/cdac.sch](design/cdac.sch), typed out by `design/cdac_array.py` | [layout/cdac.tcl](layout/cdac.tcl) | `topplate`, `cdac_mm` | topplate_switch, top_plate_gain, cdac_offset |
| `comparator` | [design/comparator.sch](design/comparator.sch) | [layout/comparator.tcl](layout/comparator.tcl) | `comp_noise`, `comp_delay`, `comp_offset`, `comp_memory` | comparator_noise, comparator_decision, comparator_node_stress, comparator_offset, comparator_offset_40, comparator_offset_nominal, comparator_hysteresis, held_residue_drift, decision_small_overdrive |
| `vcm_bias` | [design/vcm_bias.sch](design/vcm_bias.sch) | [layout/vcm_bias.tcl](layout/vcm_bias.tcl) | `vcm`, `powerup` and the comparator benches | vcm_spread, reset_length |
| `drivers` | [design/drivers.sch](design/drivers.sch), typed out by `design/drivers_slices.py` | [layout/drivers.tcl](layout/drivers.tcl) | `bootswitch`, `powerup`, `power` | msb_settling, reset_length, power |
| `phomlesar`, `phomlesar_cosim` | [spice/phomlesar.spice](spice/phomlesar.spice), [spice/phomlesar_cosim.spice](spice/phomlesar_cosim.spice), routes between the leaves in [spice/routes.spice](spice/routes.spice) | the leaves' | `convert`, `psrr`, `power` | conversion, conversion_typ, model_agreement, held_common_mode, supply_rejection, power |
| `sar_ctrl` | [rtl/sar_ctrl.sv](rtl/sar_ctrl.sv) | [flow/](flow/) (stock OpenROAD flow) | `logic`, `flow` | logic_bench, logic_reset, flow_route, flow_setup, flow_hold |
| model | [phomlesar/model.py](phomlesar/model.py) | none | `model` | sndr, estimator_gain, sndr_typ |

Decks are `benches/NAME.sp`. `signoff/phomlesar.toml` names the converter's benches and rows,
`signoff/comparator.toml` holds the drawn comparator and `vcm_bias` to DRC, LVS and
comparator_decision on their extracted netlists, and `signoff/dac.toml` does the same for the
drawn CDAC, drivers and bootstrapped switch with the rows of their own benches.

## Set-up

```
make typ     # the main job: eight DC levels at typical, the whole converter as transistors
make test    # pytest, then signoff run on every configuration in signoff/ (.ci/run calls this)
```

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, netgen, KLayout, the
sky130A kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and a Yosys
that has `read_slang`, and `signoff`, the sign-off command. The last line that `signoff run`
prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`. Both targets create a Python environment in
`build/venv` from `requirements.txt`, netlist the xschem cells into `build/xschem` and draw the
layouts into `build/layout`.

## Results

The datasheet (`doc/datasheet.rst`, written by `make datasheet` from the run records) holds
every row with its minimum, typical and maximum. The headline rows are:

| row | limit | result | corners | source, run |
|---|---|---|---|---|
| conversion, code error of eight DC inputs | at most 2 LSB | 0.60 LSB | all five | transistors, every leaf extracted, run G |
| conversion at typical | at most 1 LSB | 0.60 LSB | tt | transistors, every leaf extracted, run G |
| model agreement on the eight DC codes | at most 1 LSB | 0 LSB | all five | model against transistors, run G |
| SNDR at -1 dBFS | at least 60 dB | 61.97 dB, worst of 200 samples | all five, 40 samples each | model, run Z |
| estimator gain | at least 5 dB | 6.72 dB, worst of 200 samples | all five, 40 samples each | model, run Z |
| SNDR at typical (stretch) | at least 64 dB | 64.72 dB, worst of 40 samples | tt | model, run Z |
| comparator noise sigma | 0.7 to 1.5 mV | 0.74 (ss_cold) to 1.29 mV (ff_hot) | all five | extracted comparator, `.noise` estimate, run G |
| comparator decision at 1.4 mV | at most 10 ns | 5.98 ns | ss_cold | extracted comparator, run G |
| comparator offset before trim, sigma of 40 samples | at most 21 mV | 12.94 mV | tt | extracted comparator, run G |
| VCM spread, sigma of 40 samples | at most 10 mV | 7.68 mV | all five | extracted `vcm_bias`, run G |
| supply rejection, mid-scale code shift | at most 1 LSB | 0 LSB at every phase | all five | transistors, run G |
| power from VDDA and VREF | at most 150 uW | 101.2 uW at negative full scale | tt | transistors, run G |
| differential top-plate gain | at least 0.99 | 0.9907 | ff_cold, ff_hot | extracted CDAC, run G |
| MSB trial settling in 13 ns | at most 0.1 LSB | 0.004 LSB | all five | extracted drivers and CDAC, run G |
| boosted gate drive | at least 0.85 VDDA | 0.873 VDDA | ff_hot | extracted bootstrapped switch, run G |
| comparator node stress | at most 1.98 V | 2.13 V (open) | ff_cold | extracted comparator, run G |

Run G is the `signoff run` of the three configurations that `.ci/run` made on a clean clone of
this tree on 2026-12-25, with every leaf extracted from its layout, and the datasheet is generated
from it. Run Z is `make yield MC=40` from the same tree on the same day (Yield over mismatch).
The transistor runs are noiseless, because ngspice devices are silent in transient, so noise is
judged by the model, which takes each corner's CDAC steps and comparator offset, memory and noise
from block simulations at that corner and sample.

## Operation

In reset the controller holds SAMPLE low, TPS high, the drivers on at mid-scale and the
comparator disabled, and keepers hold the top plates on VCM. The cycle that leaves reset turns
the drivers off and shorts the bottom-plate twins (BPS), as cycle 31 of every frame does. After
VDDA and VREF reach their final values, reset must be held for the reset length that the
datasheet gives (row reset_length), and the first conversion after it is valid. The converter
benches start from their DC operating point, which is the settled reset state, and then hold
reset for four cycles.

Every leaf is drawn by a Magic Tcl script in `layout/` (`make layout`), and every bench
simulates the extracted netlists, with capacitance only. The leaves stay separate cells until a
macro places them, so the routes between them (the top plates to the comparator, the bottom-plate
straps to the drivers and the sampling segments, and the top plates' coupling to the boosted
gates and the MSB drivers' gates) are estimates in `spice/routes.spice`.

Open items, each with its reason, are listed in `signoff/pending`. The design review with its
latest results, every design failure with its cause and fix, and the runs made outside CI
(corners with mismatch, the crossings of the specification's ranges, steady state, yield over
mismatch) are kept under `doc/`.

| target | what it runs |
|---|---|
| `make layout` | every layout script, `signoff run` of `signoff/comparator.toml` and `signoff/dac.toml`, and the comparator's noise and delay benches on the extracted netlists at tt |
| `make corners MC=40` | the eight DC levels at every corner, and 40 mismatch samples of the comparator offset and the CDAC weights at tt |
| `make yield MC=40` | the model at every corner and the comparator offset at tt over 40 mismatch samples, with every miss listed |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make steady` | twelve conversions in a row at tt and ss_cold |
| `make model N=4096` | the model bench at every corner with its four mismatch samples, then the spectra and the table in `doc/` |
| `make sine_power` | the power bench at eight phase levels of a -1 dBFS sine at tt, and their average |
| `make logic`, `make flow` | the controller's Icarus bench and reset test, and the controller through the stock OpenROAD flow |
| `make cases` | regenerates the controller's cases in `tests/cases/` |
| `make datasheet` | `doc/datasheet.rst` from the last `signoff run` of each configuration, `make model`, `make yield` and `make sine_power` |

| folder | contents |
|---|---|
| `design/` | xschem leaf cells, and the scripts that type out the CDAC array and the drivers |
| `spice/` | the levels above the leaves |
| `rtl/` | controller, its d_cosim wrapper and its generated table |
| `phomlesar/` | estimator table, the model of errors and noise, the controller's reference, the measurement code of the benches, and the datasheet generator |
| `benches/` | ngspice decks, the controller's Icarus testbench, and the configuration of the runs outside CI |
| `layout/` | Magic Tcl of the drawn cells, and the script of the layout picture |
| `flow/` | the controller's OpenROAD configuration, constraints and timing script |
| `signoff/` | configurations, the copies of the locked limits, `pending` |
| `tests/` | pytest, with `cases/` and `faults/` |
| `doc/` | datasheet, design review, design failures, runs outside CI, the model's spectra and the layout picture |

# orpine-sigma

orpine-sigma is a monitor ADC hard macro for an optical transceiver. It turns the receive-power
and laser-bias sense voltages into a 1-bit bitstream with a second-order continuous-time CIFF
delta-sigma modulator, clocked at 3.072 MHz with OSR 64 (24 kHz band). It runs on the IHP SG13G2
sg13_hv devices from a 3.0 to 3.6 V analogue supply over -40 to 95 C, with a 1.2 V logic
supply for its wake-up sequencer and digital pins. Full scale is +-1.0 V differential, set by
the references VREFP and VREFN.

The first integrator takes its feedback from a 4-tap semi-digital FIR DAC, so that clock jitter
and the first OTA's slew stay harmless. A compensation DAC into the second integrator restores
the loop, and every coefficient, compensation included, comes from impulse-invariant matching
to the noise transfer function (1 - z^-1)^2.

```
             +------------------------ C_ff -----------------------------+
             |                                                            v
 INP/INN --R_in--+--[ int1: ota_tc, C1 ]-- x1 --R2--+--[ int2: ota_tc2, C2 ]-- q --> comp_sa --> dff_ms --> BS
                 ^                                   ^                          (CK)       (CKD)    |
                 | FIR DAC: 4 x 500 kohm taps        | compensation DAC: bridged-T networks          |
                 | on v[n], v[n-1], v[n-2], v[n-3]   | on v[n] .. v[n-3]                             |
                 +------------------ dff_ms delay line on CKD  <-------------------------------------+

 bias_bm (beta multiplier, start-up, PD gating, bias-good) -- lvl_dn --> wake_seq --> release, READY
 CLK -- lvl_up --> clk_gen (PD gating, CK, CKD = CK + tau_d)
```

## Results

Both integrators are drawn, and every bench that holds one simulates its extracted layout. The
whole circuit converts with every analog block as transistors, both integrators as their
extractions and the sequencer in d_cosim. The figures below are from the CI run of commit
42fb719 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25). It ended SIGNOFF PASS on
`orpine_sigma_int1` and `orpine_sigma_int2` and SIGNOFF OPEN on `orpine_sigma`, with `sndr`
the only open row, and all 14 whole-circuit runs went to their end. The limits are the
specification's. The worst value of each row over the corners and points:

| row | limit | worst value | where | source |
|---|---|---|---|---|
| dc_error (-0.5, 0, +0.5 FS, every corner) | <= 1 % FS | 0.315 % FS | ff_hot, +-0.5 FS | schematic, int1 and int2 extracted, whole circuit |
| dc_error_typ | <= 1 % FS | 0.291 % FS | tt, -0.5 FS | same |
| dc_error_mismatch (5 samples at +0.5 FS) | <= 1 % FS | 0.497 % FS | tt, sample 4 | same |
| active_current | <= 1.0 mA | 0.625 mA | tt, +0.5 FS | same |
| wake_time | <= 20 us | 12.67 us | ss_cold | same, from the +0.5 FS runs |
| wake_mean | <= 2 % FS | 0.78 % FS (one step of the 256-bit mean) | ff_hot | same |
| x1_cm_wake, q_cm_wake (own rows) | <= 50 mV | 28.1, 40.3 mV | ff_hot | same |
| pd_current (95 C) | <= 2 uA | 1.32 uA | ff_hot | same, with the routed sequencer on the kit's cells |
| ota1_gain, ota1_ugf | >= 60 dB, >= 31 MHz | 66.7 dB, 140.5 MHz | ss_cold | int1 and int2 extracted, with their loads |
| ota1_pm, ota1_cm_pm | >= 55 deg | 69.7, 80.6 deg | ff_hot | same |
| ota2_gain, ota2_ugf | >= 60 dB, >= 31 MHz | 71.5 dB, 45.4 MHz | ss_cold | int2 and int1 extracted, with their loads |
| ota2_pm, ota2_cm_pm | >= 55 deg | 84.1, 93.1 deg | ff_hot | same |
| bias_start_ramp, bias_start_wake | >= 5 uA | 7.38 uA | ss_cold | schematic, bias with the sequencer |
| loop_impulse | <= 1 % | 0.310 % | tt | schematic, int1 and int2 extracted, loop filter and both DACs |
| ota1_offset, ota2_offset (own rows, 3-sigma, 30 samples) | <= 3.1, 50 mV | 2.52, 2.84 mV | tt | schematic, int1 and int2 extracted |
| comp_offset (own row, 3-sigma, 30 samples) | <= 100 mV | 58.6 mV | tt | schematic |
| seq_bench, seq_reset | 0 | 0 | | RTL in Icarus |
| seq_slack_slow, seq_slack_fast | >= 0 ns | 0.675, 0.225 ns | | routed sequencer, 5 % derate |
| seq_route | 0 violations | 0 | | routed sequencer |
| ota1_pm_drawn (`orpine_sigma_int1`) | >= 55 deg | 69.3 deg | ff_hot | int1 extracted, alone; DRC 0, LVS matched, area 66731 um2 |
| ota2_pm_drawn (`orpine_sigma_int2`) | >= 55 deg | 84.5 deg | ff_hot | int2 extracted, alone; DRC 0, LVS matched, area 72456 um2 |
| dac_edge_spread (stretch) | <= 20 ps | 6 ps (met) | ff_hot | schematic, delay line and taps |
| sndr, sndr_stretch | >= 72 dB, >= 76 dB | 68.73 dB (missed, out of reach; 70.04 tt, 71.36 ff_hot) | ss_cold | model, mean of 8 records, block figures from the extracted integrators |
| sndr_loss (own row) | <= 1 dB | 0.22 dB | ff_hot | model against its own ideal loop |
| model_agree | <= 0.5 % FS | 0.036 % FS | tt, ss_cold | model with the bench's source and references, beside the whole circuit at +0.5 FS |

The offset rows are the design's own, set by the DC error budget at +0.5 FS
(`doc/dc_error_budget.rst`). All five planted faults were caught in that run:
`cmfb_bypass_slip` (the CMFB bypass capacitors tied to AVSS, in the schematic and in the
drawing of both integrators) fails ota2_cm_pm, `vcmo_ladder_slip` (the VCN-to-VCMO resistor of
the bias generator typed ten times too long) fails sndr_loss, `wake_count_slip` (READY one
clock early) fails seq_bench, and `int1_layout_slip` and `int2_layout_slip` fail LVS. The SNDR
rows miss because NTF (1 - z^-1)^2 with one bit allows about 70 dB at -6 dBFS and OSR 64; the
analysis and three attempts are in `doc/design_notes.rst` (Model and SNDR), and
`doc/datasheet.rst` is the user's guide. Every row that is not met stands in
`signoff/pending`. signoff prints an error on `sndr` because it takes each locked out_of_reach
entry as a file name; the row stays open and that is listed in `signoff/pending`
(`sndr_out_of_reach_records`). `doc/results.rst` (`make results`) holds every row at every
corner from the same run.

The runs outside CI, each on the circuit as it is now unless said otherwise:

| run | limit | value | source and run |
|---|---|---|---|
| overload_wake (own row, tt, +-1.2 FS for 64 cycles, then +0.5 FS) | <= 2 % FS | 0.291, 0.303 % FS | schematic, int1 extracted, whole circuit; `long/orpine_sigma_long.toml` (`make long`), in the main configuration of the clean-clone CI run of 981d0a8, 2026-12-25 |
| dvdd_loss_current, dvdd_return (own rows, every corner) | <= 2 uA, >= 32 cycles | 1.33 uA (ff_hot), 36.98 cycles (ff_hot) | same run |
| DC sweep, -1 to +1 FS at tt | | all nine inputs converted; error 0.133, 0.291, 0.448 % FS at 0.25, 0.5, 0.75 FS of either sign; overloaded at +-1 FS | schematic, `make dc_sweep` before the present reset and before the lean cells, table in `doc/dc_sweep.rst` |
| crossing corners (six) | the rows' limits | every row that these benches judge is met there except SNDR (69.20 to 71.21 dB, model); dac_edge_spread (stretch) 3 to 6 ps | schematic with int1 extracted, `make crossings` on the working tree of 981d0a8, 2026-12-25, table in `doc/crossings.rst`; the sixth corner is ss, -40 C, AVDD 3.6 V, DVDD 1.08 V, and the model bench runs at every corner |

The budget behind the offset limits is in `doc/dc_error_budget.rst`, the review cases and the
runs that cover them in `doc/design_review.rst`, and each failure met while designing, with
its cause and fix, in `doc/design_notes.rst`.

### CI time

The whole-circuit runs are the cost of CI: `mod` runs 14 times (three inputs at three corners
and five mismatch samples at +0.5 FS at tt), each from the supply ramp to 292 cycles after
READY. The present deck takes about 1.2 times less CPU a clock cycle than that of commit
4e2f6d8, where 2x was asked, so `ci_time` stays in `signoff/pending`. Side by side on this
eight-core machine, at tt and +0.5 FS over the first 16 us, each run pinned to a core of its
own: the 4e2f6d8 deck took 149.5 s of CPU and the lean cells at xtrtol 2 99.1 s (1.51 times
less); both integrators extracted add 2 % (204.6 against 200.5 s for the deck of 08d836a); and
trtol 1, back since three runs stopped at xtrtol 2, takes 1.25 times the CPU of xtrtol 2 (374.3
against 299.8 s). The lean clock generator, flip-flops and tap switches and the FIR arms in one
rppd piece cut the instances, while the time points stay at about 310 a cycle.
`doc/design_notes.rst` (Whole-circuit CPU) lists every attempt with its figures.

The extractions are merged for simulation: parallel fingers become one device, each CMFB
divider segment two rppd elements, and the resistor-body nets that Magic extracts as floating
conductors one node a cell. Without that last step `int2_loop` took 11.5 minutes a corner
against 30 s.

`.ci/run` on a clean clone of commit 42fb719 with an empty HOME (2026-12-25, this eight-core
machine, with model runs on one core sharing it for its first 22 minutes) took 6367 s of wall
time (106 minutes) and 730 CPU-minutes. The 14 `mod` runs took 2319 to 2837 s each, eight at a
time in two waves, and the three planted faults of `orpine_sigma` 681 s. That is 14 minutes
under CI's 120-minute limit; the landing CI of the same commit passed in 5867 s. On two cores CI would take about 3.7 to 6 hours by estimate (730
CPU-minutes on two cores, less by as much as the 1.66 times that a `mod` run costs when eight
share the machine), and a machine three times slower about 320 minutes: both past the limit.
Neither was run, and `ci_time` stays in `signoff/pending`. The overload and
DVDD-loss rows run by `make long` (`long_runs` in `signoff/pending`).

## Ports

| port | direction | level | function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analogue core, comparator, flip-flops and DAC switches |
| DVDD, DVSS | supply | 1.08 to 1.32 V | sequencer and digital pins |
| INP, INN | input | 1.5 V common mode | differential input, full scale +-1.0 V |
| VREFP, VREFN | input | 2.0 V, 1.0 V | references, full scale = VREFP - VREFN |
| CLK | input | DVDD | 3.072 MHz clock |
| PD | input | DVDD | 1 powers the macro down, asynchronous |
| BS | output | DVDD | bitstream, 1 means +FS, changes after CKD |
| READY | output | DVDD | 1 once the integrators are released |

## Running it

You need ngspice, xschem, Magic, KLayout, Netgen, Icarus Verilog, Yosys and OpenROAD with the flow under
`FLOW_HOME`, Python 3 with numpy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`,
the sign-off tool of this project. `signoff` judges every figure against the locked limits in
`signoff/orpine_sigma.limits.toml`, `signoff/orpine_sigma_int1.limits.toml` and
`signoff/orpine_sigma_int2.limits.toml`. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing row is on the
list in `signoff/pending`, which CI prints.

Build the netlists, the sequencer and its routed netlist, and both integrators' layouts with
their extractions, then run the whole circuit once at the typical corner and +0.5 FS:

```
make all
signoff sim signoff/orpine_sigma.toml mod --corner tt --samples 0 --at vin=0.5
```

The deck now runs at trtol 1, which takes 1.25 times the CPU of the xtrtol 2 deck of the CI
runs. At trtol 1 the runs at ss_cold and at tt (a mismatch sample), both at +0.5 FS, took 2442
and 2397 s of one core with two other runs on the machine (2026-12-25, doc/design_notes.rst,
Whole-circuit CPU); expect 25 to 60 minutes, depending on the machine and on how many other
runs share it. Without `--samples 0
--at vin=0.5` the command starts all eight runs that the rows ask for at tt, the five mismatch
samples among them.

Run the model at one corner: the `model` bench simulates the blocks at that corner (75 to 100 s
of one core), writes the model's parameters into its run folder and runs 16 records of 16896
cycles through the model in Icarus (7 to 14 s each; runs on the working tree of 5185acc,
2026-12-24):

```
signoff sim signoff/orpine_sigma.toml model --corner tt
```

Run the tests:

```
make test
```

CI (`.ci/run`) installs what is missing, builds from source, runs `signoff run` on every
configuration in `signoff/`, runs `make test`, prints `signoff/pending` and ends with its wall
and CPU time. Longer runs are make targets outside CI, whose results are recorded in `doc/`
or in `signoff/pending`: `make long` (the overload and DVDD-loss rows,
`long/orpine_sigma_long.toml`, five whole-circuit runs of 14 to 42 minutes), `make crossings
RUN="..."` (block benches at the crossing corners, `doc/crossings.rst`) and `make dc_sweep` (the whole
circuit at tt from -1 to +1 FS, `doc/dc_sweep.rst`), `make model_sweep` (the model at tt: DC
transfer from -1 to +1 FS and a spectrum of eight records, recorded in the datasheet),
`make three_level` (the model with a three-level quantiser: threshold, comparator offsets and RC
spread, recorded in `doc/design_notes.rst`, Three-level mode) and `make plots RUN="..."` (the datasheet's plots from those runs, which needs matplotlib).

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make netlist` |
| `spice/` | upper levels: `int1`, `int2`, `fir_dac`, the top `orpine_sigma`, the d_cosim wrapper of the sequencer and its routed netlist on the kit's cells (generated by `flow/seq_spice.py`) |
| `layout/` | the Magic scripts that draw int1 and int2 and the procedures they share, the EXTBlock step, the merge of their extractions and their pictures (`make layout_png`) |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking Icarus testbenches, alone and with the model attached, and their runner |
| `flow/` | the sequencer's run through the kit's OpenROAD flow |
| `benches/` | ngspice decks run by `signoff` |
| `crossings/`, `long/`, `scripts/` | configurations and scripts of the runs kept outside CI, and the results-table generator |
| `model/` | the real-number SystemVerilog model of the modulator |
| `orpine/` | the coefficient derivation, the bench measurements, the loop-margin code, the block figures and command benches of the model, and the SNDR code |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots, the results of the last CI run (generated), the design review, the design notes, the DC error budget, the DC sweep and crossing tables |

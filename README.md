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

The whole circuit converts at every input of the main row at tt, with every analog block as
transistors and the sequencer in d_cosim. The first table is from the schematic (no block was
drawn then), at the typical corner, from the CI run of commit b659083 (`.ci/run` on a clean
clone, 2026-12-23), on the circuit as it was at that commit. The limits are the specification's. The other corners of each row are in
the same run's report (`build/signoff/orpine_sigma/report.json`), and every row that is not met
is listed in `signoff/pending`.

| row | limit | value at tt | source |
|---|---|---|---|
| dc_error_typ (-0.5, 0, +0.5 FS) | <= 1 % FS | 0.303, 0.000, 0.291 % FS | schematic, whole circuit |
| dc_error (every corner) | <= 1 % FS | 0.303 % FS (ss_cold 0.266, ff_hot 0.339) | schematic, whole circuit |
| dc_error_mismatch (5 samples at 0 FS) | <= 1 % FS | 0.218 % FS, the worst of 5 | schematic, whole circuit |
| active_current | <= 1.0 mA | 0.635 mA | schematic, whole circuit |
| wake_time | <= 20 us | 12.02 us | schematic, whole circuit |
| wake_mean | <= 2 % FS | 0.00 % FS | schematic, whole circuit |
| pd_current (95 C) | <= 2 uA | 0.067 uA | schematic, whole circuit |
| ota1_gain | >= 60 dB | 67.2 dB | schematic, int1 with its loads |
| ota1_ugf | >= 31 MHz | 188.8 MHz | schematic, int1 with its loads |
| ota1_pm | >= 55 deg | 73.1 deg | schematic, int1 with its loads |
| ota1_cm_pm | >= 55 deg | 84.6 deg | schematic, int1 with its loads |
| ota2_gain | >= 60 dB | 72.0 dB | schematic, int2 with its loads |
| ota2_ugf | >= 31 MHz | 60.1 MHz | schematic, int2 with its loads |
| ota2_pm | >= 55 deg | 87.8 deg | schematic, int2 with its loads |
| ota2_cm_pm | >= 55 deg | 92.9 deg | schematic, int2 with its loads |
| bias_start_ramp (1 and 1000 us) | >= 5 uA | 10.18 uA | schematic, bias with the sequencer |
| bias_start_wake (1 and 1000 us) | >= 5 uA | 10.18 uA | schematic, bias with the sequencer |
| loop_impulse | <= 1 % | 0.319 % | schematic, loop filter with both DACs |
| dac_edge_spread (stretch) | <= 20 ps | not measured (no operating point at tt; 24 ps at ff_hot) | schematic, delay line and taps |
| seq_bench | 0 failures | 0 | RTL in Icarus |
| seq_reset | 0 unknown outputs | 0 | RTL in Icarus |
| seq_slack_slow, seq_slack_fast | >= 0 ns | 0.761 ns (slow), 0.261 ns (fast) | routed sequencer, 5 % derate |
| seq_route | 0 violations | 0 | routed sequencer |
| sndr, sndr_stretch, model_agree | >= 72 dB, >= 76 dB, <= 0.5 % FS | not built | the model is not built yet |

The whole-circuit run (`mod`, 116 us or 357 clock cycles: power-down, 34 cycles to READY, 288
converting cycles and the margin of the wake_time row) took 25.5 minutes of one core in that run, with eight runs sharing eight cores, which is about
4.3 s per clock cycle. CI makes 14 such runs (three inputs at three corners and five mismatch
samples at tt), and the whole of `.ci/run` took 53 minutes on eight cores, past its 30-minute
aim. On two cores it would take about three and a half hours.


### Since that run

The first integrator is now drawn and every bench that holds it simulates its extraction, the
CMFB dividers are precharged, the reset shorts each integrator's outputs together and its
virtual grounds together, a DVDD-absent detector forces power-down, and `mod_pd` runs the
routed sequencer on the kit's standard cells. No CI run of the whole set has finished since
(see CI time below). The figures measured on the present circuit are from single
`signoff sim` or `signoff run` runs on the working tree of commit e0fc520 or later:

| row or figure | limit | value | source and run |
|---|---|---|---|
| int1 DRC, LVS, fault | 0, match, caught | 0, match, caught | extracted, `signoff run signoff/orpine_sigma_int1.toml` (SIGNOFF PASS) |
| ota1_pm_drawn (int1_alone) | >= 55 deg | 70.0 (tt), 70.9 (ss_cold), 68.6 (ff_hot) | extracted (Magic's netlist), same run on the working tree with the present reset, 2026-12-24 |
| int1 area | | 66730 um2 | drawn layout, same run |
| ota1_gain, ota1_pm, ota1_cm_pm at tt | >= 60 dB, 55, 55 deg | 67.16 dB, 70.4, 83.2 deg | extracted int1 (Magic's netlist; the merged netlist that the configuration now simulates gives 67.16 dB, 70.4 and 83.4 deg), `signoff sim ... int1_loop --corner tt` |
| pd_current at 95 C | <= 2 uA | 0.554, 0.356, 1.329 uA at tt, ss_cold, ff_hot (ff_hot: 1.12 uA DVDD, 0.17 uA AVDD) | schematic with the extracted int1, the present reset and the routed sequencer, `signoff sim ... mod_pd --corner tt,ss_cold,ff_hot` on the working tree, 2026-12-24 |
| ota1_offset, ota2_offset (3-sigma, 30 samples) | <= 4, 50 mV | 2.52, 4.01 mV | extracted int1, `signoff sim ... ota_offset --corner tt` |
| comp_offset (3-sigma, 30 samples) | <= 100 mV | 58.6 mV (sigma 19.3 mV) | schematic, `signoff sim ... comp_offset --corner tt` |
| dc_error (-0.5, 0, +0.5 FS) | <= 1 % FS | tt 0.291, 0.012, 0.291; ss_cold 0.254, 0.000, 0.242; ff_hot 0.351, 0.012, 0.327 % FS | schematic with the extracted int1, `signoff sim signoff/orpine_sigma.toml mod --corner tt,ss_cold,ff_hot --samples 0 --at vin=-0.5,0,0.5` on a scratch copy of the working tree, 2026-12-24 (the present deck) |
| dc_error_mismatch (5 samples at 0 FS) | <= 1 % FS | 0.000, 0.024, 0.061, 0.315, 0.024 % FS | schematic with the extracted int1, `signoff sim ... mod --corner tt --samples 5 --at vin=0` on a scratch copy of the working tree, 2026-12-24 |
| DC sweep, -1 to +1 FS at tt | | all nine inputs converted; error 0.133, 0.291, 0.448 % FS at 0.25, 0.5, 0.75 FS of either sign; overloaded at +-1 FS | schematic, `make dc_sweep`, table in `doc/dc_sweep.rst` |
| crossing corners (five) | the rows' limits | every row met; dac_edge_spread (stretch) 25 to 31 ps | schematic, `make crossings`, table in `doc/crossings.rst` |
| active_current (-0.5, 0, +0.5 FS) | <= 1.0 mA | 0.630, 0.628, 0.630 mA at tt | same runs |
| wake_time, wake_mean (+0.5 FS) | <= 20 us, <= 2 % FS | 12.02, 12.67, 11.70 us and 0.00 % FS at tt, ss_cold, ff_hot | same runs |
| x1 and q common mode at READY (+0.5 FS) | <= 50 mV | 10.9 and 15.1 mV at tt, 7.4 and 10.4 mV at ss_cold, 28.2 and 40.3 mV at ff_hot | schematic with the extracted int1 and the present reset, `signoff sim ... mod --corner tt,ss_cold,ff_hot --samples 0 --at vin=0.5` on the working tree, 2026-12-24; dc_error at +0.5 FS in the same runs 0.291, 0.254 and 0.327 % FS |
| DVDD loss: AVDD current, cycles to READY | <= 2 uA, >= 32 | 0.226 uA, 36.98 | schematic, `dvdd_loss` at tt (outside CI) |
| overload_wake (+-1.2 FS for 64 cycles, then +0.5 FS) | <= 2 % FS | 0.315 % FS (+1.2), 0.327 % FS (-1.2) at tt; x1 peaks 2.5 to 2.7 V while overloaded | schematic, int1 too, with the present reset, `signoff sim long/orpine_sigma_long.toml overload --corner tt` on the working tree, 2026-12-24 (outside CI) |
| loop_impulse | <= 1 % | 0.504 % at tt | schematic with the extracted int1 and the present reset, the bench as now (release at 37.5 cycles), `signoff sim ... loop_impulse --corner tt` on a scratch copy of the working tree, 2026-12-24; 0.531 % with the old release at 115.5 cycles |
| dac_edge_spread (stretch) | <= 20 ps | 26 ps at tt | schematic, `signoff sim ... dac_edge --corner tt` in a scratch copy of the working tree; ss_cold and ff_hot not run |

The budget behind the offset limits is in `doc/dc_error_budget.rst`.

### CI time

The whole-circuit run is the cost of CI: `mod` runs 14 times (three inputs at three corners
and five mismatch samples at tt), each from the supply ramp to 292 cycles after READY. Side by
side on this machine (eight cores), at tt and +0.5 FS over the first 16 us, three runs at once
each on a core of its own, the deck of commit 361c3fe took 226 s, 4.6 s a clock cycle; the deck
before the present one (the 4ddd33e netlists with the extracted int1 and the DVDD detector)
271 s, 5.5 s a cycle; the present deck 203 s, 4.1 s a cycle. That is 1.34 times less CPU a cycle
than the deck before it and 1.11 times less than at 361c3fe, short of the 3x cut, so `ci_time`
stays in `signoff/pending` with the profile. The present deck holds the step short only
where the delayed-clock edges come (pacing sources with corners 7 to 13 ns after each CLK
edge) and so runs at trtol 3 with a 5 ns maximum step; ngspice would hold trtol at 1 for the
d_cosim bridges. At tt and +0.5 FS its 288 bits are those of the deck before it, and
`doc/design_notes.rst` (Whole-circuit CPU) lists every attempt with its figures. A full run
at tt and +0.5 FS took 23.8 minutes with eight other whole-circuit runs on the machine, where
the deck before it took 31.3 minutes with four to nine other runs on the machine (`signoff sim
signoff/orpine_sigma.toml mod --corner tt --samples 0 --at vin=0.5` on scratch copies of the
working tree, 2026-12-24). `.ci/run` on a clean clone of commit d98a78f with an empty HOME
took 4491 s of wall time (75 minutes) and 448 minutes of CPU on this eight-core machine
(2026-12-24): two waves of whole-circuit runs, then `loop_impulse`, which started only when
the second wave did and ran last. On two cores the same CPU would need about four hours.
That run ended SIGNOFF FAIL on the planted fault `cmfb_bypass_slip` alone (its build remade
int1's schematic view from the slipped cell, which then no longer matched int1's layout);
the fault's build now remakes the library netlists only, and `int2_loop` on a copy with the
patch applied and `make netlist` run reads ota2_cm_pm -162 degrees at tt. The whole of CI
was not run again after that change. Two earlier cuts keep every figure in place: each `mod` run ends 292 cycles after READY
in place of 20 us plus 292 cycles after the release (7 % shorter at tt), and `loop_impulse`
takes a 2 ns maximum step in place of 1 ns (11 % less CPU, l[1..8] within 0.015 %). `.ci/run`
prints its own wall and CPU time at the end.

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

You need ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys and OpenROAD with the flow under
`FLOW_HOME`, Python 3 with numpy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`,
the sign-off tool of this project. `signoff` judges every figure against the locked limits in
`signoff/orpine_sigma.limits.toml` and `signoff/orpine_sigma_int1.limits.toml`. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing row is on the
list in `signoff/pending`, which CI prints.

Build the netlists, the sequencer and its routed netlist, and the first integrator's layout
with its extraction, then run the whole circuit once at the typical corner and +0.5 FS:

```
make all
signoff sim signoff/orpine_sigma.toml mod --corner tt --samples 0 --at vin=0.5
```

That run took 23.8 minutes with the present deck, with eight other runs sharing the
eight-core machine (a scratch copy of the working tree, 2026-12-24); expect 15 to 45 minutes,
depending on the machine and on how many other runs share it. Without `--samples 0 --at vin=0.5` the command starts all eight runs that
the rows ask for at tt, the five mismatch samples among them.

Run the tests:

```
make test
```

CI (`.ci/run`) installs what is missing, builds from source, runs `signoff run` on every
configuration in `signoff/`, runs `make test`, prints `signoff/pending` and ends with its wall
and CPU time. Longer runs are make targets outside CI, whose results are recorded in `doc/`:
`make long` (overload wake-up and DVDD loss, `long/orpine_sigma_long.toml`), `make crossings`
(block benches at the crossing corners, `doc/crossings.rst`) and `make dc_sweep` (the whole
circuit at tt from -1 to +1 FS, `doc/dc_sweep.rst`).

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make netlist` |
| `spice/` | upper levels: `int1`, `int2`, `fir_dac`, the top `orpine_sigma`, the d_cosim wrapper of the sequencer and its routed netlist on the kit's cells (generated by `flow/seq_spice.py`) |
| `layout/` | the Magic script that draws int1, the EXTBlock step, the merge of its extraction and its picture |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking Icarus testbench and its runner |
| `flow/` | the sequencer's run through the kit's OpenROAD flow |
| `benches/` | ngspice decks run by `signoff` |
| `long/`, `crossings/`, `scripts/` | configurations and scripts of the runs kept outside CI |
| `orpine/` | the coefficient derivation, the bench measurements and the loop-margin code |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes, the DC error budget and the layout picture |

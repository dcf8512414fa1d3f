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

RESULTS

## Running it

You need ngspice, xschem, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the sign-off tool of this project. `signoff` judges every figure
against the locked limits in `signoff/orpine_sigma.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing row is on the list in
`signoff/pending`, which CI prints.

Build the netlists and the sequencer, then run the whole circuit at the typical corner:

```
make all
signoff sim signoff/orpine_sigma.toml mod --corner tt
```

Run the tests:

```
make test
```

CI (`.ci/run`) installs what is missing, builds from source, runs `signoff run` on every
configuration in `signoff/`, runs `make test` and prints `signoff/pending`.

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make netlist` |
| `spice/` | upper levels: `int1`, `int2`, `fir_dac`, the top `orpine_sigma` and the d_cosim wrapper of the sequencer |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice decks run by `signoff` |
| `orpine/` | the coefficient derivation and the bench measurements |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review and the design notes |

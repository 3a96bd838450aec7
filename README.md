# kennet-vernier

kennet-vernier is an all-digital PLL on IHP SG13G2 that synthesises 3.90 to 4.10 GHz from a 130 MHz
reference at 1.2 V. It clocks a 4 GS/s ADC and reports its own phase error to the host. The integer
part of the DCO phase comes from a gated synchronous counter and the fraction from a time-windowed
two-step TDC: the reference edge, fired as a single-shot pulse, runs down an inverter chain that
samples the DCO, the residue goes to a Vernier pair, and the Vernier step is normalised while the
reference is low by measuring one coarse delay with the fine line (Tokairin et al., "A 2.1-to-2.8-GHz
Low-Phase-Noise All-Digital Frequency Synthesizer With a Time-Windowed Time-to-Digital Converter",
IEEE JSSC, 2010, Section III-B). A proportional-integral digital filter sets a 2 MHz bandwidth.

```
 REF ──┬──────────────────────────────────────────────┐
       │                                              │ clock
       ▼                                              ▼
   ┌───────┐ s1 f1 ┌─────────┐ tr, tf          ┌─────────────┐
   │  tdc  │──────▶│ vernier │────────────────▶│    logic    │
   │       │ s2 f2 │         │                 │  adpll_core │
   │       │──────▶│         │                 │             │
   │       │ tc, tn (held) ───────────────────▶│             │
   └───────┘◀── DITHER[2:0] ───────────────────│             │
       ▲ CKV                 COUNT (held)      └─────────────┘
       │      ┌────────┐ CKR ┌─────────┐            │ COARSE[6:0] FINE[63:0]
 REF ─▶├─────▶│ retime │────▶│ counter │◀─ CKV      ▼
       │      └────────┘     └─────────┘       ┌─────────┐    ┌──────┐
       │                                       │   dco   │◀──▶│ coil │ pi model, Q 10
       │      ┌────────┐ CKV, CKVB             └─────────┘    └──────┘
       └──────│ outbuf │◀──────────────── OSCP, OSCN ──┘
              └────────┘──▶ CLKP, CLKN ──▶ ADC clock input (load)
              ┌────────┐
              │  bias  │──▶ IB_DCO, IB_CML
              └────────┘
```

## Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads) or from
the model. None comes from an extracted layout, because no block is drawn yet. Lock on transistors
is not yet shown. The whole transistor deck at tt and ff counts every reference cycle right and
moves its code with the sign of the phase error, and the settle bench's loop on the transistor TDC
and retiming settles to 7.0 ps rms at tt, but neither bench yet counts cycles without a valid TDC
sample or reads a held code as wrong. Detection fails at tt: in the whole deck, run for ten cycles
from presets near lock, the logic's phase error is more than two fine steps from the waveform's in 3
of 10 cycles, because the TDC misreads. At ff the settle bench reads 44.3 ps rms, and at ss every
closed-loop bench stops at the TDC conversion of its presets. At ss, -40 degC and 1.14 V the DCO
does not start at the lower coarse codes, so it does not cover 3.90 to 4.10 GHz there and the PLL
cannot lock there. The TDC reads up to 10 fine steps wrong at tt against the limit of one, does not
convert at ss, and leaves three of 32 conversions unreadable at ff. The logic passes all 33 cases of
its bench with the loop closed around a behavioural model, flags a target outside the bank, and
holds lock over the DCO's drift from -40 to 105 degC. The model now takes the TDC's measured
readings, so the TDC's error sets its jitter at tt. Every figure comes from this session's
clean-clone run of the sign-off unless the row names another command. Every row that is not met
stands on the pending list, `signoff/pending`.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| DCO lowest frequency | at most 3.90 GHz | 3.688 GHz | 3.560 GHz | 3.811 GHz | schematic, dco bench (`signoff sim signoff/adpll.toml dco --corner C` while designing) |
| DCO highest frequency | at least 4.10 GHz | 4.357 GHz | 4.268 GHz | 4.440 GHz | schematic, dco bench |
| DCO start at ss, -40 degC, 1.14 V | covers 3.90 to 4.10 GHz at every corner | | fails: coarse 0 to 96 do not start, only 112 and 127 oscillate | | schematic, the dco bench's deck lengthened to 51 ns at ss with the temperature at -40 degC, a design run outside CI whose deck is not committed; the dco bench reads 2 to 6.6 ns after its 20 mV kick, where a decaying tank still rings, so the range rows above cannot show this case (pending row `crossings`, failure notes) |
| least band overlap | at least 0.25 band | 0.623 | 0.594 | 0.628 | schematic, dco bench |
| duty at the ADC clock input | 45 to 55 % | 50.6 % | 46.6 % | 50.3 % | schematic, dco bench |
| fine step of the DCO | plan 250 kHz | 256 kHz | 248 kHz | 249 kHz | schematic, dco bench |
| coarse step of the DCO | plan 5 MHz | 5.10 MHz | 5.41 MHz | 4.79 MHz | schematic, dco bench |
| Vernier fine step, block alone | at most 15 ps | 8.85 ps | 12.44 ps | 5.99 ps | schematic, vernier bench (`make vernier CORNER=C`) |
| Vernier offset and span (arbiters 0 and 7) | | 0.26 / 62.2 ps | 0.36 / 87.4 ps | 0.04 / 42.0 ps | schematic, vernier bench |
| TDC fine step, in the TDC | at most 15 ps | 7.62 ps | no conversion | 5.74 ps | schematic, tdc bench (`KV_CORNER=tt python3 benches/tdc.py` while designing) |
| TDC coarse tap | plan 40 ps | 50.9 ps | | 36.6 ps | schematic, tdc bench; K_res from the code density 9.41 at tt against 6.68 from the delays |
| TDC reading error | at most 1 step | 10.16 steps | no conversion | 3 of 32 conversions unreadable | schematic, tdc bench; residue codes pile up at 0 and the SUD reading saturates at 8 |
| count errors, whole transistor deck, ten cycles | 0 | 0 | no figure | 0 | schematic, loop bench, loop closed; at ss the bench stops at the TDC conversion of its presets |
| corrections of the wrong sign | 0 | 0 of 10 | no figure | 0 of 10 | schematic, loop bench |
| cycles whose phase error in the logic is more than two fine steps from the waveform's, ten cycles | 0 | fails: 3 of 10, up to 0.15 UI | | | schematic, the whole transistor deck at tt, ten cycles from presets near lock with the shipped logic, a design run outside CI whose comparison script is not committed; the cause is the TDC's reading error (pending rows `lock_typical_detection`, `tdc_error`); the loop bench does not yet print this count |
| period deviation at the ADC clock input, ten cycles | at most 4 ps | 0.28 ps | no figure | 0.32 ps | schematic, loop bench, loop closed |
| power of the analog blocks | at most 90 mW | 16.0 mW | no figure | 18.4 mW | schematic, loop bench |
| model agreement on the phase step | at most 20 % | 94.6 % | no figure | 135 % | schematic against model, loop bench; the deck's DCO still settles in the lead-in, where the model takes its frequency |
| settling, rms over the last 16 of 40 cycles | at most 10 ps | 7.04 ps (model 3.68 ps) | no figure | 44.3 ps (model 4.30 ps) | schematic, settle bench, 0 count errors at both corners |
| presets' fine gain against the dco bench's | within 2 % | 0 % at T/100 and at the dco bench's step | | | schematic, `make presets-check` |
| count errors at the top of the range, eight REF phases | 0 | 0 of 8 at 4.36 GHz | see below | 0 of 8 at 4.44 GHz | schematic, counter bench (`make counter-check CORNER=C` while designing), first cut of the counter |
| output buffer current | | 9.07 mA | 7.69 mA | 9.95 mA | schematic, `make outbuf-check` |
| IB_DCO at nominal trim | | 98.6 uA | 101.7 uA | 100.4 uA | schematic, `make outbuf-check` |
| loop bandwidth after the DCO gain calibration | 1.4 to 2.6 MHz | 2.63 MHz | no figure | no figure | model fed by the corner's block runs, model bench; the loop takes a 17 ns bus time constant from the coupling fit, which is not credible; at ss and ff the bench stops at its TDC table |
| peaking after the DCO gain calibration | at most 1.5 dB | 0.86 dB | no figure | no figure | model, model bench |
| integrated jitter, 10 kHz to 65 MHz, worst of six FCW values | at most 1.5 ps | 22.9 ps | no figure | no figure | estimate from .noise, the impulse sensitivity function and the TDC's measured transfer table, model bench; worst at FCW 30.0005, seam term 22.86 ps from the TDC's 10.8-step error, DCO share 0.84 ps at -97.0 dBc/Hz at 1 MHz |
| reference spur at FCW 30.75 | at most -42 dBc | -67.7 dBc | no figure | no figure | model fed by the coupling bench with every block that switches at the reference rate, model bench; the largest fractional spur is -10.8 dBc at FCW 31.0005 |
| monitor mean, static 30 ps at FCW 30.75 | 25 to 35 ps | 29.7 ps | no figure | no figure | model with the logic's monitor in Icarus, model bench |
| largest phase error, -40 to 105 degC in lock | under 0.25 UI (own row) | 0.096 UI | no figure | no figure | model with the DCO's measured drift (-33.8 MHz at tt), the logic's step table and the TDC's delays moving with temperature, model bench |
| logic bench cases, failures, unknown outputs after reset | 0 failures, at least 8 cases, 0 unknown | 33, 0, 0 | | | logic bench in Icarus |
| loop bandwidth, plan gains | 1.4 to 2.6 MHz | 2.02 MHz | | | model, `pytest tests/test_model.py` |
| peaking, plan gains | at most 1.5 dB | 0.78 dB | | | model, `pytest tests/test_model.py` |
| settled static error of the quantised model after 0.25 UI | | within 0.1 fine step | | | model, `pytest tests/test_model.py` |

The flattened MOSFET counts are dco 219, tdc 511, vernier 320, counter 200, retime 24, bias 21 and
outbuf 40, 1,335 in all against a cap of 1,410. In the clean-clone run of commit acce259, with every
core busy, the loop bench's deck at tt took 2,511 s of CPU for 38,393 time points and the whole bench
2,829 s, the settle bench 1,972 s with 85,708 points in its deck, and the model bench 1,288 s.

## Running it

Two commands do all set-up on a fresh machine (they install the Python packages the project imports):

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner, printing its figures |
| `make test` | pytest beside `signoff run signoff/adpll.toml`, the whole sign-off |

The project needs `signoff`, the sign-off tool of this machine, and the tools of its image: ngspice 45
with d_cosim and Icarus Verilog, Yosys, and the ihp-sg13g2 kit under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list, `signoff/pending`, which CI prints.

CI took about 55 minutes on 8 cores in a clean-clone run of commit acce259 with an empty HOME (pytest
13.5 minutes beside the sign-off), with the ss benches stopping early at the TDC, against the
specification's aim of 30 minutes. Its critical path is the loop bench at tt, the last bench to end:
2,829 s of CPU, of which the whole transistor deck took 2,511 s for 38,393 points at 100 points a
DCO cycle with every core busy. The logic's fault runs after the benches, 280 s with its cases four
at a time. The settle bench takes 1,972 and 1,877 s of CPU at tt and ff, because its deck runs at one
maximum step of T/50 throughout. Longer sweeps and the recorded checks (`make loop-t200`, `make tdc-t200`,
`make vernier`, `make presets-check`, `make outbuf-check`) are make targets
outside CI.

## Layout of the sources

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `adpll_analog.spice` connects them |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file |
| `model/` | the discrete-time phase-domain model |
| `benches/` | the benches that signoff runs, and their measurements |
| `tests/` | pytest, and the SystemVerilog testbenches in `tests/rtl/` |
| `doc/` | design review, design failures, sizing tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `loop` | presets from its own DCO runs at the deck's step and its own TDC conversion, then the whole transistor deck (1,341 devices) with the logic through d_cosim, started in tracking at FCW 30.75 with a 0.25 UI phase error, one lead-in and ten measured reference cycles at 100 points a DCO cycle | `count_errors`, `sign_errors`, `period_pp_ps`, `power_mw`, `step_error_pct` |
| `settle` | XSPICE DCO and counter fitted to the corner's own DCO runs, transistor TDC, Vernier and retiming fed CKV only in windows about the REF edges, the logic in acquisition through d_cosim, one lead-in and 40 reference cycles from a 0.25 UI step | `phase_error_rms_ps` over the last 16 cycles, `model_rms_ps` beside it, `count_errors` |
| `tdc` | 32 conversions covering 64 rising and falling offsets over one DCO period at T/50, with the normalisation and the SUD register read after the next REF rising edge | `fine_step_ps`, `error_steps`, `kres`, `k_true`, `coarse_step_ps`, `clock_to_q_ps`, `decision_ns` |
| `model` | the corner's band search and fine gain, 16 TDC conversions for the transfer table of readings against offsets with one DITHER LSB's delay and CKV's duty, the DCO at -40 and 105 degC, the coupling bench (`benches/coupling.py`, the whole analog deck driven with the codes and dither of the model's own lock sequence at FCW 30.75), impulse sensitivity from 20 charge kicks and `.noise` at 16 bias points (`benches/dco_noise.py`), then the phase-domain model with the DCO gain calibration, and the monitor case with the logic's `adpll_mon` in Icarus | `bandwidth_mhz`, `peaking_db`, `jitter_ps` with each source's share, `ref_spur_dbc`, `frac_spur_dbc`, `monitor_mean_ps`, `drift_phase_ui`, `dco_phase_noise_dbc` |
| `logic` | the whole logic in Icarus, one self-checking testbench run a case with the loop closed around a behavioural model of the analog blocks, and the reset test (no corners) | `failures`, `cases`, `unknown_outputs` |
| `counter` | the retiming flop and the counter at the corner's highest DCO frequency (4.36, 4.27 and 4.44 GHz at tt, ss and ff), CKV through the output buffer's last driver stages, REF stepped by 1/8 of a DCO period over eight checks | `count_errors`, `checks`, `ckr_delay_ps` |
| `dco` | range ends and both sides of every binary carry at both fine ends, 50 points a cycle, with bias and outbuf, the ADC clock input as load | `fmin_ghz`, `fmax_ghz`, `overlap_min`, `clk_duty_pct` |

The Vernier pair has a bench of its own on the block alone (`benches/vernier.py`, `make vernier`),
which drives start and stop edges from kit inverters at 24 offsets at a 0.2 ps maximum step and prints
`fine_step_ps`, the offsets at which the first and last arbiters flip and `bubbles`. A count error is
a reference cycle that does not hold exactly one CKR edge or whose COUNT increment differs from the
DCO rising edges between successive CKR edges.

Every bench also prints `devices`, `points` and `cpu_s`. Presets are computed by each bench from its
own short runs at the corner and never read from another bench's output.

## Logic

The logic is one clock domain on REF, with `adpll_core` as its top. After reset the sequencer
(`adpll_seq`) waits for the bias and the DCO, counts K_res from the residue code density while it steps
the fine code in a pseudo-random order (from the DCO's own landings, with no use of the K_res and
T_fine presets), runs the binary band search (`adpll_band`), measures the fine
bank's gain and the coarse steps next to the chosen band (`adpll_kdco`), and closes the loop in
acquisition. `adpll_lock` declares lock after 64 cycles within 0.05 UI and hands the loop over to
tracking. In tracking the coarse code moves by one band when the integrator leaves the centre by more
than half the larger measured step plus the proportional swing, and the integrator is corrected by
that step in the same cycle. `adpll_mon` reports the mean and rms phase error over 256 cycles in fs.
`adpll_dither` drives DITHER[2:0] from a 31-bit LFSR, bits 1 and 2 from sums of taps that no lag up to
64 correlates, and learns each bit's delay to 1/64 step by correlation with the tracking phase error.
While the dither runs in tracking, 1/T_fine follows the correlation of the phase error with the
fraction. The TDC codes are decoded from raw sampler boundaries with no bubble filter, and the DCO gain
normalisation is folded into registered tap, residue and dither weights, so the filter is shift and add.
The coarse steps are measured eight bands either side of the chosen band.

The per-cycle path, from the TDC codes sampled on REF falling through the phase error and the filter
to the fine code launched on REF rising, does not yet fit the slow corner. `make logic-sta` maps the
logic to the kit's standard cells with the slow library (1.08 V, 125 °C), buffers and sizes it in
OpenROAD with negligible wires and times it in OpenSTA with a 5 % derate. This pre-layout estimate,
run while designing, gives +1.30 ns of setup slack on the half cycle after REF falls and -14.85 ns on
the path into the filter's flops. It is not a gate and is not run in CI.

| STATUS state | Meaning |
|---|---|
| 0 | idle (disabled, or one cycle between modes) |
| 1, 2 | bias and DCO start waits, 256 cycles each |
| 3 | K_res count: the period in taps from the CKV edges of 1,024 conversions, then 16,384 landings on the taps wholly inside it; T_fine set from both; retried on the next coarse code after an uneven or out-of-range count, `kres_fail` after four tries |
| 4 | band search |
| 5 | DCO gain calibration |
| 6, 7 | acquisition, tracking |
| 8, 9 | manual codes, hold |
| 10 | band search failed, loop open |

The host reaches the logic through an APB3 slave clocked by REF. Field details and reset values are in
the register reference (`doc/registers.rst`).

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL | enable, mode (auto, manual codes, hold), restart, dither_enable |
| 0x04 | FCW | 24-bit FCW, 5 integer and 19 fractional bits; a write while enabled restarts at band search |
| 0x08 | LOOP | alpha_shift, rho_shift, dco_trim |
| 0x0C | CODES | manual coarse and fine codes; reads back the codes in use |
| 0x10 | STATUS | locked, loss_of_lock (sticky), cal_done, band_fail, kres_fail, sequencer state |
| 0x14 | KRES | K_res in use |
| 0x18, 0x1C | MON_MEAN, MON_RMS | monitor results, updated every 256 cycles |

The transistor benches run the same `adpll_core` through d_cosim with no APB master. They start it
from presets given as module parameters, either in acquisition or in tracking, with the dither off and
without the hand-over. The presets' defaults are in the package `rtl/adpll.sv`.

| Parameter | Format | Meaning |
|---|---|---|
| FCW | unsigned, 5 integer and 19 fractional bits | frequency control word |
| COARSE | 7 bits | coarse bank code, held in tracking |
| FINE | unsigned, 7 integer and 12 fractional bits | integrator start, in fine-bank units |
| KRES | unsigned, 4 integer and 8 fractional bits | K_res until a calibration replaces it |
| TFINE | unsigned, 8 integer and 8 fractional bits | DCO period in fine steps |
| KDCO_NORM | unsigned, 12 integer and 4 fractional bits | f_REF over the fine-bank gain, until the gain calibration replaces it |
| START_OFFSET | signed, 19 fractional bits, in UI | phase error at the first valid cycle after reset |
| REF_LEAD | unsigned, 8 integer and 8 fractional bits, in fine steps | lead of the retiming flop's decision over the TDC's zero, measured by the benches at the corner (one tap by default) |
| MODE | integer | 0 acquisition, 1 tracking, 2 the power-up sequence (the product's default) |

The window about the retiming flop's decision is one coarse tap either side, K_res fine steps, and is
computed in the logic from the K_res in use. Through d_cosim the logic's ports are split into words of
at most 32 bits, because the Icarus shim passes no wider port intact. The logic reads a Vernier code
at the middle of its step, t = K_res·Δ − δ − 1/2.

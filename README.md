# leyrelock

leyrelock is an integer-N charge-pump PLL IP on the ASAP7 predictive FinFET PDK at 0.7 V. It multiplies a 250 MHz reference by 10 to 16 and gives 2.5 to 4.0 GHz in 250 MHz steps, with a loop bandwidth of about 8 MHz. Its defining block is a fully differential charge pump with a servo amplifier on each side and common-mode feedback from a complementary-input amplifier. The design is pre-layout: every analog block is a hand-written SPICE subcircuit on the PDK's BSIM-CMG models, and the control logic is synthesisable SystemVerilog.

```
 ref ──►┌─────┐ up,upb ┌──────────────┐ vcp ┌────┐     ┌────────────────┐ ckp,ckn ┌──────────┐ clk_out
        │ PFD │───────►│ FD pump      │────►│ LF │────►│ V2I + 4-stage  │────────►│ CML→CMOS │────────►
 fb ───►│     │ dn,dnb │ servo amps   │ vcn │    │     │ ring, band DAC │    │    └──────────┘
  ▲     └─────┘───────►│ CMFB         │────►│    │     └────────────────┘    │    ┌──────────┐ ck_div
  │                    └──────────────┘     └────┘                           └───►│ CML→CMOS │───┐
  │    ┌────────────────────────┐                                                 └──────────┘   │
  └────│ TSPC counter ÷10…16    │◄───────────────────────────────────────────────────────────────┘
       └────────────────────────┘
   bias generator: pump current icp × 3.125 uA, oscillator and amplifier currents, vref = vdd/2
   control logic (rtl/): start-up, band search, lock detection, registers, standby
```

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit ed45d1e, which ended SIGNOFF OPEN. The transistor benches (`osc`, `pump`, `pump_dc`, `supply`, `loop`) simulate the schematic, since no layout is drawn. The `model` bench runs the behavioural loop with every parameter measured on the schematic at the same corner, and the `logic` bench runs the SystemVerilog around the behavioural loop. Rows that are not met, or not built, are listed in `signoff/pending` with their reasons. That run took 135.2 minutes of CPU in all (printed at the end of `.ci/run`), and the three planted faults were each caught. Later commits change only documents, generated tables and the pending list. `doc/datasheet.rst` gives every row's margin at these corners, with the wire loads doubled (`make wire2`) and at four corner crossings (`make crossings`).

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| `range_low` (−40 / 125 °C) | ≤ 2.5 GHz | 1.65 / 1.78 | 1.32 / 1.45 | 2.08 / 2.17 | `osc`, schematic | met |
| `range_high` (−40 / 125 °C) | ≥ 4.0 GHz | 5.18 / 5.04 | 4.37 / 4.27 | 6.17 / 5.93 | `osc`, schematic | met |
| `band_overlap` (−40 / 125 °C) | ≥ 20% | 82.5 / 75.7 | 86.0 / 81.1 | 80.8 / 74.5 | `osc`, schematic | met |
| `window_margin` (own, −40 / 125 °C) | ≥ 0 MHz | 148.7 / 129.7 | 146.9 / 115.1 | 208.9 / 122.2 | `osc`, schematic | met |
| `window_margin_passives_low` (own, ss with R and C −20%, −40 / 125 °C) | ≥ 0 MHz | | 210.3 / 36.8 | | `osc`, schematic | met |
| `window_margin_passives_high` (own, ff with R and C +20%, −40 / 125 °C) | ≥ 0 MHz | | | 84.5 / 65.2 | `osc`, schematic | met |
| `band_settle_enable` (own, worst of −40 / 125 °C) | ≤ 2000 ns | 47.7 | 75.3 | 29.8 | `osc`, schematic | met |
| `band_settle_code` (own, worst of −40 / 125 °C) | ≤ 32 ns | 0.04 | 0.04 | 0.04 | `osc`, schematic | met |
| `supply_jitter` | ≤ 12 ps | 5.19 | 5.03 | 5.78 | `supply`, schematic | met |
| `supply_jitter_vdd` (own) | ≤ 12 ps | 0.52 | 1.12 | 0.27 | `supply`, schematic | met |
| `pump_mismatch` (20 seeds) | ≤ 4% | | 5.37 | | `pump`, schematic | open (ss only; the row is judged at ss) |
| `cmfb_gain` (0.665 V, −40 °C) | ≥ 20 dB | 25.8 | 25.4 | 26.1 | `pump`, schematic | met |
| `pump_offset` (own) | ≤ 20 ps | 7.23 | 9.48 | 6.34 | `pump`, schematic | met |
| `preset_settle` (own) | ≤ 2000 ns | 571 | 803 | 389 | `pump`, schematic | met |
| `cm_headroom` (own) | ≥ 0 nA | 72.3 | 39.0 | 90.6 | `pump`, schematic | met |
| `pump_systematic` (own) | ≤ 0.5% | 0.29 | 0.17 | 0.39 | `pump_dc`, schematic | met |
| `pump_systematic_cold` (own, 0.665 V, −40 °C) | ≤ 0.5% | 0.25 | 0.19 | 0.34 | `pump_dc`, schematic | met |
| `pump_systematic_hot` (own, 0.665 V, 125 °C) | ≤ 0.5% | 0.29 | 0.17 | 0.42 | `pump_dc`, schematic | met |
| `phase_margin` | ≥ 50° | 61.5 | 63.5 | 59.0 | `model` | met |
| `bandwidth_low` | ≥ 4 MHz | 7.02 | 5.47 | 8.98 | `model` | met |
| `bandwidth_high` | ≤ 16 MHz | 11.04 | 8.07 | 14.70 | `model` | met |
| `bandwidth_low_tight` (stretch) | ≥ 5.66 MHz | 7.02 | 5.47 | 8.98 | `model` | missed at ss |
| `bandwidth_high_tight` (stretch) | ≤ 11.3 MHz | 11.04 | 8.07 | 14.70 | `model` | missed at ff |
| `random_jitter` (estimate) | ≤ 5 ps | 3.10 | 3.58 | 2.84 | `model` noise budget | met |
| `relock` | ≤ 1500 ns | 48 | 60 | 44 | `model`, logic in d_cosim | met |
| `divider_count` (own) | 1 | 1 | 1 | 1 | `model` block run, schematic | met |
| `lock_typical` | 1 | 1 | | | `loop`, schematic | met |
| `lock` | 1 | 1 | 1 | 1 | `loop`, schematic | met |
| `static_phase_error` | ≤ 20 ps | 0.06 | 1.34 | 1.38 | `loop`, schematic | met |
| `static_phase_error_stretch` | ≤ 8 ps | 0.06 | 1.34 | 1.38 | `loop`, schematic | met |
| `reference_spur` | ≤ −33 dBc | −86.1 | −83.6 | −70.4 | `loop`, schematic | met |
| `power` | ≤ 12 mW | 1.73 | | | `loop`, schematic | met |
| `model_agreement` | ≤ 20% | 4.23 | 5.20 | 2.40 | `loop` against `model` | met |
| `logic_cases` | ≥ 6 | 17 | | | `logic`, model | met |
| `logic_failures` | 0 | 0 | | | `logic`, model | met |
| `logic_unknowns` | 0 | 0 | | | `logic`, Icarus | met |
| `flow_violations`, `setup_slack`, `hold_slack` | | | | | | not built (pending) |

The loop runs every analog block on transistors at every corner, from a 200 ps phase step at the locked band and control, in 40 ns segments until the phase error drifts by less than 0.2 ps a reference cycle. At tt it locked on band 21 at −52 mV of control with Kvco 0.92 GHz/V, ran 320 ns, and took 360 s of CPU. The random jitter is an estimate from simulated sensitivities and device noise (impulse sensitivity from charge kicks in one transient and `.noise` of the devices at points of the cycle), integrated from 10 kHz to 100 MHz at 4.0 GHz. At ss its largest shares are the ring (2.53 ps) and the band DAC after its filter (2.46 ps).

The three planted faults of the circuits and the logic are patches under `tests/faults/` that signoff applies to a copy: the V2I degeneration resistor a decade low must fail `bandwidth_high`, one servo amplifier's inputs swapped must fail `pump_systematic`, and a lock detector that clears its sum every window must fail `logic_failures`.

## Blocks

| Block | Files | Subcircuit ports | Devices |
|---|---|---|---|
| PFD | `spice/pfd.sp` | `ref fb pfd_rst up upb dn dnb vdd vss` | 50 |
| Charge pump | `spice/cp.sp`, `cp_servo.sp`, `cmfb_amp.sp` | `up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd vss` | 67 |
| Loop filter | `spice/lf.sp` | `vcp vcn vss` | 0 (R, C1, C2 a side) |
| Oscillator | `spice/vco.sp`, `v2i.sp`, `delay_cell.sp`, `band_dac.sp` | `vcp vcn band0..band4 osc_en band_fast ib_osc ckp ckn vdd_osc vss` | 65 |
| CML-to-CMOS buffer | `spice/cml2cmos.sp` | `inp inn out vdd vss` | 12 |
| Divider, 10 to 16 | `spice/div.sp`, `tspc_dff.sp`, `tspc_sync.sp`, `tspc_and.sp`, `tspc_and3.sp` | `ck ndiv0..ndiv4 div_rst fb vdd vss` | 120 |
| Bias generator | `spice/bias.sp` | `icp0..icp4 en ib_cp ib_osc ib_amp vref vdd vss` | 27 |
| Top level | `spice/pll.sp` | `ref clk_out fb bias_en icp0..icp4 ndiv0..ndiv4 band0..band4 osc_en band_fast pump_en preset pfd_rst div_rst vdd vdd_osc vss` | 353 |
| Control logic | `rtl/*.sv`, top `leyrelock_logic` | see `doc/logic.rst` | 197 flops after Yosys `synth` |

Every net inside a block carries 0.15 fF of wire and every net between blocks 1 fF, both times the corner parameter `wire`. Resistors and capacitors are ideal and scaled by the corner's `rscale` and `cscale` (±20%), because ASAP7 has none.

The behavioural model is in `model/` (Verilog-A oscillator with every band and the divider, Verilog-A filter) and `leyrelock/model.py` (the deck, with the PFD and pump in XSPICE and the logic in `d_cosim` through Icarus). Its parameters come from `leyrelock/blocks.py`, which measures the blocks at the corner, and the noise budget is `leyrelock/noise.py`.

## Running it

You need the tools that the machine image provides: ngspice with OSDI and XSPICE `d_cosim`, OpenVAF, Icarus Verilog, Python 3 with pip, and `signoff`, the sign-off command of this project. `signoff` judges every figure against the specification's limits, which are kept in `signoff/leyrelock.limits.toml` and included unchanged by `signoff/leyrelock.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

Each of these commands does its own set-up (Python packages and the compiled Verilog-A models):

| Command | What it runs |
|---|---|
| `make loop` | The closed loop on transistors at the typical corner (`signoff sim signoff/leyrelock.toml loop --corner tt`), about 6 minutes of CPU |
| `make test` | The unit tests of the measurements, the logic, the noise budget, the linear loop and the behavioural model |

`make signoff` runs the whole sign-off at every corner, as CI does in `.ci/run`, which also prints its total CPU. `make wire2` runs every bench at every corner with the wire loads doubled (about two hours of CPU by the benches' own counts), and `make crossings` runs the `osc`, `pump_dc` and `model` benches at four corner crossings (about an hour of CPU); each writes its figures and verdicts under `doc/results/`. `make margins` then fills the margin tables of `doc/datasheet.rst` from those files and from `doc/results/signoff.csv`, the figures of a sign-off run written by `python3 -m leyrelock.offcorner record`. `make loop-split` runs the split loop of the specification (the settling run on the Verilog-A oscillator and ten transistor cycles) at ss and ff; CI does not need it, because the all-transistor loop fits in 30 minutes of CPU at every corner. `signoff` is the sign-off tool this project needs, and only a last line of SIGNOFF PASS is signed off.

## Benches

| Bench | Command | What it prints |
|---|---|---|
| `loop` | `python3 bench/loop.py` | Transistor loop at N = 16: `locked`, `spe_ps`, `spur_dbc`, `power_mw`, `step_error_pct` against the model (and `step_error_linear_pct` against the linear loop with the measured charge curve), final drift, run length, the pump's charge against phase error, CPU time and device count |
| `osc` | `python3 bench/osc.py` | Ring frequency, read at `ckp` and `ckn` with both buffers as load, of every band at −0.3, 0 and +0.3 V at one temperature end, and every band in use rerun at the other end: `cover_low_ghz`, `cover_high_ghz`, `overlap_pct`, Kvco, `window_margin_mhz`, `drift_max_mhz`, `vdd_osc_sens_ghz_v`, band settling and `bands.csv` |
| `pump` | `python3 bench/pump.py` | `mismatch_pct` over 20 seeds, `pump_offset_ps` with lock-like pulses at icp 10 and 16, the common-mode load against what the CMFB supplies (`cm_headroom_na`), `preset_ns`, `standby_droop_mv` and `cmfb_gain_db` |
| `pump_dc` | `python3 bench/pump_dc.py` | Seed-free UP and DN differential currents over ±0.3 V at icp 10 and 16: `sys_mismatch_pct` |
| `supply` | `python3 bench/supply.py` | Ring and output buffer at 4.0 GHz with 5 mV peak of 100 MHz on `vdd_osc` (`jitter_pp_ps`) and on `vdd` (`jitter_vdd_pp_ps`), through 1 Ω and 100 pF of decoupling, and `supply_sens_ghz_v` |
| `model` | `python3 bench/model.py` | Block measurements at the corner, `pm_deg`, `bw_low_mhz`, `bw_high_mhz` over every band in use and N = 10 to 16, cold start and `relock_ns` with the logic in `d_cosim`, `div_count_ok`, and the noise budget (`rj_ps` and each source) |
| `logic` | `python3 bench/logic.py` | `cases`, `failures` and `unknowns` of the self-checking cases around the behavioural loop and of the Icarus reset test |
| `bias` (design bench, not in sign-off) | `python3 bench/bias.py --dev tt` | Pump, oscillator and amplifier currents, `vref`, start-up |
| `div_pfd` (design bench, not in sign-off) | `python3 bench/div_pfd.py --dev tt` | Divide ratios 10 to 16, `div_rst` retiming, PFD reset overlap and dead zone |

A bench runs under `signoff`, which sets the corner. You can also run most benches by hand at a development corner, for example `python3 bench/loop.py --dev tt --workdir build/dev/loop`.

## Documents

- `doc/logic.rst` is the user guide of the control logic: ports, registers, start-up, calibration, lock detection and standby.
- `doc/design_review.rst` holds the findings of the design reviews and what covers each.
- `doc/failures/` keeps a short note on each design failure met so far, with its cause and fix.

# leyrelock

leyrelock is an integer-N charge-pump PLL IP on the ASAP7 predictive FinFET PDK at 0.7 V. It multiplies a 250 MHz reference by 10 to 16 and gives 2.5 to 4.0 GHz in 250 MHz steps, with a loop bandwidth of about 8 MHz. Its defining block is a fully differential charge pump with a servo amplifier on each side and common-mode feedback from a complementary-input amplifier. The design is pre-layout: every analog block is a hand-written SPICE subcircuit on the PDK's BSIM-CMG models.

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
```

## Results

Every figure below comes from the schematic (no layout is drawn) in the sign-off run of `.ci/run` on a clean clone of commit d8ab1b2. Later commits change only documents and the pending list. The behavioural model has no figures yet. Rows that are not met, or not built, are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | All corners it names | Status |
|---|---|---|---|---|
| `lock_typical` (loop locks at 4.0 GHz) | 1 | 1 | tt only | met |
| `static_phase_error` | ≤ 20 ps | 1.30 ps | ff unsettled, ss out of range | open |
| `reference_spur` | ≤ −33 dBc | −81.2 dBc | ff unsettled, ss out of range | open |
| `power` | ≤ 12 mW | 0.743 mW | tt only | met |
| `lock` | 1 | 1 | 0 at ss and ff | open |
| `range_low` | ≤ 2.5 GHz | 1.95 GHz (−40 °C), 2.22 GHz (125 °C) | 2.70 GHz at ff, 125 °C | open |
| `range_high` | ≥ 4.0 GHz | 4.87 GHz (−40 °C), 4.70 GHz (125 °C) | 3.95 GHz at ss, 125 °C | open |
| `band_overlap` | ≥ 20% | 82.6% (−40 °C), 79.7% (125 °C) | 78.9% at worst (ff, 125 °C) | met |
| `pump_mismatch` (20 seeds) | ≤ 4% | 2.87% | 5.62% at ss | open |
| `cmfb_gain` (0.665 V, −40 °C) | ≥ 20 dB | 25.8 dB | 25.4 dB at worst (ss) | met |
| `band_settle_enable` (own row) | ≤ 2000 ns | 47.0 ns (−40 °C), 49.0 ns (125 °C) | 77.7 ns at worst (ss, −40 °C) | met |
| `band_settle_code` (own row) | ≤ 32 ns | 0.06 ns | 0.06 ns at worst | met |
| `preset_settle` (own row) | ≤ 2000 ns | 571 ns | 803 ns at worst (ss) | met |
| `cm_headroom` (own row) | ≥ 0 nA | 141 nA | 69.8 nA at worst (ss) | met |

The tt loop started from band 22 with the control preset 200 ps from lock, ran 404 ns (six slowest-pole time constants of 58.4 ns plus 40 ns), and ended with a phase-error drift of −0.018 ps a reference cycle. It has 338 devices and took 2262 s of CPU time. The oscillator gain at the locked band is 0.75 GHz/V.

Design benches at tt, run by hand on the schematic:

| Figure | Value | Run |
|---|---|---|
| Oscillator bands in use, band step | 26 bands, 100 MHz at most | `signoff sim signoff/leyrelock.toml osc --corner tt` |
| Kvco over the window | 0.81 to 0.92 GHz/V (−40 °C), 0.61 to 0.71 GHz/V (125 °C) | as above |
| Systematic UP/DN mismatch, icp 10 and 16 | 0.34% | `signoff sim signoff/leyrelock.toml pump --corner tt` |
| Pump static offset with lock-like pulses | 4.3 ps | as above |
| Pump current at code 16, `vref` | 49.9 µA, 350.2 mV | `python3 bench/bias.py --dev tt` |
| PFD reset pulse, UP/DN skew | 61 ps, 2.8 ps | `python3 bench/div_pfd.py --dev tt` |
| Divider, N = 10 to 16 | counts correctly up to 8 GHz, 20 ps clock to `fb` | as above |

## Blocks

| Block | Files | Subcircuit ports | Devices |
|---|---|---|---|
| PFD | `spice/pfd.sp` | `ref fb pfd_rst up upb dn dnb vdd vss` | 50 |
| Charge pump | `spice/cp.sp`, `cp_servo.sp`, `cmfb_amp.sp` | `up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd vss` | 63 |
| Loop filter | `spice/lf.sp` | `vcp vcn vss` | 0 (R, C1, C2 a side) |
| Oscillator | `spice/vco.sp`, `v2i.sp`, `delay_cell.sp`, `band_dac.sp` | `vcp vcn band0..band4 osc_en band_fast ib_osc ckp ckn vdd_osc vss` | 60 |
| CML-to-CMOS buffer | `spice/cml2cmos.sp` | `inp inn out vdd vss` | 9 |
| Divider, 10 to 16 | `spice/div.sp`, `tspc_dff.sp`, `tspc_sync.sp`, `tspc_and.sp`, `tspc_and3.sp` | `ck ndiv0..ndiv4 div_rst fb vdd vss` | 120 |
| Bias generator | `spice/bias.sp` | `icp0..icp4 en ib_cp ib_osc ib_amp vref vdd vss` | 27 |
| Top level | `spice/pll.sp` | `ref clk_out fb bias_en icp0..icp4 ndiv0..ndiv4 band0..band4 osc_en band_fast pump_en preset pfd_rst div_rst vdd vdd_osc vss` | 338 |

Every net inside a block carries 0.15 fF of wire and every net between blocks 1 fF, both times the corner parameter `wire`. Resistors and capacitors are ideal and scaled by the corner's `rscale` and `cscale` (±20%), because ASAP7 has none.

## Running it

You need the tools that the machine image provides: ngspice with OSDI, OpenVAF, Python 3 with pip, and `signoff`, the sign-off command of this project. `signoff` judges every figure against the specification's limits, which are kept in `signoff/leyrelock.limits.toml` and included unchanged by `signoff/leyrelock.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

Each of these commands does its own set-up (Python packages and the compiled Verilog-A model):

| Command | What it runs |
|---|---|
| `make loop` | The closed loop on transistors at the typical corner (`signoff sim signoff/leyrelock.toml loop --corner tt`), about 40 minutes |
| `make test` | The unit tests of the measurements, the bench figures, the linear loop model and the behavioural loop |

`make signoff` runs the whole sign-off at every corner, as CI does in `.ci/run`. `signoff` is the sign-off tool this project needs, and only a last line of SIGNOFF PASS is signed off.

## Benches

| Bench | Command | What it prints |
|---|---|---|
| `loop` | `python3 bench/loop.py` | Transistor loop at N = 16: `locked`, `spe_ps`, `spur_dbc`, `power_mw`, final drift, run length, CPU time and device count |
| `osc` | `python3 bench/osc.py` | Frequency of every band at −0.3, 0 and +0.3 V of differential control with the real bias and both buffers: `cover_low_ghz`, `cover_high_ghz`, `overlap_pct`, Kvco over the window and its halves, the largest band step, and `bands.csv` for the model |
| `pump` | `python3 bench/pump.py` | UP and DN differential currents over ±0.3 V: `sys_mismatch_pct` without mismatch and `mismatch_pct` over 20 seeds, the common-mode load with lock-like pulses (`cm_lock_na`, `cm_seed_na`) against what the CMFB supplies (`cmfb_range_na`), `preset_ns` from a discharged filter, `standby_droop_mv` and `cmfb_gain_db` |
| `bias` (design bench, not in sign-off) | `python3 bench/bias.py --dev tt` | Pump, oscillator and amplifier currents, `vref`, start-up |
| `div_pfd` (design bench, not in sign-off) | `python3 bench/div_pfd.py --dev tt` | Divide ratios 10 to 16, `div_rst` retiming, PFD reset overlap and dead zone |

A bench runs under `signoff`, which sets the corner. You can also run it by hand at a development corner, for example `python3 bench/loop.py --dev tt --workdir build/dev/loop`.

## Documents

- `doc/design_review.rst` holds the findings of the design reviews and what covers each.
- `doc/logic.rst` describes the control logic that the design needs, which is not built yet.
- `doc/failures/` keeps a short note on each design failure met so far, with its cause and fix.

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

RESULTS_TABLE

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
| `make loop` | The closed loop on transistors at the typical corner (`signoff sim signoff/leyrelock.toml loop --corner tt`) |
| `make test` | The unit tests of the measurements, the linear loop model and the behavioural loop |

`make signoff` runs the whole sign-off at every corner, as CI does in `.ci/run`.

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

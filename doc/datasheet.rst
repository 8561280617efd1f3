leyrelock datasheet
===================

leyrelock is an integer-N charge-pump PLL for the ASAP7 predictive FinFET
PDK at 0.7 V. It multiplies a 250 MHz reference by 10 to 16 and gives 2.5 to
4.0 GHz in 250 MHz steps, with a loop bandwidth of about 8 MHz. The
bandwidth is given throughout as the open-loop unity-gain crossover, not the
closed-loop −3 dB frequency. A tri-state PFD drives a fully differential
charge pump with a servo amplifier on each side and common-mode feedback,
which charges a differential second-order filter. The differential control
tunes a four-stage ring through a V-to-I converter on top of a 5-bit band
current, and a TSPC counter closes the loop. SystemVerilog logic runs
start-up, band calibration, lock detection, the registers and standby. The
IP is pre-layout: every analog block is a SPICE subcircuit on the PDK's
BSIM-CMG models, and no analog layout is drawn.

Block diagram
-------------

.. code-block:: text

    ref ──►┌─────┐ up,upb ┌──────────────┐ vcp ┌────┐     ┌────────────────┐ ckp,ckn ┌──────────┐ clk_out
           │ PFD │───────►│ FD pump      │────►│ LF │────►│ V2I + 4-stage  │────────►│ CML→CMOS │────────►
    fb ───►│     │ dn,dnb │ servo amps   │ vcn │    │     │ ring, band DAC │    │    └──────────┘
     ▲     └─────┘───────►│ CMFB         │────►│    │     └────────────────┘    │    ┌──────────┐ ck_div
     │                    └──────────────┘     └────┘                           └───►│ CML→CMOS │───┐
     │    ┌────────────────────────┐                                                 └──────────┘   │
     └────│ TSPC counter ÷10…16    │◄───────────────────────────────────────────────────────────────┘
          └────────────────────────┘
      bias generator: pump current icp × 3.125 uA, oscillator and amplifier currents, vref = vdd/2
      control logic: start-up, band search, lock detection, registers, standby

The pump current follows the divide ratio (``icp`` equals ``ndiv``), so the
loop gain stays nearly constant from N = 10 to 16. The filter has a series R
and C1 with a shunt C2 on each side, and the common-mode feedback holds the
mean of ``vcp`` and ``vcn`` at ``vref``. The ring is tuned by the differential
control ``vd = vcp − vcn`` within ±0.3 V, on top of one of 32 band currents.

Each side of the pump steers its source and sink between the output and an
idle node. The servo matches the sink to the source on the very devices that
pump, and a 35 fF capacitor on each idle node holds it near the output
through the one-sided part of every pulse, so the pump delivers 0.91 to 1.05
of its DC current per unit of phase error about lock (the in-lock gain, in
the sign-off run named under Results). The
loop's bandwidth, phase margin and noise budget are read at that gain, not
at the DC current.

Pins
----

The analog macro (subcircuit ``pll``) and the control logic (module
``leyrelock_logic``) are delivered apart. You connect the logic's control
outputs to the macro's pins of the same names, and the macro's ``fb`` back to
the logic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Block
     - Use
   * - ``ref``
     - in
     - macro
     - 250 MHz reference, CMOS levels
   * - ``clk_out``
     - out
     - macro
     - 2.5 to 4.0 GHz output, CMOS levels
   * - ``fb``
     - out
     - macro
     - Divider output, to the logic's ``fb``
   * - ``vdd``
     - supply
     - macro
     - 0.7 V ±5% for the PFD, pump, bias, divider and buffers
   * - ``vdd_osc``
     - supply
     - macro
     - 0.7 V ±5% for the ring, its V2I and the band DAC
   * - ``vss``
     - supply
     - macro
     - Ground
   * - ``ref_clk``
     - in
     - logic
     - The same reference as ``ref``
   * - ``rst_n``
     - in
     - logic
     - Asynchronous reset, active low
   * - ``bus_sel``, ``bus_write``, ``bus_addr[1:0]``, ``bus_wdata[7:0]``
     - in
     - logic
     - Register bus, sampled on the rising edge of ``ref_clk``
   * - ``bus_rdata[7:0]``
     - out
     - logic
     - Read data
   * - ``locked``
     - out
     - logic
     - Lock indication (STATUS bit 0)
   * - ``bias_en``
     - logic to macro
     - both
     - Bias generator enable
   * - ``osc_en``
     - logic to macro
     - both
     - Ring tail enable
   * - ``band[4:0]``
     - logic to macro
     - both
     - Oscillator band (``band0`` to ``band4`` on the macro)
   * - ``band_fast``
     - logic to macro
     - both
     - Bypass of the band DAC gate filter during the search
   * - ``ndiv[4:0]``
     - logic to macro
     - both
     - Divide ratio
   * - ``icp[4:0]``
     - logic to macro
     - both
     - Pump current code
   * - ``pump_en``
     - logic to macro
     - both
     - Pump and common-mode resistor enable
   * - ``preset``
     - logic to macro
     - both
     - Common-mode preset of the filter
   * - ``pfd_rst``
     - logic to macro
     - both
     - PFD reset, high whenever the pump is off
   * - ``div_rst``
     - logic to macro
     - both
     - Divider reset

Every control output of the logic is a flop output in the reference domain,
so the lines change together on one reference edge. The control logic user
guide (section Ports) gives the bus timing.

Registers
---------

========  =======  ====  =====  ====================================================
Register  Address  Bits  Reset  Meaning
========  =======  ====  =====  ====================================================
CTRL      0        0     0      ``enable``: runs the start-up sequence; 0 turns everything off
\                  1     0      ``standby``
\                  2     0      ``override``: use BAND instead of a search
\                  3     0      ``recal``: write 1 to calibrate again (reads 0)
NDIV      1        4:0   16     Divide ratio, 10 to 16
BAND      2        4:0   16     Write: band used with ``override``. Read: band in use
STATUS    3        0     0      ``locked``
\                  1     0      ``lost``: lock was lost (sticky)
\                  2     0      ``cal_err``: calibration failed
\                  3     0      ``busy``: start-up or calibration running
\                  4     0      ``err``: a ratio outside 10 to 16 was refused (sticky)
\                  5     0      ``ref_lost``: the reference stopped (sticky)
========  =======  ====  =====  ====================================================

Writing 1 to a sticky STATUS bit clears it. A good NDIV write or a ``recal``
write restarts calibration, and the new ratio reaches the macro only when that
calibration starts.

Start-up
--------

1. Apply both supplies and the reference, and release ``rst_n``.
2. Write NDIV if you need a ratio other than 16, then set ``enable``.
3. The logic turns on the bias with ``band_fast`` and ``preset`` high, starts
   the ring and releases the divider 16 reference cycles later, and then waits
   512 cycles (2.05 µs) while the preset brings both filter outputs to
   ``vref`` and the band current settles.
4. A binary search over the five band bits counts ``fb`` against the
   reference, and the nearer of the chosen band and its neighbour is kept.
5. On one reference edge ``band_fast`` and ``preset`` fall and the pump and
   PFD start. ``locked`` is set after four clean 64-cycle windows.

Cold start to ``locked`` takes about 7.8 µs in the model. If no band comes
within 3.1% of the target, ``cal_err`` is set and the pump stays off until you
write ``recal`` or NDIV.

Standby
-------

Setting ``standby`` stops the ring tails and the pump, holds ``pfd_rst`` and
``div_rst`` and clears ``locked``. The bias, the band and the filter charge
are kept, so the filter droops only by its leakage. Clearing ``standby``
starts the ring first, and eight reference cycles later releases the PFD, the
divider and the pump together. The ``relock`` row bounds the time from that
exit to a phase error that stays under 25 ps, after 100 µs of standby. The
``model`` bench holds standby for 2 µs with the filter's leakage scaled by 50,
which leaves the charge of 100 µs, since nothing else in the loop moves in
standby. The same run starts from a discharged filter and gives the cold start.
On transistors (``make standby-exit``, schematic, recorded in
``doc/results/standby_exit.csv``) the ring restarts within 1.04 ns of
``osc_en`` at tt, ss and ff, and the loop relocks in 124, 172 and 116 ns,
slower than the model's relock because the divider waits up to one ring
period for its first edge after the release (first errors of 178 to 241 ps).
A ratio written in standby takes effect on exit through a full calibration.

Operating conditions
--------------------

Every row of the specification is held at the three sign-off corners below,
and the oscillator rows also at both ends of the temperature range. Resistors
and capacitors are ideal and move with the corner's ``rscale`` and ``cscale``.
Every net carries 0.15 fF of wire inside a block and 1 fF between blocks,
times the corner's ``wire``.

=======  =======  =========  ============  ======  ======  ======
Corner   Process  Supply     Temperature   rscale  cscale  wire
=======  =======  =========  ============  ======  ======  ======
tt       TT       0.70 V     25 °C         1.0     1.0     1
ss       SS       0.665 V    125 °C        1.2     1.2     1
ff       FF       0.735 V    −40 °C        0.8     0.8     1
=======  =======  =========  ============  ======  ======  ======

Device mismatch is drawn as 15 mV σ of threshold on every device instance,
whatever its fins, with 20 fixed seeds. The pump's mismatch and current are
judged over those seeds at ss, and the ends of the tuning range on the
slowest seeded die at ss and the fastest at ff, each at −40 and 125 °C. Each
current copy is built from many instances for this reason, and the seed-free
benches simulate merged copies of them.

Results
-------

Every figure below comes from the sign-off run of commit c40e2d3
(``.ci/run`` on a clean clone, which ended SIGNOFF PASS). Every binding row
is met. The stretch rows of a tight bandwidth (the lowest at ss and the
highest at ff) and of the ring current's spread are missed, and the stretch
row of static phase error is met only without mismatch. Both static phase
error rows are read seed-free at the one lock point of the ``loop`` bench,
on the band nearest the target at zero control. At the edges of the control
window, where a lock sits when the die's temperature moves after
calibration, device mismatch takes the offset of the PFD and pump beyond the
stretch row. No bench reads that offset over seeds. The transistor benches
simulate the schematic, because no analog layout is drawn. The ``model``
rows come from the behavioural loop with every parameter measured on the
schematic at the same corner, the ``logic`` rows from the SystemVerilog
around that loop, and the ``flow`` rows from the routed layout of the
control logic. The random jitter is an estimate from simulated sensitivities
and device noise. Where a row runs at both ends of the temperature range,
its cell gives −40 °C first.

.. begin generated: results
..
   Generated by `make margins` (leyrelock/margins.py) from doc/results; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Status
   * - range_low
     - ≤ 2.5 GHz
     - 1.66 / 1.77
     - 1.34 / 1.44
     - 2.06 / 2.14
     - ``osc``, schematic
     - met
   * - range_high
     - ≥ 4 GHz
     - 5.48 / 5.32
     - 4.63 / 4.51
     - 6.49 / 6.25
     - ``osc``, schematic
     - met
   * - band_overlap
     - ≥ 20 %
     - 73.3 / 64.1
     - 78.7 / 72
     - 71.8 / 62.6
     - ``osc``, schematic
     - met
   * - supply_jitter
     - ≤ 12 ps
     - 5.2
     - 5.06
     - 5.83
     - ``supply``, schematic
     - met
   * - pump_mismatch
     - ≤ 4 %
     -  
     - 2.94
     -  
     - ``pump``, schematic
     - met
   * - cmfb_gain
     - ≥ 20 dB
     - 25.8
     - 25.4
     - 26.1
     - ``pump``, schematic
     - met
   * - phase_margin
     - ≥ 50 deg
     - 62.1
     - 63.9
     - 59.6
     - ``model``, model
     - met
   * - bandwidth_low
     - ≥ 4 MHz
     - 6.73
     - 5.37
     - 9.01
     - ``model``, model
     - met
   * - bandwidth_high
     - ≤ 16 MHz
     - 10.3
     - 7.68
     - 13.8
     - ``model``, model
     - met
   * - bandwidth_low_tight (stretch)
     - ≥ 5.66 MHz
     - 6.73
     - 5.37
     - 9.01
     - ``model``, model
     - stretch, missed at ss
   * - bandwidth_high_tight (stretch)
     - ≤ 11.3 MHz
     - 10.3
     - 7.68
     - 13.8
     - ``model``, model
     - stretch, missed at ff
   * - random_jitter
     - ≤ 5 ps
     - 3.05
     - 3.6
     - 2.75
     - ``model``, model
     - met
   * - relock
     - ≤ 1500 ns
     - 60
     - 160
     - 112
     - ``model``, model
     - met
   * - lock_typical
     - ≥ 1
     - 1
     -  
     -  
     - ``loop``, schematic
     - met
   * - lock
     - ≥ 1
     - 1
     - 1
     - 1
     - ``loop``, schematic
     - met
   * - static_phase_error
     - ≤ 20 ps
     - 0.481
     - 1.34
     - 0.303
     - ``loop``, schematic
     - met
   * - static_phase_error_stretch (stretch)
     - ≤ 8 ps
     - 0.481
     - 1.34
     - 0.303
     - ``loop``, schematic
     - met
   * - reference_spur
     - ≤ -33 dBc
     - -98.8
     - -79.7
     - -70
     - ``loop``, schematic
     - met
   * - power
     - ≤ 12 mW
     - 1.81
     -  
     -  
     - ``loop``, schematic
     - met
   * - model_agreement
     - ≤ 20 %
     - 3.12
     - 2.69
     - 1.72
     - ``loop``, schematic
     - met
   * - logic_cases
     - ≥ 6
     - 19
     -  
     -  
     - ``logic``, model
     - met
   * - logic_failures
     - ≤ 0
     - 0
     -  
     -  
     - ``logic``, model
     - met
   * - logic_unknowns
     - ≤ 0
     - 0
     -  
     -  
     - ``logic``, model
     - met
   * - flow_violations
     - ≤ 0 markers
     - 0
     -  
     -  
     - ``flow``, routed logic layout
     - met
   * - setup_slack
     - ≥ 0 ns
     - 0.942
     -  
     -  
     - ``flow``, routed logic layout
     - met
   * - hold_slack
     - ≥ 0 ns
     - 0.0188
     -  
     -  
     - ``flow``, routed logic layout
     - met
   * - v2i_gain_spread (own)
     - ≤ 2
     - 1.43
     - 1.33
     - 1.51
     - ``v2i``, schematic
     - met
   * - range_high_seeds (own)
     - ≥ 4 GHz
     -  
     - 4.12 / 4.21
     -  
     - ``ring_top``, schematic
     - met
   * - range_low_seeds (own)
     - ≤ 2.5 GHz
     -  
     -  
     - 2.34 / 2.34
     - ``ring_bottom``, schematic
     - met
   * - ring_current_spread (stretch) (own)
     - ≤ 4 %
     -  
     - 6.64 / 5.01
     -  
     - ``ring_top``, schematic
     - stretch, missed at ss
   * - band_settle_enable (own)
     - ≤ 2000 ns
     - 33.7 / 35.9
     - 58.3 / 57.9
     - 20.2 / 22.3
     - ``osc``, schematic
     - met
   * - band_settle_code (own)
     - ≤ 32 ns
     - 0.0275 / 0.0375
     - 0.0275 / 0.0375
     - 0.367 / 0.0375
     - ``osc``, schematic
     - met
   * - preset_settle (own)
     - ≤ 2000 ns
     - 570
     - 803
     - 389
     - ``pump``, schematic
     - met
   * - servo_margin (own)
     - ≥ 45 deg
     - 83.1
     - 96
     - 66.8
     - ``pump``, schematic
     - met
   * - servo_margin_cold (own)
     - ≥ 45 deg
     - 74.2
     - 70.8
     - 74.1
     - ``pump``, schematic
     - met
   * - cm_headroom (own)
     - ≥ 0 nA
     - 91
     - 53.9
     - 127
     - ``pump``, schematic
     - met
   * - cm_overshoot (own)
     - ≤ 10 %
     - 0
     - 0
     - 0
     - ``pump``, schematic
     - met
   * - cm_settle (own)
     - ≤ 7 us
     - 3.57
     - 5.97
     - 2.05
     - ``pump``, schematic
     - met
   * - in_lock_gain (own)
     - ≥ 0.9
     - 0.98
     - 0.974
     - 1.02
     - ``pump_dc``, schematic
     - met
   * - in_lock_gain_cold (own)
     - ≥ 0.9
     - 0.987
     - 1
     - 0.963
     - ``pump_dc``, schematic
     - met
   * - in_lock_gain_hot (own)
     - ≥ 0.9
     - 0.957
     - 0.974
     - 0.918
     - ``pump_dc``, schematic
     - met
   * - rtl_cases (own)
     - ≥ 9
     - 9
     -  
     -  
     - ``logic_rtl``, RTL, ideal loop
     - met
   * - rtl_failures (own)
     - ≤ 0
     - 0
     -  
     -  
     - ``logic_rtl``, RTL, ideal loop
     - met
   * - pump_offset (own)
     - ≤ 20 ps
     - 3.94
     - 4.19
     - 3.73
     - ``pump``, schematic
     - met
   * - pump_systematic (own)
     - ≤ 0.5 %
     - 0.266
     - 0.177
     - 0.348
     - ``pump_dc``, schematic
     - met
   * - pump_systematic_cold (own)
     - ≤ 0.5 %
     - 0.244
     - 0.196
     - 0.318
     - ``pump_dc``, schematic
     - met
   * - pump_systematic_hot (own)
     - ≤ 0.5 %
     - 0.273
     - 0.177
     - 0.386
     - ``pump_dc``, schematic
     - met
   * - pump_current_spread (own)
     - ≤ 10 %
     -  
     - 6.55
     -  
     - ``pump``, schematic
     - met
   * - pump_current_low (own)
     - ≥ 0.8
     -  
     - 0.881
     -  
     - ``pump``, schematic
     - met
   * - pump_current_high (own)
     - ≤ 1.2
     -  
     - 1.14
     -  
     - ``pump``, schematic
     - met
   * - divider_count (own)
     - ≥ 1
     - 1
     - 1
     - 1
     - ``model``, model
     - met
   * - window_margin (own)
     - ≥ 0 MHz
     - 116 / 98.9
     - 130 / 96.3
     - 167 / 110
     - ``osc``, schematic
     - met
   * - window_margin_passives_high (own)
     - ≥ 0 MHz
     -  
     -  
     - 53.8 / 28.6
     - ``osc_window``, schematic
     - met
   * - window_margin_passives_low (own)
     - ≥ 0 MHz
     -  
     - 182 / 12.8
     -  
     - ``osc_window``, schematic
     - met
   * - supply_jitter_vdd (own)
     - ≤ 12 ps
     - 0.547
     - 1.18
     - 0.344
     - ``supply``, schematic
     - met

.. end generated: results

Plots
-----

The plots are generated by ``make plots`` (``leyrelock/plots.py``) from the
bench outputs of the sign-off run named above.

.. figure:: plots/tuning.png

   Frequency of every band against the differential control at both ends of
   the temperature range, ``osc`` bench, schematic.

.. figure:: plots/lock_tt.png

   Phase error and differential control of the transistor loop at tt, after
   a phase step from the locked band and control, ``loop`` bench, schematic.

.. figure:: plots/lock_ss.png

   Phase error and differential control of the transistor loop at ss, after
   a phase step from the locked band and control, ``loop`` bench, schematic.

.. figure:: plots/lock_ff.png

   Phase error and differential control of the transistor loop at ff, after
   a phase step from the locked band and control, ``loop`` bench, schematic.

.. figure:: plots/noise_tt.png

   Phase noise at 4.0 GHz by source at tt, from the noise budget of the
   ``model`` bench. It is an estimate from simulated sensitivities and device
   noise, because ngspice has no periodic noise analysis.

.. figure:: plots/noise_ss.png

   Phase noise at 4.0 GHz by source at ss, from the noise budget of the
   ``model`` bench. It is an estimate from simulated sensitivities and device
   noise, because ngspice has no periodic noise analysis.

.. figure:: plots/noise_ff.png

   Phase noise at 4.0 GHz by source at ff, from the noise budget of the
   ``model`` bench. It is an estimate from simulated sensitivities and device
   noise, because ngspice has no periodic noise analysis.

.. figure:: plots/logic_layout.png

   The control logic after the stock OpenROAD flow on the ASAP7 cells,
   ``flow`` bench.

Control logic layout
--------------------

The control logic goes through the stock OpenROAD flow of the PDK by one
script (``flow/``). It is synthesised at the slow corner and timed at the slow
and fast corners with a 5% derate, with ``ref_clk`` at 250 MHz and ``fb`` at
617 MHz. That is the top band at ff and −40 °C (6.17 GHz) over the lowest
ratio of 10, above any ``fb`` the loop can make.

The crossings are constrained as the logic builds them, each with a maximum
delay that ignores clock latency and no hold check:

- The Gray count of ``fb`` edges reaches the first stage of its two-flop
  synchroniser in the reference domain within one ``fb`` period, so its
  bits cannot be sampled two moves apart.
- The reference toggle reaches the watchdog's synchroniser in the ``fb``
  domain within one ``fb`` period.
- The watchdog flag reaches every reference-domain endpoint within one
  reference period. Note that it clears ``locked`` at the output and in the
  STATUS read data without a synchroniser, so a STATUS read on the edge at
  which the reference stops can return a metastable bit 0.
- ``rst_n`` is bounded by one ``fb`` period, since its release is retimed in
  each domain.

The bus and control ports have 40% of the reference period as input and
output delay. The flow bench reads its figures from the flow's own reports:
the routing and design-rule markers of the final detailed route and the nets
over the antenna ratio (``violations``), and the worst setup and hold slack
of the slow and fast corners, each timed with one corner loaded and the
extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 0.932 ns
     - 1.266 ns
   * - Hold slack
     - 0.062 ns
     - 0.018 ns

The routed block holds 1,784 cells (198 flops) on
203 µm² of cells at 48% utilisation, with no
violations. These figures come from the ``flow`` bench of the sign-off run
named under Results, on the routed layout of the logic.

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so the layout step of this IP is its wire
loads doubled. ``make wire2`` runs every bench at every corner with
``signoff sim signoff/leyrelock.toml BENCH --corner C --at wire=2`` and writes
``doc/results/wire2.csv`` (figures) and ``doc/results/wire2.txt`` (the
verdict of each row). The ``logic`` bench is left out, because its cases run
around a behavioural loop whose parameters are case inputs and carry no wire
load.

The figures at ``wire = 1`` are those of the sign-off run named under
Results, and those at ``wire = 2`` come from ``make wire2`` at commit
689245e, before the bias block and pump were built for matching (commit
f9aa6fc), so their pump, bias and loop figures are of the earlier circuits.
Both simulate the schematic,
since no layout is drawn. The pump benches of the ``make wire2`` run read
the seed-free sweep 1.0 ns after each held edge, before the sweep was
found to read the DN current while the idle nodes still swung (the pump
note on systematic mismatch with the passives 20% high), so its
``pump_systematic`` figures are 0.01 to 0.2% higher than the sweep now
reads, most at ss. Every row that CI holds also held with the wire loads
doubled. The only misses at ``wire = 2`` are the two stretch bandwidth
rows, which miss at ``wire = 1`` too.

Few margins moved, because the added loads are small: 0.15 fF more on each
net inside a block and 1 fF more on each net between blocks. The ring,
whose nodes switch at the output frequency, and the pump's switched nodes
moved most.

- The ring is under 1% slower with the extra load on its stage nodes and
  buffers, so ``range_high`` lost about 26 MHz of its margin at ss and
  125 °C (4.239 GHz at ``wire = 2``).
- ``in_lock_gain_hot`` is the tightest row with doubled wire: 0.9015
  against 0.9 at ff, 0.665 V and 125 °C, where ``wire = 1`` reads
  0.9085. The extra load on the switched drains costs about 0.007
  of it, as estimated by hand in the review of the pump with its hold
  capacitors.
- ``static_phase_error`` reads 1.33 to 1.49 ps and ``reference_spur``
  −85.1 to −77.4 dBc, both read at the settled loop, and
  ``model_agreement`` 2.2 to 4.3%.
- ``servo_margin`` stays at 69.4° or more, and 69.7° or more at the cold
  low-supply crossing.

``make wire2`` runs the rows that the specification gives to one corner
(``window_margin_passives_high`` and ``_low``, ``lock_typical``, ``power``)
at all three, because ``signoff sim`` takes the corners from its command
line; the worst of those figures is still at the row's own corner, and the
table gives the worst.

The table gives, for every row, the worst figure over the corners at
``wire = 1`` and ``wire = 2`` with the place where it was found, the margin
to the limit in the row's unit (positive inside the limit) and the change of
that margin.

.. begin generated: margins
..
   Generated by `make margins` (leyrelock/margins.py) from doc/results; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - wire = 1 (where)
     - wire = 2 (where)
     - Margin at 1
     - Margin at 2
     - Change
   * - range_low
     - ≤ 2.5 GHz
     - 2.14 (ff temp=125)
     - 2.16 (ff temp=125 wire=2.0)
     - 0.357
     - 0.339
     - -0.018 (-5%)
   * - range_high
     - ≥ 4 GHz
     - 4.51 (ss temp=125)
     - 4.24 (ss temp=125 wire=2.0)
     - 0.512
     - 0.239
     - -0.273 (-53%)
   * - band_overlap
     - ≥ 20 %
     - 62.6 (ff temp=125)
     - 74.5 (ff temp=125 wire=2.0)
     - 42.6
     - 54.5
     - +11.8 (+28%)
   * - supply_jitter
     - ≤ 12 ps
     - 5.83 (ff)
     - 5.89 (ff wire=2.0)
     - 6.17
     - 6.11
     - -0.061 (-1%)
   * - pump_mismatch
     - ≤ 4 %
     - 2.94 (ss)
     - 2.86 (ss wire=2.0)
     - 1.06
     - 1.14
     - +0.0866 (+8%)
   * - cmfb_gain
     - ≥ 20 dB
     - 25.4 (ss temp=-40 vdd=0.665)
     - 25.4 (ss temp=-40 vdd=0.665 wire=2.0)
     - 5.41
     - 5.41
     - +0 (+0%)
   * - phase_margin
     - ≥ 50 deg
     - 59.6 (ff)
     - 59.4 (ff wire=2.0)
     - 9.55
     - 9.41
     - -0.141 (-1%)
   * - bandwidth_low
     - ≥ 4 MHz
     - 5.37 (ss)
     - 5.2 (ss wire=2.0)
     - 1.37
     - 1.2
     - -0.167 (-12%)
   * - bandwidth_high
     - ≤ 16 MHz
     - 13.8 (ff)
     - 13.9 (ff wire=2.0)
     - 2.21
     - 2.07
     - -0.148 (-7%)
   * - bandwidth_low_tight (stretch)
     - ≥ 5.66 MHz
     - 5.37 (ss)
     - 5.2 (ss wire=2.0)
     - -0.291
     - -0.458
     - -0.167 (-58%)
   * - bandwidth_high_tight (stretch)
     - ≤ 11.3 MHz
     - 13.8 (ff)
     - 13.9 (ff wire=2.0)
     - -2.49
     - -2.63
     - -0.148 (-6%)
   * - random_jitter
     - ≤ 5 ps
     - 3.6 (ss)
     - 3.64 (ss wire=2.0)
     - 1.4
     - 1.36
     - -0.0376 (-3%)
   * - relock
     - ≤ 1500 ns
     - 160 (ss)
     - 156 (ss wire=2.0)
     - 1.34e+03
     - 1.34e+03
     - +4 (+0%)
   * - lock_typical
     - ≥ 1
     - 1 (tt)
     - 1 (tt wire=2.0)
     - 0
     - 0
     - +0
   * - lock
     - ≥ 1
     - 1 (tt)
     - 1 (tt wire=2.0)
     - 0
     - 0
     - +0
   * - static_phase_error
     - ≤ 20 ps
     - 1.34 (ss)
     - 1.49 (ff wire=2.0)
     - 18.7
     - 18.5
     - -0.143 (-1%)
   * - static_phase_error_stretch (stretch)
     - ≤ 8 ps
     - 1.34 (ss)
     - 1.49 (ff wire=2.0)
     - 6.66
     - 6.51
     - -0.143 (-2%)
   * - reference_spur
     - ≤ -33 dBc
     - -70 (ff)
     - -77.4 (ff wire=2.0)
     - 37
     - 44.4
     - +7.43 (+20%)
   * - power
     - ≤ 12 mW
     - 1.81 (tt)
     - 1.86 (ff wire=2.0)
     - 10.2
     - 10.1
     - -0.044 (-0%)
   * - model_agreement
     - ≤ 20 %
     - 3.12 (tt)
     - 4.27 (ss wire=2.0)
     - 16.9
     - 15.7
     - -1.15 (-7%)
   * - logic_cases
     - ≥ 6
     - 19 (tt)
     - no figure
     - 13
     - no figure
     -  
   * - logic_failures
     - ≤ 0
     - 0 (tt)
     - no figure
     - 0
     - no figure
     -  
   * - logic_unknowns
     - ≤ 0
     - 0 (tt)
     - no figure
     - 0
     - no figure
     -  
   * - flow_violations
     - ≤ 0 markers
     - 0 (tt)
     - no figure
     - 0
     - no figure
     -  
   * - setup_slack
     - ≥ 0 ns
     - 0.942 (tt)
     - no figure
     - 0.942
     - no figure
     -  
   * - hold_slack
     - ≥ 0 ns
     - 0.0188 (tt)
     - no figure
     - 0.0188
     - no figure
     -  
   * - v2i_gain_spread
     - ≤ 2
     - 1.51 (ff)
     - 1.75 (ff wire=2.0)
     - 0.491
     - 0.254
     - -0.237 (-48%)
   * - range_high_seeds
     - ≥ 4 GHz
     - 4.12 (ss temp=-40)
     - no figure
     - 0.122
     - no figure
     -  
   * - range_low_seeds
     - ≤ 2.5 GHz
     - 2.34 (ff temp=-40)
     - no figure
     - 0.156
     - no figure
     -  
   * - ring_current_spread (stretch)
     - ≤ 4 %
     - 6.64 (ss temp=-40)
     - no figure
     - -2.64
     - no figure
     -  
   * - band_settle_enable
     - ≤ 2000 ns
     - 58.3 (ss temp=-40)
     - 75.4 (ss temp=125 wire=2.0)
     - 1.94e+03
     - 1.92e+03
     - -17.1 (-1%)
   * - band_settle_code
     - ≤ 32 ns
     - 0.367 (ff temp=-40)
     - 0.0525 (ff temp=-40 wire=2.0)
     - 31.6
     - 31.9
     - +0.315 (+1%)
   * - preset_settle
     - ≤ 2000 ns
     - 803 (ss)
     - 803 (ss wire=2.0)
     - 1.2e+03
     - 1.2e+03
     - +0 (+0%)
   * - servo_margin
     - ≥ 45 deg
     - 66.8 (ff)
     - 69.4 (ff wire=2.0)
     - 21.8
     - 24.4
     - +2.62 (+12%)
   * - servo_margin_cold
     - ≥ 45 deg
     - 70.8 (ss temp=-40 vdd=0.665)
     - 69.7 (ff temp=-40 vdd=0.665 wire=2.0)
     - 25.8
     - 24.7
     - -1.12 (-4%)
   * - cm_headroom
     - ≥ 0 nA
     - 53.9 (ss)
     - 46.1 (ss wire=2.0)
     - 53.9
     - 46.1
     - -7.81 (-14%)
   * - cm_overshoot
     - ≤ 10 %
     - 0 (tt)
     - 0 (tt wire=2.0)
     - 10
     - 10
     - +0 (+0%)
   * - cm_settle
     - ≤ 7 us
     - 5.97 (ss)
     - 6.22 (ss wire=2.0)
     - 1.03
     - 0.781
     - -0.248 (-24%)
   * - in_lock_gain
     - ≥ 0.9
     - 0.974 (ss)
     - 0.931 (ff wire=2.0)
     - 0.0736
     - 0.0308
     - -0.0428 (-58%)
   * - in_lock_gain_cold
     - ≥ 0.9
     - 0.963 (ff temp=-40 vdd=0.665)
     - 0.957 (ff temp=-40 vdd=0.665 wire=2.0)
     - 0.0633
     - 0.0571
     - -0.0062 (-10%)
   * - in_lock_gain_hot
     - ≥ 0.9
     - 0.918 (ff temp=125 vdd=0.665)
     - 0.901 (ff temp=125 vdd=0.665 wire=2.0)
     - 0.0184
     - 1.500e-03
     - -0.0169 (-92%)
   * - rtl_cases
     - ≥ 9
     - 9 (tt)
     - no figure
     - 0
     - no figure
     -  
   * - rtl_failures
     - ≤ 0
     - 0 (tt)
     - no figure
     - 0
     - no figure
     -  
   * - pump_offset
     - ≤ 20 ps
     - 4.19 (ss)
     - 3.95 (ss wire=2.0)
     - 15.8
     - 16.1
     - +0.241 (+2%)
   * - pump_systematic
     - ≤ 0.5 %
     - 0.348 (ff)
     - 0.355 (ss wire=2.0)
     - 0.152
     - 0.145
     - -0.0075 (-5%)
   * - pump_systematic_cold
     - ≤ 0.5 %
     - 0.318 (ff temp=-40 vdd=0.665)
     - 0.38 (ss temp=-40 vdd=0.665 wire=2.0)
     - 0.182
     - 0.12
     - -0.0622 (-34%)
   * - pump_systematic_hot
     - ≤ 0.5 %
     - 0.386 (ff temp=125 vdd=0.665)
     - 0.39 (ff temp=125 vdd=0.665 wire=2.0)
     - 0.114
     - 0.11
     - -0.0043 (-4%)
   * - pump_current_spread
     - ≤ 10 %
     - 6.55 (ss)
     - no figure
     - 3.45
     - no figure
     -  
   * - pump_current_low
     - ≥ 0.8
     - 0.881 (ss)
     - no figure
     - 0.0812
     - no figure
     -  
   * - pump_current_high
     - ≤ 1.2
     - 1.14 (ss)
     - no figure
     - 0.0617
     - no figure
     -  
   * - divider_count
     - ≥ 1
     - 1 (tt)
     - 1 (tt wire=2.0)
     - 0
     - 0
     - +0
   * - window_margin
     - ≥ 0 MHz
     - 96.3 (ss temp=125)
     - 119 (ss temp=125 wire=2.0)
     - 96.3
     - 119
     - +22.9 (+24%)
   * - window_margin_passives_high
     - ≥ 0 MHz
     - 28.6 (ff cscale=1.2 rscale=1.2 temp=125)
     - no figure
     - 28.6
     - no figure
     -  
   * - window_margin_passives_low
     - ≥ 0 MHz
     - 12.8 (ss cscale=0.8 rscale=0.8 temp=125)
     - no figure
     - 12.8
     - no figure
     -  
   * - supply_jitter_vdd
     - ≤ 12 ps
     - 1.18 (ss)
     - 1.32 (ss wire=2.0)
     - 10.8
     - 10.7
     - -0.14 (-1%)

.. end generated: margins

Corner crossings
----------------

The specification's ranges allow process, supply, temperature and passive
spread to combine in ways that the three sign-off corners do not reach. Each
block's shortest bench was run once at four crossings with ``make crossings``
(``doc/results/crossings.csv`` and ``doc/results/crossings.txt``):

==================  ======  =================================  =========================
Crossing            Corner  Changed from the corner            Benches
==================  ======  =================================  =========================
ss_cold             ss      −40 °C                             ``osc``, ``pump_dc``, ``model``
ff_hot_low_supply   ff      0.665 V, 125 °C                    ``osc``, ``pump_dc``, ``model``
ss_passives_low     ss      R and C −20%                       ``osc``, ``pump_dc``, ``model``
ff_passives_high    ff      R and C +20%                       ``osc``, ``pump_dc``, ``model``
==================  ======  =================================  =========================

``osc`` holds the ring, V2I, band DAC, buffers and bias, ``pump_dc`` the pump,
its amplifiers and the filter, and ``model`` the PFD and the divider on
transistors before it runs the behavioural loop with the parameters that it
measured. Where a crossing sets the temperature, the oscillator rows run at
that temperature alone. Each cell gives the worst figure and its margin.

Every crossing ran once at commit 689245e, before the bias block and pump
were built for matching (commit f9aa6fc), so its pump, bias and loop figures
are of the earlier circuits (schematic block measurements; the
``model`` bench runs the behavioural loop on them). The results files say
that the tree held uncommitted changes, which were the doubled-wire results
that ``make wire2`` had just written into it. Every row that CI holds held
at every crossing but one, and that miss came from the bench:

- ``pump_systematic`` read 0.671% against 0.5% at ff with R and C 20%
  high. The seed-free sweep read the DN current while each idle node was
  still swinging across the supply after the UP phase, which with the
  capacitors 20% high took longer than the sweep's 1.0 ns before its window
  (the pump note on systematic mismatch with the passives 20% high). The
  sweep now holds each phase for 2.5 ns and fails if a current still moves
  in its window. Rerun with that sweep
  (``signoff sim signoff/leyrelock.toml pump_dc --corner ff --at rscale=1.2
  --at cscale=1.2`` at commit 425b608, schematic), the crossing reads
  0.235%, 0.213% at 0.665 V and −40 °C and 0.237% at 0.665 V and 125 °C.
  The table below still shows the crossing run's 0.671%, and its other
  ``pump_dc`` figures also come from the earlier sweep.

The stretch row ``bandwidth_high_tight`` misses at ss and −40 °C
(11.8 MHz against 11.3 MHz); it gates nothing, and it misses at the ff
sign-off corner too. The tightest binding figures are ``in_lock_gain_hot``
at ff, 0.665 V and 125 °C (0.908 against 0.9) and ``pump_systematic`` at
ss and −40 °C (0.368%). The in-lock gain at both low-supply crossings is a
sign-off row of ``pump_dc`` and appears under Results.

The first run of the crossings, at commit 6f96a41 with the earlier pump and
band DAC, missed three own rows, and each led to a change in the circuit
that is now held by a row of the project's configuration:

- ``pump_systematic`` read 0.589% at ff, 0.665 V and 125 °C. The
  common-mode pair's differential load, the park resistors and the leakage
  of the idle output switch added there where they had cancelled at the
  corners. Park devices in place of resistors, a 3.3 MΩ pair, rvt PMOS
  steering switches and 2 pF hold capacitors bring it to 0.416% (the pump
  note on systematic mismatch when hot). The crossing is now the row
  ``pump_systematic_hot`` at every corner.
- ``window_margin`` read −39.7 MHz at ss with R and C 20% low and
  −87.9 MHz at ff with R and C 20% high, where the passive spread goes
  against the transistors. The band current rose with temperature in every
  band, and added to the ring's own drift at the fast corner. The band DAC
  now has a temperature coefficient that depends on the code (an slvt base
  and lvt and rvt units), and the margins are 36.8 MHz and 65.2 MHz (the
  oscillator note on the passive crossings). Both crossings are now the rows
  ``window_margin_passives_low`` and ``window_margin_passives_high``.
- With that band DAC the ``model`` bench first gave no relock figure at ff:
  the behavioural PFD stalled in reset after the standby exit, a fault of
  the model and not of the circuit (the note on the behavioural PFD stalled
  in reset). The mended model relocks in 44 to 56 ns at every corner and
  crossing.

The pump_dc rows print the same sweep under three names, and where a
crossing sets the temperature or the supply it overrides the row's own,
so the three pump rows of a crossing can show the same figure.

.. begin generated: crossings
..
   Generated by `make margins` (leyrelock/margins.py) from doc/results; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - range_low
     - ≤ 2.5 GHz
     - 1.32 (margin 1.18)
     - 2.05 (margin 0.447)
     - 1.64 (margin 0.864)
     - 1.88 (margin 0.622)
   * - range_high
     - ≥ 4 GHz
     - 4.37 (margin 0.367)
     - 5.64 (margin 1.64)
     - 5.11 (margin 1.11)
     - 4.83 (margin 0.832)
   * - band_overlap
     - ≥ 20 %
     - 85.8 (margin 65.8)
     - 76.6 (margin 56.6)
     - 78.8 (margin 58.8)
     - 73.5 (margin 53.5)
   * - phase_margin
     - ≥ 50 deg
     - 58.2 (margin 8.22)
     - 59 (margin 9.04)
     - 58.2 (margin 8.18)
     - 59.9 (margin 9.9)
   * - bandwidth_low
     - ≥ 4 MHz
     - 6.02 (margin 2.02)
     - 7.14 (margin 3.14)
     - 6.58 (margin 2.58)
     - 6.91 (margin 2.91)
   * - bandwidth_high
     - ≤ 16 MHz
     - 11.8 (margin 4.22)
     - 10.4 (margin 5.55)
     - 10.3 (margin 5.65)
     - 10.8 (margin 5.24)
   * - bandwidth_low_tight (stretch)
     - ≥ 5.66 MHz
     - 6.02 (margin 0.36)
     - 7.14 (margin 1.48)
     - 6.58 (margin 0.921)
     - 6.91 (margin 1.25)
   * - bandwidth_high_tight (stretch)
     - ≤ 11.3 MHz
     - 11.8 (margin -0.48)
     - 10.4 (margin 0.851)
     - 10.3 (margin 0.955)
     - 10.8 (margin 0.544)
   * - random_jitter
     - ≤ 5 ps
     - 2.98 (margin 2.02)
     - 3.67 (margin 1.33)
     - 3.32 (margin 1.68)
     - 3.18 (margin 1.82)
   * - relock
     - ≤ 1500 ns
     - 64 (margin 1.44e+03)
     - 140 (margin 1.36e+03)
     - 144 (margin 1.36e+03)
     - 64 (margin 1.44e+03)
   * - band_settle_enable
     - ≤ 2000 ns
     - 74.6 (margin 1.93e+03)
     - 32.7 (margin 1.97e+03)
     - 48.1 (margin 1.95e+03)
     - 50.2 (margin 1.95e+03)
   * - band_settle_code
     - ≤ 32 ns
     - 0.0275 (margin 32)
     - 0.0375 (margin 32)
     - 0.0375 (margin 32)
     - 0.0375 (margin 32)
   * - in_lock_gain
     - ≥ 0.9
     - 0.98 (margin 0.0803)
     - 0.908 (margin 8.400e-03)
     - 0.939 (margin 0.039)
     - 1.01 (margin 0.114)
   * - in_lock_gain_cold
     - ≥ 0.9
     - 0.98 (margin 0.0803)
     - 0.908 (margin 8.400e-03)
     - 0.96 (margin 0.06)
     - 0.954 (margin 0.0539)
   * - in_lock_gain_hot
     - ≥ 0.9
     - 0.98 (margin 0.0803)
     - 0.908 (margin 8.400e-03)
     - 0.939 (margin 0.039)
     - 0.939 (margin 0.0391)
   * - pump_systematic
     - ≤ 0.5 %
     - 0.368 (margin 0.132)
     - 0.389 (margin 0.111)
     - 0.325 (margin 0.175)
     - 0.671 (margin -0.171)
   * - pump_systematic_cold
     - ≤ 0.5 %
     - 0.368 (margin 0.132)
     - 0.389 (margin 0.111)
     - 0.283 (margin 0.217)
     - 0.428 (margin 0.0723)
   * - pump_systematic_hot
     - ≤ 0.5 %
     - 0.368 (margin 0.132)
     - 0.389 (margin 0.111)
     - 0.325 (margin 0.175)
     - 0.419 (margin 0.0814)
   * - divider_count
     - ≥ 1
     - 1 (margin 0)
     - 1 (margin 0)
     - 1 (margin 0)
     - 1 (margin 0)
   * - window_margin
     - ≥ 0 MHz
     - 146 (margin 146)
     - 156 (margin 156)
     - 37.5 (margin 37.5)
     - 65.1 (margin 65.1)

.. end generated: crossings

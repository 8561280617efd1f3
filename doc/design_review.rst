Design review
=============

The plan of leyrelock went through two design reviews before the first
circuit work, then reviews of the first loop, of the updated plan, of the
layout stand-in and of the pump with its hold capacitors.
Each finding below names the failing case, its severity, the fix that is now
in the design, and the test or run that covers it. The status column says
whether that test exists and whether it passes. Unless a status names another
run, its figures come from the sign-off run recorded in the README (schematic
for the transistor benches, model for the model and logic benches).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - At ss and vd = +0.3 V the UP devices have about 0.15 V and the DN
       devices 0.45 V. Knee, DIBL and channel-length modulation give 3 to 12%
       of systematic UP/DN mismatch, which the common-mode loop cannot see.
     - serious
     - A servo amplifier on each side holds that side's idle node at that
       side's output by setting its sink gate, so the source and sink of a
       side match on the same devices. Long or stacked sources.
     - ``pump_dc`` bench: seed-free systematic mismatch at icp 10 and 16
       (own rows ``pump_systematic`` and ``pump_systematic_cold``, 0.5%),
       beside the 20-seed row of the ``pump`` bench
     - systematic rows met at every corner and at 0.665 V and −40 °C; the
       seeded ``pump_mismatch`` row is open at ss (R3-3)
   * - DR-2
     - With the common-mode feedback on the steered PMOS gates its loop gain
       follows pump duty 20 to 1 (14° of margin with UP held).
     - moderate
     - The CMFB amplifier drives both outputs through equal resistors, always
       on, with its dominant pole at the filter.
     - ``pump`` bench: common-mode step with UP held and with lock-like pulses
     - met: the pair is 3.3 MΩ in place of 10 MΩ (R2-3 and the pump note on
       systematic mismatch when hot). The ``pump`` bench steps the common
       mode by 30 mV with the differential clamped, with lock-like pulses
       and with UP held, at every corner (own rows ``cm_overshoot``, 10%,
       and ``cm_settle``, 7 µs). In the development runs of commit 86287b8
       there is no overshoot in either condition, the common mode settles
       to 10% in 3.5, 6.2 and 2.0 µs at tt, ss and ff, and with UP held it
       stays 19.6 to 23.2 mV high (note on the common-mode step read over
       the amplifier's slew)
   * - DR-3
     - A search that counts ``fb`` in the ``ref`` domain aliases 3.90 and
       4.10 GHz to the same count and rails to band 31.
     - serious
     - Count ``fb`` in its own domain over a window handed across through
       synchronisers, with a done handshake.
     - ``logic`` case ``fb_direction`` at fb = 243.75 and 256.25 MHz
     - met
   * - DR-4
     - A binary search can end a whole band step from target, outside the
       control window at Kvco 0.5, and a calibration that cannot succeed never
       ends.
     - serious
     - Neighbour comparison over 256-cycle windows, band step sized from the
       window budget with temperature drift, one retry on the kept band, then
       ``cal_err``.
     - ``osc`` bench band step and drift; ``logic`` sweep across a band gap
     - met: own row ``window_margin`` at every corner and both temperature
       ends; ``logic`` cases ``band_gap``, ``temperature_drift``,
       ``small_steps`` and ``cal_impossible`` pass
   * - DR-5
     - A stale UP held through standby pumps for N VCO periods on exit, fires
       loss of lock and starts a new search.
     - serious
     - ``pfd_rst`` held in standby and released with the retimed
       ``div_rst`` after the ring starts, lock detection frozen and blanked.
     - ``model`` relock row, ``logic`` standby case, ``make standby-exit``
     - met: ``relock`` row of the model with the logic in d_cosim at every
       corner, and the ``logic`` case ``standby``. The standby exit on
       transistors (``make standby-exit`` at tt, ss and ff, recorded in
       ``doc/results/standby_exit.csv``) restarts the ring within 1.04 ns of
       ``osc_en`` and relocks in 116 to 172 ns. The same run makes the
       behavioural model's exit at the same band and control, with the
       divider held after the release until the ring's first edge, and the
       two phase errors agree edge by edge within 2.71 to 4.97% of the first
       error (note on the model's relock). The model bench takes its ring
       restart and divider wait from that record
   * - DR-6
     - Four-bit fields cannot hold N = 16, and a writable ``icp`` of 0 never
       locks.
     - serious
     - Five-bit fields, ``icp`` follows NDIV in hardware, bad NDIV writes
       refused with ERR.
     - ``logic`` case ``ndiv_writes``
     - met
   * - DR-7
     - If ``ref`` stops while locked, ``locked`` stays set while the pump
       rails the control.
     - moderate
     - An ``fb``-clocked watchdog sets ``ref_lost`` and clears ``locked``.
     - ``logic`` case ``ref_stop`` stopping ``ref`` for 1 us, and the
       ``ref_watchdog`` case for a quiet watchdog in lock
     - met, after the watchdog fix in the note on the watchdog and aligned
       feedback edges
   * - DR-8
     - Unfiltered band current noise gives about 4.8 ps rms above the loop
       bandwidth at ss, so the 5 ps jitter row fails.
     - serious
     - RC low-pass of 100 kHz or less at the band DAC gate, kept charged in
       standby, and a band-current line in the noise budget.
     - noise-budget unit test, ``model`` random jitter at ss
     - met: filter built and the noise budget built, with its unit test.
       The ``random_jitter`` row is met at every corner (worst 3.60 ps at ss
       in the sign-off run recorded in the README), the band DAC after its
       filter and the ring's own noise still its largest shares (note on
       random jitter above 5 ps for the earlier misses)
   * - DR-9
     - With R and C at +20% and Kvco 1.0 the margin fell to 49°, and at ff
       with Kvco 0.5 to 49.7°.
     - serious
     - Pump current from a flat voltage across a resistor of the filter's
       kind, so Icp·R holds over the spread, and C2 = 0.30 pF.
     - ``model`` phase-margin sweep; the hand table below
     - met: ``phase_margin``, ``bandwidth_low`` and ``bandwidth_high`` over
       every band in use and N = 10 to 16 at every corner
   * - DR-10
     - The slowest closed-loop pole has τ = 62 ns at tt and about 110 ns at
       ss, so a 100 ns run misreads static phase error.
     - moderate
     - Runs sized from the slowest pole, figures read only when the drift is
       below 0.2 ps a cycle, preset from locked voltages.
     - ``loop`` bench prints drift, run length, CPU time and device count
     - met: the loop locks on transistors at every corner and stops on its
       measured drift (R3-4)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2-1
     - The band search at N = 10 finishes before the band DAC gate filter
       (1.6 us or more) has settled from empty, so every step reads low and
       the search ends near the top band.
     - serious
     - ``band_fast`` turns on an NMOS across the filter resistor of
       the band DAC, and the search holds it high and waits after enable and
       after every code change (rules in the logic description)
     - ``osc`` bench: band current settling with ``band_fast`` high
       after bias enable and after a full-scale code step (own rows
       ``band_settle_enable`` and ``band_settle_code``)
     - met: own rows met, and the ``logic`` cases ``cold_start_n10``,
       ``cold_start_n16`` and ``cold_ff`` pass
   * - R2-2
     - At power-up both filter outputs are at 0 V. If ``preset`` only shorts
       them, the common mode charges through 10 MΩ into 9.4 pF a side (about
       94 us), so calibration runs with the V2I off.
     - serious
     - ``preset`` connects the CMFB amplifier's output to both filter
       outputs, so the amplifier follows ``vref`` with the filter as its load,
       and the search starts after 512 reference cycles of preset
     - ``pump`` bench: ``preset_ns`` from a discharged filter (own row
       ``preset_settle``, at most 2 µs)
     - fixed; 571 ns at tt and 803 ns at ss in the sign-off run of commit
       d8ab1b2
   * - R2-3
     - With 40 mV of servo offset on both sides of the same sign, each side
       has about 60 nA of source-sink imbalance, more than 10 MΩ can carry
       from the CMFB amplifier, so the common mode drifts to a rail.
     - serious
     - the CMFB resistors are 3.3 MΩ (2 MΩ when first fixed), and the pump bench compares the
       worst common-mode load of 20 seeds with lock-like pulses against what
       the amplifier can supply
     - ``pump`` bench: ``cm_headroom_na`` (own row ``cm_headroom``)
     - met; the CMFB amplifier now has a folded output stage that swings
       near both rails, with 142 nA of headroom at tt and 70 nA at ss, and
       26 nA at ss against the 97 nA seed of earlier draws (see Pump
       common-mode load in lock)
   * - R2-4
     - A lock detector that compares each 64-cycle window within one count
       keeps ``locked`` set while the loop slips a cycle every 320 ns.
     - serious
     - Accumulate the count difference across windows without reset, declare
       loss at two, and qualify lock over a longer interval with a bounded
       accumulated difference.
     - ``logic`` and ``logic_rtl`` cases ``stuck_low``
     - met; the planted fault ``lock_detector_clears`` must fail the
       ``logic_rtl`` one
   * - R2-5
     - If ``fb`` stops, the count never returns, so ``locked`` stays set and a
       search leaves ``busy`` set forever.
     - serious
     - A ``ref``-domain time-out on the done handshake; an expired window
       counts as zero, which clears ``locked`` or ends the search with
       ``cal_err``.
     - ``logic`` case ``fb_stop``, locked and during a search
     - met
   * - R2-6
     - ``locked`` keeps its value of 1 through standby and reads 1 right after
       exit, before the loop has settled.
     - moderate
     - Clear ``locked`` on entering standby without setting ``lost``, and set
       it again only after fresh lock qualification.
     - ``logic`` cases ``standby`` and ``ndiv_in_standby``
     - met

Loop margins
------------

The margins below come from the linear loop model (``leyrelock.loop``) with
the plan's values of R, C1 and C2, the pump current scaled as 1/rscale and a
loop latency of 2.45 ns. They are hand-check figures of the plan, not
simulated ones. The oscillator gains are the plan's envelope ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kvco (GHz/V)
     - fc (MHz)
     - Phase margin (°)
     - Slowest pole τ (ns)
   * - tt
     - 0.8
     - 7.8
     - 62.4
     - 62
   * - ss, R and C +20%
     - 0.5
     - 4.9
     - 64.4
     - 79
   * - ss, R and C +20%
     - 1.0
     - 9.4
     - 60.4
     - 113
   * - ff, R and C −20%
     - 0.5
     - 5.4
     - 54.8
     - 64
   * - ff, R and C −20%
     - 1.0
     - 9.9
     - 59.2
     - 30

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R3-1
     - The band DAC spans a ratio of about 2.1 while the ring moves by about
       1.5 between ss and ff, so band 31 reaches only 3.95 GHz at ss and
       125 °C and band 0 starts at 2.70 GHz at ff and 125 °C.
     - serious
     - Wider DAC span with 3% to spare at each end, and the band step checked
       against the calibration window.
     - ``osc`` rows ``range_low``, ``range_high``, ``band_overlap`` at both
       temperature ends; own row ``window_margin``
     - met at every corner and both temperature ends
   * - R3-2
     - The 2 MΩ common-mode resistors are a 4 MΩ differential load, which
       costs up to 10 ps of static offset at N = 10 at the window ends, while
       the loop is read only at N = 16 near vd = 0.
     - moderate
     - Hold the offset with lock-like pulses over the whole window and both
       pump codes.
     - ``pump`` offset at vd = −0.3, 0, +0.3 V for icp 10 and 16 (own row
       ``pump_offset`` at 20 ps)
     - met at every corner; the pair is now 3.3 MΩ, a 6.6 MΩ differential
       load (pump note on systematic mismatch when hot)
   * - R3-3
     - Seeded mismatch is 5.62% at ss, because the servo offset times the
       output conductance at the slow window edge leaves no room.
     - serious
     - More parallel instances in the servo pair and mirror, or an
       offset-cancelled servo.
     - ``pump_mismatch`` at ss, 20 seeds
     - met: each servo is four of the earlier amplifiers in parallel, and
       the worst seed at ss reads 2.87% (pump note on the servo amplifier of
       four sections)
   * - R3-4
     - The run length follows the linear model's slowest pole, the tt run
       takes 38 minutes of CPU, and the transistor loop lags the linear loop
       after four cycles.
     - serious
     - Split runs where a corner passes 30 minutes, run length from the
       measured drift, the PFD and pump's charge against phase error measured
       and used by the model, total CPU printed by CI.
     - ``loop`` drift, run length and CPU of every run; ``model_agreement``
     - met: every corner runs on transistors alone in 5 to 6 minutes of CPU
       with a 5 ps step, so no split run is needed (note on the loop run
       being too long for CI); the small-error charge comes from the pump's
       idle nodes (note on the pump charge for small errors) and is in the model
   * - R3-5
     - The divider and PFD are held only by a design bench outside sign-off.
     - moderate
     - The model bench measures the divider at every ratio at 1.25 times the
       top band and the PFD reset pulse and delay, and feeds them to the
       model.
     - own row ``divider_count``; ``model_agreement``
     - met at every corner
   * - R3-6
     - The behavioural loop's filter was plain R and C with typed-in
       parameters.
     - serious
     - Verilog-A filter beside the oscillator and divider, every parameter
       measured at the corner.
     - ``model_agreement``; the circuit fault that moves a model row
     - met: the Verilog-A oscillator and filter take every parameter from
       block runs at the corner, and the model follows the all-transistor
       step response within the ``model_agreement`` row at every corner; the
       planted fault ``v2i_degeneration_low`` must fail ``bandwidth_high``
   * - R3-7
     - The CML-to-CMOS tails have their gates at ground, so a ripple on
       ``vdd`` reaches the clock edges.
     - moderate
     - Bias the tails, or show that the supply bench passes with the ripple
       on ``vdd`` too.
     - ``supply`` prints ``jitter_vdd_pp_ps`` beside the row
     - met; the buffer tails are now mirrored from replicas of the ring loads
       (note on the buffer tail), and own row ``supply_jitter_vdd`` holds
       the ripple on ``vdd``

Review of the updated plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R4-1
     - The plan's CPU figures sum to more than its own 180 minutes, and the
       loop bench repeats the model's block measurements.
     - serious
     - ``loop`` measures only what N = 16 needs, split runs where a corner
       passes 30 minutes, budgets set from measured times.
     - ``.ci/run`` prints its total CPU
     - met: the total is printed at the end of ``.ci/run``, 106.8 minutes in the sign-off run recorded in the README
   * - R4-2
     - No CI corner has both 0.665 V and −40 °C, where the servos and the
       complementary pairs have least headroom.
     - moderate
     - The seed-free pump sweep also runs at 0.665 V and −40 °C at every
       process corner.
     - own row ``pump_systematic_cold``
     - met at every process corner
   * - R4-3
     - With gaps between count windows a ±1 sampling error walks the
       accumulated difference to two and declares loss in lock.
     - serious
     - Free-running Gray-coded ``fb`` counter sampled at contiguous ``ref``
       instants, windows sharing boundary samples.
     - ``logic`` case injecting the error at every window boundary
     - met (``count_error``)
   * - R4-4
     - At N = 10 and vd = ±0.3 V the common-mode resistors alone cost 9.6 ps,
       above an 8 ps budget for every source.
     - moderate
     - Budget 14 ps inside the 20 ps row, and expect the 8 ps stretch to fail
       at the window ends.
     - own row ``pump_offset``
     - met at every corner, and the 8 ps stretch of static phase error is met in the loop
   * - R4-5
     - Ripple on ``vdd_osc`` moves the tail current by gds/Id, 13.5 ps
       peak-to-peak at 0.8 /V against the 12 ps row.
     - moderate
     - Tail gds/Id below about 0.4 /V in the top band at ss.
     - ``supply_jitter`` at every corner; ``osc`` prints the supply
       sensitivity
     - met at every corner; the osc bench prints ``vdd_osc_sens_ghz_v``, which
       is above the 1.5 GHz/V budget only at ss and −40 °C, where no row runs
   * - R4-6
     - At ss and ff the settling run and the model share one oscillator fit,
       and ten cycles started exactly in lock compare nothing.
     - moderate
     - Start the ten transistor cycles with 50 ps of error and compare them
       cycle by cycle with the model.
     - ``model_agreement`` at ss and ff
     - met: the all-transistor run serves at every corner, and the split
       run (``make loop-split``) compares the model with its settling run
       and, cycle by cycle, with the ten transistor cycles
   * - R4-7
     - An NDIV write in standby restarts calibration on a stopped ring and
       loses the kept band.
     - moderate
     - NDIV writes and recalibration held until standby exit; an all-zero
       search ends with ``cal_err`` and keeps the band.
     - ``logic`` case writing NDIV in standby
     - met (``ndiv_in_standby``)
   * - R4-8
     - ``ref_lost`` is not sticky, so it reads 0 once the reference returns.
     - moderate
     - ``ref_lost`` sticky, cleared by writing 1.
     - ``logic`` case reading the bit after ``ref`` returns
     - met (``ref_stop``)

Review of the layout stand-in
-----------------------------

The design at commit 572a397 was reviewed after the doubled wire loads and
the corner crossings, and the planned change to the pump after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R5-1
     - For errors under 20 ps the PFD and pump give 0.52 (ss) to 0.56 (tt,
       ff) of the DC pump current per unit of error, because each idle node
       collapses to a rail in the one-sided part of every pulse, while the
       model's margin and bandwidth sweep and the noise budget use the DC
       current.
     - serious
     - Hold every idle drain at its output through every pulse, and read
       bandwidth, margin and jitter at the measured in-lock gain.
     - own row on the in-lock gain; ``phase_margin``, ``bandwidth_low``,
       ``bandwidth_high`` and ``random_jitter`` at that gain
     - built: a 35 fF capacitor holds each idle node, the ``pump_dc``
       bench reads the in-lock gain at icp 10 and 16 and −0.3, 0 and +0.3 V
       at every corner and at both low-supply crossings (own rows
       ``in_lock_gain``, ``in_lock_gain_cold``, ``in_lock_gain_hot``), and
       the model bench reads the gain at its corner at the code and control
       where each of the four loop rows is judged (sign-off run recorded in
       the README)
   * - R5-2
     - The static phase error is read while the tail still moves.
     - moderate
     - Read the settled error from a fit of the tail, or run until the drift
       is under 0.02 ps a cycle, and print the residual.
     - ``loop`` at every corner; ``tests/test_measure.py`` fits synthetic
       tails with known final values
     - fixed: ``spe_ps`` is the final value of an exponential fitted to the
       last 1.5 slowest time constants of the linear loop, printed with its
       rms residual, the tail still left at the end of the run and the mean
       of the last ten cycles. Fitted offline to the runs of the sign-off run
       of commit 4acd40d, it read −0.41 ps at tt and +1.24 ps at ss, where
       the last ten cycles averaged −2.14 and −6.15 ps; the final value moves
       by about 1 ps with the window at ss, where 6.4 ps of tail is left
   * - R5-3
     - A standby set during the eight-cycle wake-up is ignored, so the pump,
       PFD and divider run for one reference cycle inside standby.
     - serious
     - Standby wins in the wake state as in every running state.
     - ``logic`` case ``standby_wake``: four pairs of standby pulses, the
       second of each within the eight cycles
     - fixed: the sequencer's standby test includes the wake state. The
       case failed its four second pulses on the logic before the fix and
       passes after it
   * - R5-4
     - ``locked`` reads 1 for one reference cycle after the ring and pump
       have stopped.
     - moderate
     - ``locked`` falls on the same edge as the lines that it describes.
     - ``logic`` case ``locked_edge``: standby, an NDIV write and disable
       while locked
     - fixed: ``locked`` takes the sequencer's ``lock_run``, which falls on
       the edge where the ring or pump stops. The case failed its three
       events on the logic before the fix (``locked`` 4 ns late) and passes
       after it
   * - R5-5
     - ``.ci/run`` needs more CPU than a 2-core machine gives in CI's
       120 minutes, largely because faults rerun long benches at every
       corner.
     - serious
     - Faults aimed at benches of a few minutes, and the whole of CI within
       150 minutes of CPU.
     - ``.ci/run`` prints its CPU; each fault still caught
     - met: the lock detector fault runs on the ``logic_rtl`` bench in
       about a second, and four rounds of cuts took the time steps, repeated
       runs and waits out of the benches (note on the CPU of CI). The V2I
       fault still reruns ``model`` (15.7 minutes), since the specification
       asks that one circuit fault move a row of the model. The sign-off run
       recorded in the README printed 134.1 minutes; the same design less
       two of the cuts printed 145.8 minutes earlier that evening, and the
       host has moved the same benches by 20 to 30% between runs
   * - R5-6
     - Documents out of step, and the top-level ``locked`` includes the
       ``fb``-domain watchdog flag without a synchroniser, which feeds the
       STATUS read flop.
     - minor
     - Bring the table and the description up to date, and synchronise or
       document the path.
     - read at the next review
     - fixed: the STATUS read flop takes only reference-domain terms, the
       watchdog's flag through its synchroniser; the unsynchronised flag
       reaches only the ``locked`` pin, which falls at once when the
       reference stops. The control logic guide says so, and that a
       reference stop while locked sets ``lost`` as well as ``ref_lost``
   * - R6-1 to R6-5
     - A buffer or a mirrored replica branch that holds the idle node
       through the pulse fails at this supply by headroom, speed or mirror
       offset, and the change as first written doubles the pump's devices.
     - serious
     - A hold capacitor of about 30 to 40 fF on each idle node under the
       self-referenced servo, and amplifier instances only where an offset
       reaches the mismatch.
     - in-lock gain row; ``pump_mismatch``; standby droop and ``relock``;
       loop CPU
     - built as planned: no buffer and no mirrored replica, the hold
       capacitors under the self-referenced servo, and no new devices. The
       idle node's new pole took the servo's margin to 45° at ff, so the
       sink gate's hold is 16 pF (note on the servo margin, own row
       ``servo_margin``), later split by a zero resistor (R7-1). ``pump_mismatch`` stays met (sign-off run
       recorded in the README)

Review of the pump with its hold capacitors
-------------------------------------------

The design at commit df965f8 was reviewed after the pump gained its
idle-node hold capacitors and the model read the in-lock gain.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R7-1
     - The servo's phase margin is judged at icp 16 only. At icp 10 it is
       45.9° at ss, 0.665 V and −40 °C, and 47.9° at ff with
       vd = −0.3 V, and the crossover runs from 7 to 68 MHz, not the 30 to
       60 MHz of the hold capacitor's comment.
     - serious
     - Give the servo margin at every pump code and correct the comment.
     - ``servo_margin`` least over icp 10 and 16 and vd = −0.3, 0 and
       +0.3 V at every corner, and own row ``servo_margin_cold`` at
       0.665 V and −40 °C at every process corner
     - fixed: each sink gate holds on 4 pF at the gate and 12 pF behind
       200 Ω, 16 pF in all as before, whose zero leads by 7° to 34° at the
       crossovers. The pump bench read at least 69.7° over both codes,
       every level, every corner and the cold crossing of each process
       corner, with the crossover from 7.4 to 80.1 MHz, as the comment now
       says (note on the servo margin at the low pump code). A servo tail
       mirrored from the pump's bias was measured and not taken: 52.1° with
       8 fins, and 56.8° with 6 fins but holds that settle in 2.21 µs,
       past the 2.05 µs wait. The sign-off figures are in the README
   * - R7-2
     - The static phase error is read while the tail still moves.
     - moderate
     - As R5-2.
     - ``loop`` at every corner
     - fixed with R5-2. The loop also prints ``spe_balance_ps``, the error
       at which a cycle of its last cycles puts no net charge into the
       filter, which does not depend on a fitted time constant
   * - R7-3
     - The spur rose to −66.6 and −66.5 dBc at tt and ss with the hold
       capacitors, read as a kick that balances a steady differential
       current of about 35 nA.
     - minor
     - Find the steady differential current in the locked pump and record
       its source.
     - locked pump with every terminal on the outputs metered
       (``bench/pump_leak.py``); ``loop`` spur read at the charge balance
     - found: there is no such current. In lock the only steady
       differential current is the common-mode pair's own load, vd over
       6.6 MΩ (8.1, 3.7 and 12.1 nA at tt, ss and ff at the locked
       control), and every switch, servo input and preset device adds under
       1 nA. The step at each edge was the pulse of a phase error that had
       not settled when the run stopped. The loop now reads its spur from
       the control tone of its last cycles at their charge balance, which
       gave −79.2, −91.4 and −73.1 dBc when applied to the waveforms of the
       sign-off run of commit a72483a (−65.3, −65.5 and −80.7 dBc read
       over the last ten cycles). A pair of 6.6 MΩ halves the load but
       fails ``cm_settle`` and halves the CMFB range, so the pair stays
       (note on the differential current of the locked pump)
   * - R7-4
     - The doubled wire loads and the corner crossings were run before the
       hold capacitors.
     - moderate
     - Rerun ``make wire2`` and ``make crossings`` on the final design.
     - the datasheet's margin tables name the commit that they ran
     - run: ``make wire2`` and ``make crossings`` at commit 689245e, before
       the bias block and pump were built for matching (commit f9aa6fc),
       and not rerun since. Every binding row held with the
       wire loads doubled; ``in_lock_gain_hot`` at ff is the tightest,
       0.9015 against 0.9. At ff with R and C 20% high ``pump_systematic``
       read 0.671%, which the seed-free sweep caused by reading the DN
       current while the idle nodes still swung; with the sweep mended the
       crossing reads 0.235% (note on systematic mismatch with the passives
       20% high). The datasheet's margin tables name these runs
   * - R7-5
     - ``.ci/run`` printed 147.5 to 175.9 minutes of CPU, and the model
       bench repeats the in-lock gain reads of ``pump_dc`` and the band
       sweeps of ``osc``.
     - moderate
     - The model bench reads the in-lock gain only where its sweep needs
       it.
     - ``.ci/run`` prints its CPU
     - built: the model bench reads the gain at the points that set its
       rows and its noise budget (six or seven reads a corner, each 9 to
       11 s of CPU here, not the 50 s estimated), and runs bands outside
       2.5 to 4.0 GHz at three controls (fifth round in the note on the CPU
       of CI). The cut is 1 to 3% of the bench. The pump sweeps' longer
       holds, which read settled currents, took CI to 178.6 minutes; a
       20 ps step limit through their flat held phases took a quarter of
       it back. Seeding icp 10 with each seed's bias block took CI to 159.9
       minutes; with each seeded operating point started from the
       seed-free one at the bias block's currents, the sign-off run of
       commit 689fd39 printed 146.9 minutes (seventh round of the note)

Review of the currents over mismatch
------------------------------------

The design at commit 8d29f98 was reviewed for the absolute currents that
set rows while every row but the pump's mismatch is read seed-free. R9-3 to
R9-6 remain open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R9-1
     - ``pump_mismatch`` is seeded at icp 16 only, from an ideal 50 µA.
       Seed 13 at ss reads 5.17% at icp 10 with the bias generator's
       27.1 µA, and N = 10 runs the pump at icp 10.
     - serious
     - Seed icp 10 and 16 with the pump fed from the bias block, find why
       the mismatch grows as the current falls, and mend the pump.
     - ``pump_mismatch`` over icp 10 and 16 and 20 seeds at ss, each
       seeded pump fed with the currents of its own seeded bias block
     - fixed: a seed's low pump current and its sink's offset took the
       sink gate down to where the servo's loads leave saturation, and
       its gain fell (note on the seeded mismatch at the lowest pump
       code). With the copies built for matching, the row reads 2.79%
       over both codes
   * - R9-2
     - The pump current passes through single-device copies in weak
       inversion, about 30% per sigma over 20 seeds at ss, which takes the
       loop bandwidth out of its rows at the extreme seeds.
     - serious
     - Build the bias core, the DAC and the pump's copies for matching;
       hold bandwidth and margin at the worst seed.
     - own rows ``pump_current_spread`` (at most 10%),
       ``pump_current_low`` (at least 0.8) and ``pump_current_high`` (at
       most 1.2) over 20 seeds at ss, icp 10 and 16, bias and pump seeded
       together
     - part built: 6.1% at icp 10 and 5.2% at icp 16, seeds from 0.918 to
       1.113 of the seed-free current (notes on the pump current spread
       and on bias current matching). The ring current from the core
       spreads by 6.8% (31.5% before). The ring's own chain is built
       since (R10-3); the bandwidth and margin at the worst seed are not
       built yet. The
       servo's least margin at ff fell from 69.7° to 52.1° with the new
       copies, still above 45°, and is not yet explained

Review of the ring current and the range
----------------------------------------

The design at commit b40dee9 was reviewed for the ring's current chain and
the tuning range on seeded dies. R10-1, R10-2 and R10-4 belong to the loop
gain over seeds and remain open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R10-3
     - The ring current moves by about 40% per sigma through single-device
       copies, and a seeded transient of 20 dies at ss and 125 °C put band
       31 at +0.3 V between 2.15 and 6.46 GHz, 7 of them below 4.0 GHz.
     - serious
     - Build the ring's current chain for matching and hold the range at
       the worst of 20 seeds.
     - own rows ``range_high_seeds`` (at least 4.0 GHz at ss) and
       ``range_low_seeds`` (at most 2.5 GHz at ff), each at −40 and
       125 °C, from the ``ring_top`` and ``ring_bottom`` benches
       (operating points of 20 seeds, transients of the four most extreme); stretch row ``ring_current_spread``
     - fixed: every copy is split into instances and the reference runs
       at 100 µA (note on the tuning range on seeded dies). In the
       sign-off run of commit e6e63d3 (schematic) the ring current spreads
       by 4.97% at ss and 125 °C and 6.64% at −40 °C, the slowest die
       reaches 4.14 and 4.06 GHz, and the fastest at ff 2.40 and 2.44 GHz
       at 125 and −40 °C. The 4% of the stretch row is not met, and the
       slowest die at −40 °C keeps only 1.4%
   * - R10-5
     - The instancing list left out ``nmc3`` and ``nmc4``, and the cost
       of the instances in devices and CPU was not planned.
     - moderate
     - Set counts from each copy's measured sensitivity, and record the
       devices and the CPU before and after.
     - the README's device counts and run-time table
     - fixed: counts follow the single-device sensitivities in the note on
       the tuning range on seeded dies, ``nmc3`` and ``nmc4`` among them.
       Seed-free decks merge the instances and still simulate 349 devices
       in the loop, so ``osc``, ``supply`` and ``loop`` keep the size of
       their decks. The seeded oscillator holds 539 instances against 65,
       and the two seeded ring benches took 3.2 to 4.2 minutes of CPU in
       three sign-off runs. Those runs printed 170.3, 160.7 and 138.7
       minutes in all against the 150-minute budget, which stays open
       (README, run time)

Review of the matched current chains
------------------------------------

The design at commit 25d8ffd was reviewed after the ring's current chain
was built for matching. R11-6 to R11-8 belong to the loop gain over seeds
and remain open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R11-1
     - The range rows judge the worst of 20 seeds, about a 1.9-sigma die.
       At ss and −40 °C the bench's slowest die keeps 1.4% above 4.0 GHz,
       and the top less three sigma of the spread is about 3.88 GHz.
     - minor
     - Print the seeds' mean and a three-sigma estimate beside the worst
       seed, and raise the span with R11-9.
     - ``ring_top`` and ``ring_bottom`` print ``mean_ghz``,
       ``three_sigma_ghz`` and ``slope_ghz_ma``
     - printed, not met at the top: the line through the bench's
       transients puts the top less three sigma at 3.79 GHz at ss and
       −40 °C (sign-off run of commit c40e2d3, schematic). Over 20 seeds that the bench does not run
       it lies at 4.15 GHz (note on the tuning range on seeded dies), so
       the bench's own seeds, with 6.6% of current spread, set it. Listed
       in ``signoff/pending``
   * - R11-2
     - CI printed 149.0 minutes against 150 for the same circuits that
       printed 138.7 to 170.3 on the landing host. The V2I fault reruns the
       whole ``model`` bench at every corner, and the seeded loop gain, the
       model's own restart run and the quadrature bench will add about 20
       minutes.
     - serious
     - Cut about 20 minutes by measuring less, with an account of every
       bench and fault rerun before and after.
     - ``.ci/run`` prints its total; the README's run-time account
     - open: the band table of ``model`` reads only the bands that its
       figures use, ``osc_window`` stops past the range and two settling
       runs are shorter, 6.3 minutes less in paired runs (note on CI's CPU,
       ninth round). A smaller phase step does not shorten the transistor
       loop, whose tail fit sets its length. The sign-off run of commit
       c40e2d3 printed 152.8 minutes and that of commit 3904393, the same
       design, 132.4, against 147.6 for commit 25d8ffd on the same host.
       Listed in ``signoff/pending``
   * - R11-3
     - ``servo_margin`` at ff fell from 69.7° to 52.1° (60.3° at the ff
       cold crossing) when the pump's diode and sources became degenerated
       slvt instances, and the cause was not known.
     - moderate
     - Find what moved the crossover or the second pole, and bring the
       least margin to 60° or state the cost.
     - own rows ``servo_margin`` and ``servo_margin_cold`` at every corner
     - fixed: the 1.5 kΩ under the sources raised the idle node's
       resistance from 70.7 to 125.7 kΩ and put the idle pole (35.6 MHz)
       under the crossover (63.9 MHz) at ff, icp 10 and +0.3 V. Each hold
       network is now 3 pF, 300 Ω and 15 pF (note on the servo margin with
       degenerated pump sources). The least margin reads 66.8° at ff and 70.8° at the ss cold crossing (sign-off run of commit
       c40e2d3, schematic), at the cost of 2 pF more on each side and
       1.30 µs of hold settling at ss, 0.665 V and −40 °C against 1.15 µs
   * - R11-4
     - The note on bias current matching gave ``nmc2`` as eight instances
       and ``ib_osc`` from four, where the built core has 16 and 40, and
       the ring bench said that the seeds' frequencies follow their
       currents within about 2%.
     - minor
     - Bring both to the built circuit and the measured figure.
     - read at the next review
     - fixed: the note follows the built core, and the bench states the
       residual measured over 20 seeds that it does not run (up to 2.0% at
       ss and 4.3% at ff)
   * - R11-5
     - The release may leave nothing in ``signoff/pending``, which lists
       the quadrature output until it is built, and the release was
       planned before the quadrature output.
     - moderate
     - The release comes after the quadrature output.
     - the order of work
     - fixed by the order of work
   * - R11-9
     - The quadrature converters will load the ring by about 2.1%, which
       takes the slowest seeded die at ss and −40 °C from 4.056 to about
       3.97 GHz, below ``range_high_seeds``.
     - serious
     - Raise the top of the range by about 3% before the quadrature output.
     - own row ``range_high_seeds`` at 4.12 GHz or more at ss and −40 °C
     - fixed: units 1 to 4 of the band DAC carry extra single fins, which
       raise band 31 at +0.3 V by 3.8% at ss and −40 °C, and the V2I's
       ``vcp`` tail is two fins lighter, which lowers band 0 at −0.3 V by
       2.3 to 2.7% at ff (note on the tuning range on seeded dies). The
       slowest die reads 4.12 GHz at ss and −40 °C and the fastest
       2.34 GHz at ff (sign-off run of commit c40e2d3, schematic). The converters' own load is
       judged once they are built
   * - R11-10
     - The bandwidth was undefined, and the static phase error's stretch
       row was called met from one seed-free lock point.
     - minor
     - Define the bandwidth as the open-loop crossover and say where the
       stretch row fails.
     - README and datasheet
     - fixed

Design review
=============

The plan of leyrelock went through two design reviews before and during the
first circuit work. Each finding below names the failing case, its severity,
the fix that is now in the design, and the test or run that covers it. The
status column says whether that test exists yet and whether it passes. Pump
figures come from ``signoff sim signoff/leyrelock.toml pump --corner tt`` on
the schematic, and slow-corner figures from the pump's design notes under
``doc/failures/``.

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
     - ``pump`` bench: seed-free systematic mismatch at icp 10 and 16 beside
       the 20-seed row
     - built; systematic mismatch 0.34% at tt (icp 10 and 16); seeded
       ``pump_mismatch`` is 2.87% at tt and 5.62% at ss in the sign-off run of
       commit d8ab1b2, so the row stays open
   * - DR-2
     - With the common-mode feedback on the steered PMOS gates its loop gain
       follows pump duty 20 to 1 (14° of margin with UP held).
     - moderate
     - The CMFB amplifier drives both outputs through equal resistors, always
       on, with its dominant pole at the filter.
     - ``pump`` bench: common-mode step with UP held and with lock-like pulses
     - built, with 2 MΩ in place of 10 MΩ (R2-3); the common-mode step
       with UP held is not built yet
   * - DR-3
     - A search that counts ``fb`` in the ``ref`` domain aliases 3.90 and
       4.10 GHz to the same count and rails to band 31.
     - serious
     - Count ``fb`` in its own domain over a window handed across through
       synchronisers, with a done handshake.
     - ``logic`` cases at fb = 243.75 and 256.25 MHz
     - not built yet (the logic is pending)
   * - DR-4
     - A binary search can end a whole band step from target, outside the
       control window at Kvco 0.5, and a calibration that cannot succeed never
       ends.
     - serious
     - Neighbour comparison over 256-cycle windows, band step sized from the
       window budget with temperature drift, one retry on the kept band, then
       ``cal_err``.
     - ``osc`` bench band step and drift; ``logic`` sweep across a band gap
     - band step printed by ``osc``; the neighbour comparison and
       ``cal_err`` are logic, not built yet
   * - DR-5
     - A stale UP held through standby pumps for N VCO periods on exit, fires
       loss of lock and starts a new search.
     - serious
     - ``pfd_rst`` held in standby and released with the retimed
       ``div_rst`` after the ring starts, lock detection frozen and blanked.
     - ``model`` relock row, ``logic`` standby case
     - ``pfd_rst`` and ``div_rst`` ports built and used by the loop
       bench; the relock row and the logic are not built yet
   * - DR-6
     - Four-bit fields cannot hold N = 16, and a writable ``icp`` of 0 never
       locks.
     - serious
     - Five-bit fields, ``icp`` follows NDIV in hardware, bad NDIV writes
       refused with ERR.
     - ``logic`` register cases
     - not built yet (the logic is pending)
   * - DR-7
     - If ``ref`` stops while locked, ``locked`` stays set while the pump
       rails the control.
     - moderate
     - An ``fb``-clocked watchdog sets ``ref_lost`` and clears ``locked``.
     - ``logic`` case stopping ``ref`` for 1 us
     - not built yet (the logic is pending)
   * - DR-8
     - Unfiltered band current noise gives about 4.8 ps rms above the loop
       bandwidth at ss, so the 5 ps jitter row fails.
     - serious
     - RC low-pass of 100 kHz or less at the band DAC gate, kept charged in
       standby, and a band-current line in the noise budget.
     - noise-budget unit test, ``model`` random jitter at ss
     - filter built (1.2 MΩ, 2.5 pF, 53 kHz at tt); the noise budget is
       not built yet
   * - DR-9
     - With R and C at +20% and Kvco 1.0 the margin fell to 49°, and at ff
       with Kvco 0.5 to 49.7°.
     - serious
     - Pump current from a flat voltage across a resistor of the filter's
       kind, so Icp·R holds over the spread, and C2 = 0.30 pF.
     - ``model`` phase-margin sweep; the hand table below
     - pump current from 107 mV across 8.67 kΩ, 49.9 µA at code 16 and
       tt (``bench/bias.py --dev tt``); the phase-margin sweep of the model is
       not built yet
   * - DR-10
     - The slowest closed-loop pole has τ = 62 ns at tt and about 110 ns at
       ss, so a 100 ns run misreads static phase error.
     - moderate
     - Runs sized from the slowest pole, figures read only when the drift is
       below 0.2 ps a cycle, preset from locked voltages.
     - ``loop`` bench prints drift, run length, CPU time and device count
     - built; in the sign-off run of commit d8ab1b2 the tt loop locked from
       200 ps with a final drift of −0.018 ps a cycle over 404 ns (2262 s of
       CPU). At ff it still drifted 0.28 ps a cycle after 247 ns, so it was
       read as unsettled, and at ss 4.0 GHz is out of the oscillator's reach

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
     - circuit and test built; the logic and the model's cold start
       are not built yet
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
     - the CMFB resistors are 2 MΩ, and the pump bench compares the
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
     - ``logic`` case with the oscillator stuck 1.25% low
     - not built yet (the logic is pending)
   * - R2-5
     - If ``fb`` stops, the count never returns, so ``locked`` stays set and a
       search leaves ``busy`` set forever.
     - serious
     - A ``ref``-domain time-out on the done handshake; an expired window
       counts as zero, which clears ``locked`` or ends the search with
       ``cal_err``.
     - ``logic`` case with ``fb`` stopped, locked and during a search
     - not built yet (the logic is pending)
   * - R2-6
     - ``locked`` keeps its value of 1 through standby and reads 1 right after
       exit, before the loop has settled.
     - moderate
     - Clear ``locked`` on entering standby without setting ``lost``, and set
       it again only after fresh lock qualification.
     - ``logic`` standby and relock case
     - not built yet (the logic is pending)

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

Control logic
=============

The control logic is synthesisable SystemVerilog under ``rtl/``, one module a
file, with ``leyrelock_logic`` at the top. It starts the PLL, calibrates the
oscillator band, detects lock and its loss, holds the registers and runs
standby. Most of it is clocked by the reference (``ref_clk``). A Gray-coded
counter of ``fb`` edges and a watchdog of the reference are clocked by ``fb``.
Reset is asserted asynchronously and released on the second edge of each
domain's own clock.

Ports
-----

=================  =========  ===================================================
Port               Direction  Use
=================  =========  ===================================================
``ref_clk``        in         250 MHz reference (``ref`` in the decks)
``fb``             in         Divider output
``rst_n``          in         Reset, active low
``bus_sel``        in         Bus select, sampled on the rising edge of ``ref_clk``
``bus_write``      in         1 for a write, 0 for a read
``bus_addr[1:0]``  in         Register address
``bus_wdata[7:0]`` in         Write data
``bus_rdata[7:0]`` out        Read data, valid from the edge that samples a read
``bias_en``        out        Bias generator enable
``osc_en``         out        Ring tail enable
``band[4:0]``      out        Oscillator band
``band_fast``      out        Bypass of the band DAC gate filter
``ndiv[4:0]``      out        Divide ratio
``icp[4:0]``       out        Pump current code, equal to ``ndiv``
``pump_en``        out        Pump and common-mode resistor enable
``preset``         out        Common-mode preset of the filter
``pfd_rst``        out        PFD reset, held high whenever the pump is off
``div_rst``        out        Divider reset
``locked``         out        Lock indication, also STATUS bit 0
=================  =========  ===================================================

Every control output is a flop output in the reference domain, so the lines
change together on one reference edge and never glitch. The exception is
``locked``, which is also cleared directly by the ``fb``-domain watchdog.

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

Writing 1 to a sticky STATUS bit clears it. The other STATUS bits ignore
writes. A write to NDIV outside 10 to 16 (or with any of bits 7:5 set) is
refused: the register keeps its value and ``err`` is set. A good NDIV write or
a ``recal`` write restarts calibration. The ratio reaches ``ndiv`` and ``icp``
only when a calibration starts, so the loop never runs on a new ratio with an
old band.

Start-up and calibration
------------------------

After you set ``enable``, the sequencer turns on the bias with ``band_fast``
and ``preset`` high. Sixteen reference cycles later it starts the ring and
releases the divider, then waits 512 cycles (2.05 us) for the preset to bring
the filter to ``vref`` and for the band current to settle. With ``override``
set it then takes the band from BAND and skips the search.

The search is binary over the five band bits, from the top bit down. Each step
changes the band, waits 8 cycles and counts ``fb`` edges over 64 cycles. A
count above 64 means the band runs fast, so its bit is cleared. The chosen band
is then counted over 256 cycles, and so is its neighbour on the side of the
target. The band with the count nearer 256 is kept, and 8 more cycles pass
before the pump takes over, so the band DAC has settled. The search fails with
``cal_err`` when the kept band is more than 8 counts (3.1%) from 256, which is
the case when the target lies beyond every band. It also fails as soon as a
window reads no ``fb`` edge at all, and then puts back the band from before
the search. After a failure the sequencer holds the ring running, the pump off
and ``preset`` high until you write ``recal`` or NDIV.

Counts are taken from a free-running 10-bit Gray counter in the ``fb`` domain,
sampled through two flops on every reference edge. A window's count is the
difference of two samples. A sample that misses an ``fb`` edge landing next to
the reference edge reads one count short, and the same sample then starts the
next window, so the error is returned there.

Lock detection
--------------

When the search ends, ``band_fast`` and ``preset`` fall, ``pfd_rst`` is
released and the pump starts, all on one edge. Loss of lock is blanked for 256
cycles while the loop settles. The detector then counts contiguous 64-cycle
windows and adds each window's difference from 64 to a running sum that is
never cleared while the loop tracks. The sum is therefore the phase slip in
whole ``fb`` cycles and stays within one count in lock. ``locked`` is set after
four windows (1.02 us) with the sum within one. Loss is declared when the sum
reaches two. A loop that slips one cycle every few windows is caught, and a
window that reads 63 or 65 because of a late sample is not.

Cold start to ``locked`` takes about 7.8 us: 2.1 us of start-up, 3.6 us of
search and 2.0 us of settling and qualification.

When lock is lost, ``locked`` clears and ``lost`` is set. The sequencer first
retries on the kept band with a new blanking interval. If that fails too it
calibrates again from the 512-cycle wait. If the loop still does not lock, it
stops with ``cal_err``. The retry state clears whenever lock is reached.

A stopped reference is handled apart from this count. It says nothing about
the band, so it only sends the loop back to the blanking interval on the kept
band, however often it happens, and the blanking interval starts again from
the edge at which the reference domain last sees the watchdog's flag.

Standby
-------

Setting ``standby`` stops the ring tails and the pump, holds ``pfd_rst`` and
``div_rst``, and clears ``locked`` without setting ``lost``, all on one
reference edge. Standby wins in every state that runs the ring, the eight-cycle
wake-up after an exit included, so a standby set again within those cycles
stops the ring at once and the pump never starts inside it. The bias, the
band, the band DAC gate and the filter charge are kept. NDIV writes and
``recal`` requests made in standby are stored and take effect on exit, and
NDIV reads back the new value at once.

Clearing ``standby`` starts the ring first. Eight cycles later ``pfd_rst``,
``div_rst`` and the pump are released together on one reference edge, loss is
blanked for 256 cycles, and ``locked`` returns only after a fresh
qualification. If a ratio or a recalibration is pending, or no calibration had
finished when standby began, the exit goes through the full calibration
instead.

Reference watchdog
------------------

The reference domain divides ``ref_clk`` by four into a toggle, which
changes on every second reference edge. The ``fb`` domain synchronises it and
sets ``ref_missing`` after 15 ``fb`` cycles without a change. ``ref_missing``
clears the ``locked`` output pin at once, since no reference edge will come to
do it. When the reference returns, the reference domain sees the synchronised
flag, sets ``ref_lost`` and sends the loop back to acquire on the kept band.
A reference stop while locked sets ``lost`` as well as ``ref_lost``, since the
loop was in lock when the flag reached the reference domain. ``locked`` stays
low until the reference domain has seen the flag, because the watchdog can
clear it a cycle before the detector drops lock. A stopped ``fb`` cannot be
seen by the watchdog; it shows as windows that read zero.

The ``locked`` bit of STATUS and the ``locked`` pin differ in one term. The
STATUS read flop is clocked by ``ref_clk`` and takes only reference-domain
signals: the detector's lock, the sequencer's ``lock_run`` and the watchdog's
flag after its two-flop synchroniser. The ``fb``-domain flag itself reaches
only the pin, through one AND gate after flops, so that the pin falls when the
reference stops. The pin is a status output that changes without a reference
edge at a stop, and a user reads it through a synchroniser of its own clock.
``lock_run`` falls on the edge where the sequencer stops the ring or the pump
(standby, an NDIV or ``recal`` write, disable), one edge before the detector
clears, so ``locked`` falls with the lines that it describes.

The toggle must not change on every reference edge. In lock the ``fb`` edges
fall on the reference edges, so such a toggle is sampled on its transition
every cycle and can read the same value for many cycles. At 62.5 MHz it is
sampled cleanly at least every second ``fb`` edge in lock, and it stays quiet
for every free-running ``fb`` above 65 MHz. The ``fb`` range of the oscillator
over the corners is 96 to 644 MHz (band 0 at −0.3 V over 16 at ss to band 31
at +0.3 V over 10 at ff). The flag rises within 100 ns of a stop in lock and
within 300 ns at 70 MHz.

Verification
------------

The unit tests in ``tests/test_logic.py`` run the logic in Icarus around an
ideal loop (``tests/cases/logic/ideal_loop_tb.sv``): cold start, band
direction, ratio writes, an impossible calibration, loss of lock, count
errors, standby, a stopped reference (once, and three times before lock
returns) and a stopped ``fb``. They also run the watchdog testbench and check
that it finds a toggle that changes on every reference edge, and they check
the script translation and the reset test, including that the reset test
finds a flop without reset.

The bench ``bench/logic.py`` runs the same SystemVerilog in ngspice through
``d_cosim`` (Icarus, ``ivlng``) inside the behavioural loop of
``leyrelock/model.py``, with the parameters in
``tests/cases/model/params_tt.json``. A host module around the logic plays a
script of bus operations on reference edges and prints each check. The format
of the scripts is given in ``leyrelock/logic.py``, and the scripts and case
inputs are in ``tests/cases/logic/``. Some checks are made afterwards from the
host's trace of the control lines, its phase-error lines and measured filter
voltages.

==================  ====================================================================
Case                What it shows
==================  ====================================================================
cold_start_n16      From a discharged filter: the nearest band, the hand-over to the
                    pump on one edge, the phase error within 25 ps and the control
                    inside ±0.3 V
cold_start_n10      The same at N = 10
cal_impossible      With the oscillator at 0.7 of its bands, ``cal_err`` and no search
                    or pump afterwards
fb_direction        fb at 243.75 and 256.25 MHz on the band nearest 4.0 GHz move the
                    band up and down
band_gap            The target stepped across the gap above it in 10 MHz steps: the
                    nearer band is kept and needs at most 0.3 V at 0.5 GHz/V
temperature_drift   The oscillator drifted by the band 31 drift from −40 to 125 °C
                    after calibration: lock held, control inside ±0.3 V
ndiv_writes         9 and 17 refused with ``err`` and the lock kept, 16 read back and
                    recalibrating
count_error         One edge short at every other window boundary for 16 windows:
                    lock held
ref_stop            Reference stopped for 1 us while locked: ``ref_lost`` clear before
                    the stop, ``locked`` low in the gap and for 1 us after it,
                    ``ref_lost`` read after it, lock regained without a search
cold_start_ff       Cold start at N = 16 with the ff parameters
                    (``tests/cases/logic/params_ff.json``): the nearest band, lock,
                    then ``locked`` held with ``ref_lost``, ``lost`` and ``busy`` clear
                    and no new search
small_steps         Bands 65 MHz apart (the band 16 row of the tt table scaled), with
                    4.0 GHz at 10, 30 and 50 MHz above band 16 at zero control: a
                    band within one count of the nearest is kept
ref_watchdog        Icarus testbench (``tests/cases/logic/watchdog_tb.sv``): no flag
                    with ``fb`` locked at 250 MHz with eight patterns of 0 to 3 ps
                    offset from ref at N = 10 to 16, nor with ``fb`` free-running from
                    70 to 700 MHz in 1% steps, ``fb`` high for two oscillator cycles
                    as the divider holds it; the flag after a stop in time and
                    cleared 1 us after the return
fb_stop             ``fb`` stopped while locked and during a search: ``lost``,
                    ``cal_err``, band kept
stuck_low           Oscillator stuck 1.25% low while locked: ``lost`` within 2 us
standby             20 us of standby with the filter's leak scaled to lose the charge
                    of 100 us: ``locked`` reads 0 throughout and until a fresh
                    qualification, the exit order, the filter charge, and the phase
                    error within 25 ps in 1.5 us
ndiv_in_standby     NDIV written in standby: no search until exit, then calibration at
                    the new ratio
standby_wake        Four pairs of standby pulses, the second of each set 4 to 24 ns
                    into the eight-cycle wake-up and 24 to 300 ns wide: ring, pump
                    and PFD stopped from 20 ns after each write until its clear, then
                    a relock. Run on the logic before standby was obeyed in the
                    wake-up, it failed the four second pulses (the ring ran on, and
                    the pump started where a pulse outlasted the wake-up)
locked_edge         Standby, an NDIV write and disable, each while locked: ``locked``
                    falls on the trace line where the pump stops, and never reads 1
                    with the pump off. Run on the logic before ``locked`` took
                    ``lock_run``, it failed all three events, with ``locked`` one
                    reference cycle (4 ns) late
reset               Icarus reset test
==================  ====================================================================

The runs that only search (``band_gap``, ``fb_direction``, ``small_steps`` and
``cal_impossible``) resolve each ``fb`` edge to 10 ps instead of the model's
1 ps. Their pump stays off and only whole counts matter, and the runs take
about a quarter of the CPU.

The bench prints ``cases``, ``failures`` (failed checks, including checks that
a failed run never reported) and ``cpu_s``. The reset test starts from the
x state of the RTL and from four seeded random states of every flop of a
Yosys-flattened netlist, asserts reset with both clocks running, and counts
output bits that are x or z during reset, after it and 1 us later. Their sum
is printed as ``unknowns``.

To run the bench by hand, give it a folder of your own and at most two runs at
once::

    python3 bench/logic.py --workdir build/dev/logic/run1 --jobs 2

The bench ``bench/logic_rtl.py`` runs the RTL alone in Icarus, with the same
host, around the ideal loop of the unit tests. It costs about a second of CPU
against about 12 minutes for the bench above. Each case is a script
``tests/cases/logic/rtl_*.txt`` whose header line ``# testbench:`` holds the
plusargs of the testbench, among them the simulated stop time (``+stop_us``).
The bench compiles the logic once, runs the cases one after another and prints
every check, then ``cases``, ``failures`` and ``cpu_s``. A check that a script
names but the run never reports counts as a failure. A missing ``iverilog`` or
``vvp``, a compile error, a garbled script, or a case that stops before its
script ends or runs past the 300 s guard makes the bench exit non-zero.

==================  ====================================================================
Case                What it shows
==================  ====================================================================
cold_start_n16      From reset: band 24, the nearest to 4.0 GHz, then ``locked``
cold_start_n10      Band 3, the nearest to 2.5 GHz, then ``locked``
ndiv_writes         9 and 17 refused in lock with ``err``, 15 read back and
                    recalibrating
count_error         One edge short at every other window boundary for 30 windows:
                    lock held
stuck_low           Oscillator stuck 1.25% low after lock: ``lost`` set and
                    ``locked`` cleared within 2 us
standby             ``locked`` low throughout standby, NDIV written and the band kept,
                    then a search at N = 15 and lock again
ref_stop            Reference stopped for 1 us in lock: ``ref_lost`` set, lock regained
                    on the same band, the sticky flags cleared by a write
fb_stop             ``fb`` stopped in lock: ``lost``, then ``cal_err`` with the band kept
                    and no search
cal_impossible      Oscillator at 0.7 of its bands: ``cal_err`` and no search afterwards
==================  ====================================================================

To run it by hand, give it a folder of your own::

    python3 bench/logic_rtl.py --workdir build/dev/logic_rtl

The planted fault ``tests/faults/lock_detector_clears.patch`` clears the sum at
every window, so a steady error below one count a window is never declared a
loss. The ``stuck_low`` cases of both benches must then fail. Sign-off applies
the fault to the RTL bench only.

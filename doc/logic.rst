Control logic
=============

The control logic is written in synthesisable SystemVerilog under ``rtl/``
and is not built yet. It must follow the rules below, which come from the
plan and from both design reviews.

Cold start
----------

The sequencer enables the bias, then the oscillator with ``preset`` and
``band_fast`` high. ``preset`` connects the common-mode amplifier to both
filter outputs, which it takes from 0 V to ``vref``. The band search starts
512 reference cycles (2.048 us) later, which covers the preset from a
discharged filter and the band current after enable (own rows
``preset_settle`` and ``band_settle_enable``).

The search is binary over five steps. Each step counts ``fb`` in its own clock
domain over a window of 64 reference cycles, handed across through two flops,
and the count returns through a done handshake. ``band_fast`` is held high
during the whole search, so the DAC gate follows the reference diode, and
each window opens 8 reference cycles after its code change (own row
``band_settle_code``). The search ends by
comparing the chosen band with its neighbour over 256-cycle windows and
keeping the nearer one. ``band_fast`` then falls, ``preset`` falls and the
pump is enabled.

Every count window has a time-out in the ``ref`` domain. A window whose count
has not returned when the time-out expires counts as zero, which ends a search
with ``cal_err`` set or clears ``locked``.

Lock detection
--------------

The difference between each window's count and its target is accumulated
across consecutive windows without reset. Loss of lock is declared when the
accumulated difference reaches two. Lock is declared only after the
accumulated difference has stayed bounded over a qualification interval
longer than one window, so that a loop that slips a cycle every few hundred
nanoseconds is never reported as locked.

Standby
-------

Standby stops the ring tails and the pump, holds ``pfd_rst`` and ``div_rst``,
and keeps the band, the registers, the band DAC gate and the filter charge.
``locked`` is cleared on entry without setting ``lost``. On exit the ring
starts first, ``pfd_rst`` and ``div_rst`` are released together on a reference
edge, the pump is enabled, and ``locked`` is set again only after a fresh lock
qualification.

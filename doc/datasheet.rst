leyrelock datasheet
===================

leyrelock is an integer-N charge-pump PLL for the ASAP7 predictive FinFET PDK
at 0.7 V. It multiplies a 250 MHz reference by 10 to 16 and gives 2.5 to
4.0 GHz in 250 MHz steps, with a loop bandwidth of about 8 MHz. A tri-state
PFD drives a fully differential charge pump with a servo amplifier on each
side and common-mode feedback, which charges a differential second-order
filter. The differential control tunes a four-stage ring through a V-to-I
converter on top of a 5-bit band current, and a TSPC counter closes the loop.
SystemVerilog logic runs start-up, band calibration, lock detection, the
registers and standby. The IP is pre-layout: every analog block is a SPICE
subcircuit on the PDK's BSIM-CMG models, and no analog layout is drawn.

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

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so the layout step of this IP is its wire
loads doubled. ``make wire2`` runs every bench at every corner with
``signoff sim signoff/leyrelock.toml BENCH --corner C --at wire=2`` and writes
``doc/results/wire2.csv`` (figures) and ``doc/results/wire2.txt`` (the
verdict of each row). The ``logic`` bench is left out, because its cases run
around a behavioural loop whose parameters are case inputs and carry no wire
load.

WIRE_SUMMARY

The table gives, for every row, the worst figure over the corners at
``wire = 1`` and ``wire = 2`` with the place where it was found, the margin
to the limit in the row's unit (positive inside the limit) and the change of
that margin.

.. begin generated: margins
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

CROSSING_SUMMARY

.. begin generated: crossings
.. end generated: crossings

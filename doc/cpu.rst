CPU time of the benches
=======================

Every bench that simulates the whole block is one ngspice transient of the extracted array, bank and
driver with the other blocks as schematics. Its cost is the number of timepoints times the cost of
one timepoint, and the cost of a timepoint is set by the number of MOS instances, because the PSP103
model and the maths library that it calls take about two thirds of it. The benches print their own
counts (``tran_points``, ``tran_rejected``, ``tran_iterations`` and ``tran_cpu_s`` for the tone and
caltone, the ``rusage`` lines of ``benches/counts.ctl`` in the cal deck's log), so every figure below
can be read again from any run.

Where the time goes
-------------------

``make profile`` runs the tone, caltone and cal benches at tt under ``perf record``, and the tone
once more with every block as a schematic, then writes the table below with the CPU's share of each
library. It needs perf (Debian's linux-perf) and takes about half an hour of CPU on four cores. A
block's share of the MOS model is its share of the MOS instances, an estimate by count.

.. include:: cpu_profile.rst

Three things follow from it. Device evaluation is two thirds of every timepoint, so the driver's MOS
count shows directly in every whole-block transient. The extracted capacitors, and the floating
resistor bodies that signoff ties down with 1e15 Ohm, cost about a tenth of a Newton iteration
(the schematic tone's iterations against the extracted tone's). The co-simulation's own code takes
no measurable CPU, but any XSPICE instance in a deck, even one idle digital source, makes ngspice
take about half as many timepoints again (the probe at the foot of the table), which is why caltone
and cal cost more per sample than the tone.

Levers
------

Each lever was run at tt before and after, side by side on the same machine, with
``signoff sim signoff/colqdac.toml BENCH --corner tt --samples 0``; the timepoints repeat exactly, the
CPU seconds depend on the machine's load. A lever is taken when every figure stays within its
tolerance: image and HD3 within 0.3 dB, rc_error within 0.05%, the model's inputs within 1% of their
smallest term.

.. list-table::
   :header-rows: 1
   :widths: 30 10 22 38

   * - Lever
     - Bench
     - Timepoints, before and after
     - Figures, before and after
   * - code and trim edges centred on the clock's opposite edge, times written exactly
       (``colqdac.codes``, ``benches/trim.ctl``), so that their breakpoints are the clock's
     - tone
     - 16145 to 13684 (-15%)
     - image -59.318 to -59.308 dBc, HD3 -67.454 to -67.533 dBc, power 98.58 to 98.57 uW
   * - the sequencer's clock and code_in as digital sources whose events start the bench clock's
       edges, so no bridge stands where no signal crosses and the sequencer's outputs ramp with the
       clock (``colqdac.vectors``, ``benches/sequencer.inc``)
     - caltone
     - 29688 to 24974 (-16%)
     - image -59.324 to -59.369 dBc, HD3 -67.980 to -67.899 dBc, trim 10, done 0.680 us
   * - the same
     - cal
     - 6229 to 6028 (-3%)
     - rc_error 0.5609 to 0.5607%
   * - a 2 ns step limit in the cal deck, as in the tone's
     - cal
     - 6028 to 5341 (-11%)
     - rc_error 0.5607 to 0.5574%, pre-trim 12.333 to 12.330%
   * - the switching deck's edges centred and a 2 ns step limit
     - model
     - 150 to 115 s of CPU for the deck
     - charges per sample within 1% of the smallest (the turn-off charge)
   * - the tap fault aimed at the tap's own row (tap_level, a DC operating point) in place of
       rc_error (cal at three corners)
     - fault
     - three transients to one operating point
     - the fault still fails its row (TAP -53.5 mV off)
   * - the ring's dummy bodies tied to VSS, so they are no floating nets
     - array
     - 601 to 533 nets, 4478 to 4141 capacitors
     - array_dnl 0.2150 to 0.2159 LSB; CPU unchanged within the runs' spread
   * - a 4 ns step limit for the tone (not taken)
     - tone
     - 13684 to 13437 (-2%)
     - image +0.04 dB, HD3 -0.08 dB; too little to trade the record's resolution for
   * - a 2 ns step limit for the array bench (not taken)
     - array
     - unchanged: its steps are set by the switching, not by the limit
     - identical

The configurations also run side by side: ``make check`` gives the whole block's configuration three
quarters of the cores and the drawn blocks' configurations, one after another, the rest, so the
blocks fill the cores that the whole block's last long runs (the model bench at tt, tone_idle and the
keeper fault) would leave idle.

CPU time of the benches
=======================

Every bench that simulates the whole block is one ngspice transient of the extracted array, bank and
driver with the other blocks as schematics. Its cost is the number of timepoints times the cost of
one timepoint, and the cost of a timepoint is set by the number of MOS instances, because the PSP103
model and the maths library that it calls take about three quarters of it. The benches print their own
counts (``tran_points``, ``tran_rejected``, ``tran_iterations`` and ``tran_cpu_s`` for the tone and
caltone, the ``rusage`` lines of ``benches/counts.ctl`` in the cal deck's log), so every figure below
can be read again from any run. ngspice's own transient time (``tran_cpu_s``, its "Transient
analysis time") counts the clock: it matches the CPU only while every run has a core to itself,
and in CI, where runs share the cores, the tone at tt reads 2031 s against 1278 s of CPU
(``cpu_s``, the deck processes' own CPU). The tables below come from runs that each had a core.

Where the time goes
-------------------

``make profile`` runs the tone, caltone and cal benches at tt under ``perf record``, and the tone
once more with every block as a schematic, then writes the table below with the CPU's share of each
library. It needs perf (Debian's linux-perf) and takes about 75 minutes, four runs on four cores. A
block's share of the MOS model is its share of the MOS instances, an estimate by count.

.. include:: cpu_profile.rst

Three things follow from it. Device evaluation is about three quarters of every timepoint, so the
driver's MOS count shows directly in every whole-block transient: the extracted driver has 496 MOS
instances (446 in its schematic; the extraction lists each drawn finger of a wide device on its own)
against the array's 512, and takes about a third of the CPU by that count, and the extracted gate
lines that it charges add timepoints as well (the tone's 18733 against 16774 with every block a
schematic). The extraction (those fingers, the capacitors and the floating resistor bodies that
signoff ties down with 1e15 Ohm) costs about a sixth of a Newton iteration (18.1 against 15.6 ms).
The co-simulation's own code takes no measurable CPU, but any XSPICE instance in a deck, even one
idle digital source, makes ngspice cut its truncation-error tolerance trtol from 7 to 1 ("Reducing
trtol to 1 for xspice 'A' devices" in the log), and the deck then takes far more timepoints (the
probe at the foot of the table). The cal and caltone decks now keep the default of 7 with
``set xtrtol=7``, as every deck without a digital source runs.

The drawn driver's cost
-----------------------

The static driver, drawn and extracted, replaced a schematic C2MOS driver of about 250 MOS. With the
same levers in place, the tone at tt went from 13684 to 18733 timepoints, caltone from 24974 to
40628 and cal from 5341 to 8377 (the last runs of the lever table with the old driver, against
``make profile`` above). Its gate lines switch about 2 pF at 64 MHz, which also shows in the power
from VDD (about 85 uW against 30 uW with every block a schematic, tone at tt).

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
   * - ngspice's default trtol of 7 kept in the decks with XSPICE devices (``set xtrtol=7``),
       drawn driver
     - cal
     - 8377 to 4960 (-41%); 540 s of CPU (under perf) to 302 s
     - rc_error 0.76348 to 0.76358%, pre-trim 12.538 to 12.538%, trim 10, done 0.680 us
   * - the same
     - caltone
     - 40628 to 22199 (-45%); 2677 s of CPU (under perf) to 1567 s
     - image -59.535 to -59.552 dBc, HD3 -70.786 to -70.886 dBc, trim 10, done 0.680 us
   * - the switching deck's edges centred and a 2 ns step limit
     - model
     - 150 to 115 s of CPU for the deck
     - charges per sample within 1% of the smallest (the turn-off charge)
   * - the model bench's transistor tone at tt started as soon as the trim is found, beside its
       block simulations, so the bench lasts the longer of the two and not their sum
     - model
     - the same decks; 1515 s of CPU run one after the other, 1536 s side by side
     - identical: hd3_delta_db 5.17233 dB both ways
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

The configurations also run side by side. ``make check`` gives the whole block's configuration half
again as many runs at once as there are cores: signoff starts runs in the order of the rows, so the
model bench at tt (its block simulations, then its own transistor tone) and tone_idle, whose rows
come last, would otherwise start only when caltone's eight runs end, and then run on alone. The
drawn blocks' configurations run beside it, one after another, on half as many runs as there are
cores at nice 5, so they take little while the whole block fills the cores and the rest at its
tail, where the planted keeper fault reruns tone_idle at ff_hot alone after every row. The long
benches' time-outs allow for runs that share a core. An earlier split, three quarters of the cores
for the whole block and the rest for the blocks, left those cores idle once the blocks had ended.

signoff runs only the benches that a row uses. The design runs' benches (``blockparams``,
``modelparams``, ``tapratio`` and ``tap_start``) have no row, so CI does not run them. ``tap_start``,
a transient of the threshold tap alone, takes about 2 s of CPU at ss_cold, signoff's own work included
(``make tap-start`` under ``time``).

Budget
------

The budget is the tone at most 250 s and caltone at most 350 s of CPU at tt, and ``.ci/run`` at most
30 minutes on 8 cores. It is not met, and ``ci_time`` stays in ``signoff/pending`` with the figures
of each attempt:

1. The first levers of the table (breakpoints aligned, digital stimuli, step limits, the ring tied,
   the tap fault aimed at its own row, the configurations side by side), with the old driver: the
   project's CI of commit fcbbf4c took 83 minutes (4968 s), and failed on other rows.
2. Solver settings that would change every figure a little, each run at tt and not taken: Gear
   integration (no fewer timepoints), trtol 15 (the tone stopped with "timestep too small") and a
   100 pF decoupling capacitor on VDD (no change in timepoints).
3. trtol kept at 7 in cal and caltone, and the runs scheduled so that no core idles at the tail,
   with the drawn driver: ``.ci/run`` on a clean clone of commit 14ba104 took 91.4 minutes (5485 s)
   on 8 cores. The model bench's tone beside its block simulations came after that run.

The drawn driver makes the tone 1402 s and caltone 1567 s of CPU at tt, each run with a core to
itself, five times the budget. What is left to take is the driver's MOS count and the number of
whole-block transients that the specification's rows ask for (eight each of tone, caltone and cal).

Calibration and the HD3 of the tone
===================================

At start-up the sequencer trims C_BB until the time constant at code 64, with the load, is the
target of 64.44 ns, which is R_u·C_BB = 5.556 us with R_u/R_load = 22.22. Each trial resets BB to
VREFL for three samples, applies code 64 to VREFH for four, and strobes the comparator on the edge
that turns the array off. BB then sits 4.4 mV lower for each trim step of about 2% R·C, so the
comparator's trip point must lie half a step below the level that the target reaches, and the
search lands within half a step of the target.

Threshold tap
-------------

``make tap-ratio`` (the ``tapratio`` command bench at tt, extracted array and bank) runs a trial at
the searched trim and one step either side, fits BB at the strobe against each trim's R·C error, and
takes the comparator's offset at nominal from the ``offset`` bench. On the extracted core it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - BB at the strobe, trims 9, 10 and 11
     - 0.6307, 0.6263 and 0.6220 V
   * - BB at the strobe for the target
     - 0.6264 V
   * - trip point, half a step lower
     - 0.6242 V
   * - comparator offset at nominal (INP - INN at the trip)
     - -2.52 mV
   * - TAP, and the ratio set in ``thr_tap``
     - 0.6267 V, alpha = 0.5382

The offset comes mostly from the unequal kick of a decision onto TAP (18 pF) and onto BB (50 pF),
and spreads from -1.7 mV at ss_cold to -3.4 mV at ff_hot, which moves the trimmed product by up to
0.4% across corners.

HD3 against the R·C error
-------------------------

With the first cut's code generator, HD3 was lowest about 2% away from the calibration target. The
``switching`` deck holds BB at 0.4, 0.6 and 0.8 V and integrates the charge of whole samples while
64 units turn on, stay on and turn off, and while 192 stay on. A unit that turns off delivers
C_off·(V_ref - V_BB) + Q_inject with C_off near 17 fF, not the 12.6 fF of C_a alone, because its
switch opens about half a nanosecond after the clock edge and the gate edge injects charge. A unit
that turns on misses C_on·(V_ref - V_BB) of its first sample, with C_on of 7.4 fF to VREFH and
5.7 fF to VREFL. The references' 10 Ohm compress large codes as G/(1 + G·R_src). ``colqdac.codes``
now carries all three terms, with figures that ``make block-params`` records from the deck, and takes
C_BB(64) from the calibration target, so the generator and the calibration agree on the product.

Each table below comes from ``make hd3-sweep``, which runs the tone at tt with the searched trim and
with one and two trim steps either side (``signoff sim signoff/colqdac.toml tone --corner tt
--samples 0 --at trim_step=-2,-1,0,1,2``). The R·C error is that of the trim in the tone bench's own
search. The first two tables were run on the first cut's schematic (its array, comparator and
driver), the first with the first cut's generator (C_a and G_load/G_u only) and the second with the
new one. The third was run with the new generator on the extracted array and bank, the resized
comparator and driver, which is the design as it stands.

.. include:: hd3_sweep_first_cut.rst

.. include:: hd3_sweep_schematic.rst

.. include:: hd3_sweep_extracted.rst

HD3 is now lowest within half a percent of the target, at -67.4 dBc, and stays at -54.6 dBc or
better within ±2%. At -3.9% it is -49.3 dBc, so a residual at the edge of the ±4% that row rc_error
allows still leaves 4 dB on caltone_hd3.

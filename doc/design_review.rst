Design review
=============

The plan was reviewed before any circuit existed. The reviewers worked failing cases by hand and in
behavioural Python from the kit's model cards, and ran no circuit simulation. Each finding below
changed the plan. A second reading of the plan later added cases 9 and 10, and a second review, once
the first cut ran on transistors, added cases 11 to 19. A third review of the built design (netlists,
benches, extracted layouts, a clean-clone CI run and the repository as a new user meets it) added
cases 20 to 31, and a fourth review of the changed plan for the whole drawn macro added 32 to 36.
A run of the whole block from power-up added case 37.
The last column names what in this project exercises the finding; a row, bench or test that is
listed as pending in ``signoff/pending`` does not cover it yet, and a key of that list named there is
the open item that will.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An rppd unit of 111 kOhm carries about 10 fF at each end, and an off unit's switch end adds
       about 12 fF to BB. A unit that turns off dumps C_a times (V_ref - V_BB) into BB. A code
       generator that ignores both loses about 10 dB of HD3.
     - high
     - ``colqdac.codes`` carries C_BB(code) and the turn-off charge, with C_a from the
       ``blockparams`` bench.
     - rows hd3, hd3_mismatch, caltone_hd3; ``tests/test_codes.py`` (turn-off charge and
       C_BB(code) by hand); row model_hd3 (the model against a transistor tone at tt)
   * - 2
     - bb_rst reached the reset switch one sample before the code, so BB floated on the load for a
       sample and the trimmed error rose by about 4%.
     - high
     - One rising edge in ``qdac_driver`` retimes code, sign, bb_rst and the strobe.
     - rows rc_error, rc_error_mismatch; row logic_bench, whose analog model follows the driver's
       retimed reset, code and strobe clock by clock
   * - 3
     - The search keeps a bit while BB is above TAP, so it returns the largest trim below the TAP
       point. With TAP half a step above the target the result sat one step low.
     - medium
     - TAP sits half a trim step below the target point.
     - rows rc_error, rc_error_mismatch
   * - 4
     - The load stays connected during reset, so a 100 Ohm reset switch holds BB several mV above
       VREFL, which moves the result by about 1%.
     - medium
     - ``cbb_reset`` R_on of 20 Ohm or less. The TAP ratio comes from a transistor trial that
       starts from the real reset level.
     - row rc_error at ss_cold and ff_hot; ``cal`` prints ``bb_reset_mv``
   * - 5
     - With 39 pF fixed the bank could not reach a +25% product at ss_cold.
     - high
     - 33 pF fixed with steps of 1, 2, 4, 8 and 16 pF.
     - row rc_error at every corner
   * - 6
     - The turn-off charge of the calibration code and the load's droop change BB after the array
       turns off, so the strobe instant moved the result by about 1%.
     - medium
     - The strobe is retimed by the edge that turns the array off.
     - rows rc_error, rc_error_mismatch
   * - 7
     - A trim set at DC with BB at 0.6 V leaves an off step's bottom plate at 0 V, and the first
       trough takes it to -0.3 V.
     - medium
     - Every bench applies the trim under reset and starts BB from VREFL.
     - tone and caltone rows at ff_hot
   * - 8
     - 255 separate units cost 0.75 s of CPU per sample.
     - high
     - The first cut had each bit as one unit with m = 2^b. Once drawn, the array lists every unit
       (case 13), and the cost is held by the levers of case 16.
     - CPU of each bench, recorded in the datasheet
   * - 9
     - After calibration a long idle at code 0 lets the off steps' floating bottom plates leak to
       0 V. The next tone then swings them to -0.3 V, so their switches conduct in every trough.
       No bench showed it, because every bench reset BB just before its tone.
     - medium
     - In ``cbb_bank`` a PMOS ties an off step's bottom plate to BB and is off while the step is
       on. The plate then follows BB between the references. Keepers to mid-supply were tried first
       and could not be both ten times the switch leakage and light on BB (``doc/failures.rst``).
     - row bank_plate of ``signoff/cbb_bank.toml`` (an off plate's offset from BB over the whole
       range), with the planted fault that leaves the keeper out; rows image_from_idle and
       hd3_from_idle, which the ``tone_idle`` bench runs from a code-0 idle at ff_hot, met with and
       without the keeper (``doc/failures.rst``)
   * - 10
     - No planned run holds image and HD3 on the extracted array and bank, so coupling in the
       drawn grid could use up the image margin unseen.
     - medium
     - The array and the bank are drawn, and ``signoff/colqdac.toml`` names their layouts, so every
       bench of the whole block runs on the extracted array and bank.
     - every row of ``signoff/colqdac.toml`` at every corner; hd3_stretch
   * - 11
     - HD3 was lowest about 2% of R·C away from the calibration target (-55.1 dBc at the searched
       trim, -71.7 dBc one step higher), so a -4% residual would leave about 1 dB on caltone_hd3.
     - high
     - The ``switching`` deck measures what a unit delivers when it turns on, stays on and turns off,
       and the reference source resistance. The generator carries those terms, and the
       calibration target and the generator's C_BB(64) come from one time constant
       (``doc/calibration.rst``).
     - ``make hd3-sweep`` (the tone at five trims, recorded in ``doc/calibration.rst``); rows
       caltone_hd3 and caltone_hd3_mismatch; ``tests/test_codes.py`` for each term by hand
   * - 12
     - Four of five seeds calibrated a trim step away from the searched trim, which needs a
       comparator offset beyond ±2.2 mV. The latch's small devices dominate the offset.
     - high
     - The StrongARM has a 100 um² pair and a larger latch, and a self-timed reset keeps its
       kickback off TAP. Its systematic offset enters the tap ratio (``make tap-ratio``).
     - rows offset_sigma (30 seeds) and kickback of ``signoff/colqdac.toml``; rc_error_mismatch
   * - 13
     - A schematic with bit b as one device with m = 2^b cannot match 765 drawn devices in LVS, and
       drawn ring dummies match nothing.
     - high
     - ``spice/qdac_array.spice`` lists the 255 units and the dummy unit by row and column; the ring
       dummies carry no resistor recognition layer.
     - lvs of ``signoff/qdac_array.toml``
   * - 14
     - The sequencer and the driver's flops shared the rising edge, and only the co-simulation's
       modelled 300 ps clock-to-output kept the flops from a hold race.
     - medium
     - The sequencer moves to the falling edge, and the flow times the half-period path.
     - rows flow_setup and flow_hold (the half-period paths in the stock sg13g2_stdcell flow, slow
       and fast, 5% derate); the cal and caltone rows at every corner with a 10 ps co-simulation
       output delay
   * - 15
     - On the falling edge, a trim change on the edge that asserts bb_rst would reach the bank
       half a sample before the retimed reset.
     - medium
     - trim changes only on a falling edge inside the retimed reset, and the search ends with a
       closing reset.
     - row logic_bench, which fails any trim change outside the retimed reset (a copy of the
       sequencer that applies the trim one edge after the reset gave 542 failures, ``doc/sequencer.rst``)
   * - 16
     - The extracted array adds about 5,000 core-seconds to CI, and a replica of the core in a
       transient doubles the array's cost.
     - medium
     - No replica in any transient, ring dummies that are no devices, one rppd device a unit, and
       KLU for the whole-block transients, shown to leave the tone's figures unchanged.
     - CPU of each bench and the CI wall time, recorded in the datasheet
   * - 17
     - A gate line drawn over the rppd bodies would inject charge that capacitance-only extraction
       loses, and a DC DNL would pass any array that is clean in LVS.
     - medium
     - No switching net runs over an rppd body or the BB spine, which ``layout/qdac_array.py``
       checks on its own shapes; the array's row is the DNL of the charge of one sample.
     - row array_dnl of ``signoff/qdac_array.toml`` (30 seeds); the layout script's check
   * - 18
     - caltone ran the calibration and the tone as two ngspice runs, which saw the same mismatch
       draw only while their netlists began alike.
     - low
     - One transient releases the sequencer's reset, calibrates and passes the tone's codes through
       qdac_seq; .noise follows in a second deck with the trim that it found.
     - caltone rows
   * - 19
     - The tone bench kept a replica of the core in its transient for the trim search.
     - medium
     - The tone and tone_idle benches are commands: the search runs on the core alone in its own
       deck, then the tone transient with that trim at the pins.
     - CPU of the tone bench, recorded in the datasheet

   * - 20
     - The driver's bit-to-bit skew (bit 7's PMOS 209 ps after bit 0's, NMOS 336 ps across a sign
       change) was invisible to array_dnl, whose bench drives every gate line from one ideal edge.
     - high
     - Equal-delay bit slices: a fixed buffer after every flop, the same stages and fan-out in every
       bit, and the last stage sized per edge to its line as drawn. The charge DNL is also taken
       through the drawn driver from its own flops.
     - rows driver_skew (edges bench) and driver_dnl (driver bench) of ``signoff/qdac_driver.toml``
       at every corner, drawn driver on the drawn array; the planted fault that sizes bit 7's slice
       for bit 6
   * - 21
     - The C2MOS flops left Q floating for half of every sample, the block needed a 1 GOhm shunt on
       every node for an operating point, and nothing held the gate lines before CLK ran, so a unit's
       PMOS and NMOS could both conduct.
     - high
     - Static flops with an asynchronous reset from RSTN hold every unit off (gp high, gn low) and RST
       and STB low from power-up until the first code.
     - rows powerup_lines and powerup_vrefh of ``signoff/qdac_driver.toml`` (CLK stopped, RSTN low,
       every corner), without a shunt; ``signoff/colqdac.toml`` keeps its 1 GOhm shunt because the
       core's operating point at ss_cold needs it, with no driver in the circuit
   * - 22
     - The Metal2 BB spine (32 Ohm end to end) put the DNL at the 127 to 128 carry at +0.69 LSB with
       BB taken from one end, which capacitance-only extraction cannot show.
     - high
     - The spine is TopMetal1, 8 um wide, with a via stack from every row, and the bank carries a
       TopMetal1 strap along its west edge, so the two join along the bank's height.
     - ``make array-rc`` (``doc/array_rc.rst``, the array extracted with wire resistance); ``make
       bb-join`` (DRC and LVS of the abutted pair)
   * - 23
     - The generator carries tt's switching charge at every corner, so the HD3 notch moves (-60.2 dBc
       at ff_hot against -67.5 at tt) and the model gives -48.9 to -51.1 dBc at ±4% R·C.
     - medium
     - Switching terms made corner-independent in the circuit; HD3 against R·C recorded at ss_cold
       and ff_hot as well.
     - open: ``mark_corners`` in ``signoff/pending``
   * - 24
     - The calibration mark moves by -0.87% at ss_cold and +0.70% at ff_hot, and the random offset
       is 0.32% of R·C, so only 68 to 96% of model draws lie within ±1.5%.
     - medium
     - An offset null before the search and a mark that holds at every corner.
     - open: ``offset_null`` and ``mark_corners`` in ``signoff/pending``; rows rc_error and
       model_residual meanwhile
   * - 25
     - Relative to the tt target the bank covers +25.3% to -29.2% of R·C, so a +25% part has 0.3%
       to spare.
     - medium
     - The bank's fixed part moves so that a step is spare at each end of ±25% at every corner.
     - open: ``bank_centre`` in ``signoff/pending``
   * - 26
     - The datasheet allows 20 Ohm at each reference while every bench uses 10 Ohm; the model at 20 Ohm
       gives HD3 -47.9 dBc at -4% R·C.
     - medium
     - The generator's source resistance is centred in the stated range and the tone is run at both
       ends of it at each corner.
     - open: ``source_resistance`` in ``signoff/pending``
   * - 27
     - The model turns each bit's edge delay into charge at the clock edge, which cancels the
       segments' curvature image (model -66.1 dBc against -59.2 on transistors).
     - medium
     - Edges as time shifts, the turn-off charge over R_u·C_a, and the floor split into quantization
       and switching parts.
     - open: ``model_switching`` in ``signoff/pending``
   * - 28
     - ``make tone`` ran six transients and drew no plot; a 1.8 MHz tone read as HD3 -33.8 dBc, codes
       clipped at 255 passed, and a misspelt ``--at`` parameter ran at the default trim.
     - medium
     - ``make tone`` is one run at tt with its waveform's path and plots; the generator, the spectrum
       measurement and the tone command refuse such input.
     - ``tests/test_codes.py``, ``tests/test_spectrum.py``, ``tests/test_parameters.py`` and
       ``tests/test_plots.py``
   * - 29
     - CI took 44 to 48 minutes on 8 cores (about 260 CPU-minutes), about three hours on 2.
     - high
     - Where a transient's time goes is measured, and the levers that leave the figures alone are
       taken, each shown by a run before and after.
     - ``make profile`` and ``doc/cpu.rst``; CI wall time in ``signoff/pending`` (``ci_time``) while
       over 30 minutes
   * - 30
     - The datasheet gives no interface figures and the IP is no macro: four blocks are schematics,
       there is no LEF and no behavioural model.
     - medium
     - Every block drawn and assembled as one macro with its LEF, a behavioural model and an
       interface section.
     - open: ``colqdac_macro``, ``strongarm``, ``thr_tap``, ``cbb_reset`` and ``macro_views`` in
       ``signoff/pending``
   * - 31
     - The offset bench's held-strobe case measures nothing, and the comparator's charge on BB during
       the tone was never measured.
     - low
     - The case is dropped or made a transient; the comparator under the tone's swing is measured.
     - open: ``offset_null`` in ``signoff/pending``
   * - 32
     - The comparator's systematic offset is its decision charge into BB's and TAP's unequal
       capacitances, so a null with both inputs on TAP would leave it.
     - high
     - Identical transmission gates on both inputs, the decision charge cut, and the offset left
       after the null measured in the trial's own configuration.
     - open: ``offset_null`` in ``signoff/pending``
   * - 33
     - A trim of sign and 5 bits at 0.25 mV reaches 7.75 mV, short of the systematic offset plus
       4 sigma, and a capacitive trim is 1.4 times weaker at -20 °C.
     - high
     - Sign and 6 bits, sized where the trim is weakest.
     - open: ``offset_null`` in ``signoff/pending``
   * - 34
     - A recalibration that restarts the OR-ed search from an old result returns a wrong trim (11 to
       10 gives 7).
     - high
     - The first trial's reset loads the search's start values outright.
     - open: ``modes`` in ``signoff/pending``
   * - 35
     - The lock held limits only for colqdac, the array and the bank, so the other blocks and the
       macro had nothing to include.
     - high
     - Locked limits for qdac_driver, strongarm, thr_tap, cbb_reset and colqdac_macro, copied
       unchanged into ``signoff/``.
     - ``signoff lock``; ``signoff/qdac_driver.toml`` includes its own, the others wait as
       ``strongarm``, ``thr_tap``, ``cbb_reset`` and ``colqdac_macro`` in ``signoff/pending``
   * - 36
     - With the tone at 300 s and caltone at 450 s, the drawn blocks and the macro's row bring CI to
       about 35 minutes on 8 cores.
     - medium
     - Tone at most 250 s and caltone at most 350 s at tt, and every fault aimed at the shortest bench
       that catches it (the tap fault at the tap's own row).
     - row tap_level and its fault; the CPU of each bench in ``doc/cpu.rst``; ``ci_time`` in
       ``signoff/pending`` while over budget
   * - 37
     - rst_n released while TAP still charges after the references come up: every trial keeps its
       bit and R·C lands far above the target.
     - high
     - A least wait before rst_n, in the datasheet.
     - ``make tap-start`` (outside CI)

Design review
=============

The plan was reviewed before any circuit existed. The reviewers worked failing cases by hand and in
behavioural Python from the kit's model cards, and ran no circuit simulation. Each finding below
changed the plan. A second reading of the plan later added cases 9 and 10. The last column names
what in this project exercises the finding; a row, bench or test that is listed as pending in
``signoff/pending`` does not cover it yet.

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
       C_BB(code) by hand); row model_hd3 is pending
   * - 2
     - bb_rst reached the reset switch one sample before the code, so BB floated on the load for a
       sample and the trimmed error rose by about 4%.
     - high
     - One rising edge in ``qdac_driver`` retimes code, sign, bb_rst and the strobe.
     - rows rc_error, rc_error_mismatch; the logic bench is pending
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
     - Each bit is one unit with m = 2^b in the schematic.
     - CPU time of one tone run, recorded in the datasheet
   * - 9
     - After calibration a long idle at code 0 lets the off steps' floating bottom plates leak to
       0 V. The next tone then swings them to -0.3 V, so their switches conduct in every trough.
       No bench showed it, because every bench reset BB just before its tone.
     - medium
     - In ``cbb_bank`` a PMOS ties an off step's bottom plate to BB and is off while the step is
       on. The plate then follows BB between the references. Keepers to mid-supply were tried first
       and could not be both ten times the switch leakage and light on BB (``doc/failures.rst``).
     - rows image_from_idle and hd3_from_idle of the project's configuration: the ``tone_idle``
       bench starts the tone from the operating point of a code-0 idle with the trim held, without
       a reset, at ff_hot
   * - 10
     - No planned run holds image and HD3 on the extracted array and bank, so coupling in the
       drawn grid could use up the image margin unseen.
     - medium
     - The tone bench is to run with the extracted array and bank at every corner, with
       image at -55 dBc and HD3 at -45 dBc, and hd3_stretch is to come from that run.
     - not built: the layout is pending

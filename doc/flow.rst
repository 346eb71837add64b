The sequencer in the standard-cell flow
========================================

qdac_seq is the only logic of colqdac. Every one of its registers changes on the falling edge of
CLK, and every block around it works on the rising edge: the code engine launches ``code_in``,
``sign_in`` and ``rst_n`` on it, qdac_driver retimes ``code``, ``sign``, ``bb_rst`` and ``cmp_en``
on it, and the comparator is strobed on it. Each path across the block's edge therefore has half a
sample, 7.8125 ns at 64 MS/s, for setup and as much again for hold, whatever the sequencer's clock
tree and the corner. The ``flow`` bench takes the RTL through the PDK's stock OpenROAD flow (ORFS in
``$FLOW_HOME``, platform ihp-sg13g2, sg13g2_stdcell) and checks that the routed block keeps those
margins.

Running it
----------

``python3 -m colqdac.flow`` runs the whole flow once, from synthesis to the final report, in
``$SIGNOFF_DIR/flow`` under signoff or in ``build/flow`` when run by hand (``make flow``). It empties
that folder first and calls the flow's Makefile from there, so nothing is written into
``$FLOW_HOME``, and it uses one thread. It then reads the flow's own reports and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
   * - ``route_violations``
     - DRC errors and antenna-violating nets after detailed routing (the route step's metrics)
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - the worst path of each check at the slow and at the fast corner, after the final extraction
       (``6_corners.rpt``, written by ``flow/corners.tcl`` inside the final report step); the least of
       the two corners is printed
   * - ``cells``, ``area_um2``
     - standard cells and their area without fillers (the final metrics)

The bench fails when the flow stops, when a report is missing or a line of it cannot be read, when
a section of the per-corner report holds a path of the wrong check or corner, when the least slack
of the two corners differs by more than 1 ps from the flow's own worst slack, and when the final SDC
does not carry the 5% derate. ``tests/test_flow.py`` tests the reader on report excerpts in
``tests/cases/`` and never runs the flow.

Constraints
-----------

``flow/constraint.sdc`` is read by the flow at every step and again once the clock tree is built.
It times the interface as it is, with no credit for delays outside the block.

.. list-table::
   :header-rows: 1

   * - Ports
     - Reference
     - Max, min
     - Reasoning
   * - clk
     - 15.625 ns
     -
     - one sample
   * - code_in[7:0], sign_in, rst_n
     - input, rising edge
     - 2.0, 0 ns
     - the code engine's flop and a clock tree up to 1.5 ns later than ours
   * - cmp
     - input, rising edge
     - 2.6, 0 ns
     - 1.6 ns for the latch's decision at the slow corner and 1 ns allowed from CLK to STB through
       the driver
   * - code[7:0], sign, bb_rst, cmp_en
     - output, rising edge
     - 0.5, -0.3 ns
     - setup and hold of the driver's C2MOS flops, whose hold is up to 150 ps at ss_cold
   * - trim[4:0], done
     - output, rising edge
     - 0.5, -0.3 ns
     - timed as the same half-period path

Inputs are driven by sg13g2_buf_4 (cmp by the comparator's sg13g2_nor2_1), the driver's inputs and
done are loaded with 20 fF, and trim with 150 fF, because trim[4] drives 40 um of switch gate in the
bank. ``set_timing_derate -early 0.95 -late 1.05`` applies to cells and nets in every step and in the
final timing. Because the sequencer's registers work on the other edge, a launch on the rising edge
is captured half a sample later, and a sequencer output reaches the driver half a sample before
the driver's edge and stays for half a sample after it. The 1 ns from CLK to STB is a budget and
has not been simulated.

Settings of the flow
--------------------

The stock flow needed a few settings on this PDK (``flow/config.mk``):

- ``CORNERS = slow fast`` with the PDK's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, so
  that repair sees both corners, with 0.1 ns of setup and hold margin.
- ``SKIP_CTS_REPAIR_TIMING = 1`` and ``flow/post_cts.tcl``, which sets ``::clock_tree_built``,
  reads the SDC again (the SDC then propagates the clock), repairs timing and legalizes.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because Liberty's fanout limit of 8 also
  binds the clock tree.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``flow/tracks.tcl``), the cells' own
  grid, and a global-routing layer adjustment of 0.3 (``flow/fastroute.tcl``).
- Fillers without decap cells.
- ``SYNTH_HDL_FRONTEND = slang``, so the SystemVerilog is read by Yosys' built-in ``read_slang``.

The flow's Python scripts import PyYAML, which ``.ci/run`` installs.

Results
-------

``signoff sim signoff/colqdac.toml flow --corner tt --samples 0`` at commit 8a4f960 (AMD EPYC, one
thread) took 90 s of wall time and 94 s of CPU time, and gave the figures below. The ``make check``
run of commit 7a2165e gave the same three (0, 4.899 ns and 0.180 ns) in 81 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - violations after detailed routing
     - 0
     -
     - 0
   * - setup slack
     - 4.899 ns
     - 5.125 ns
     - at least 0
   * - hold slack
     - 0.443 ns
     - 0.180 ns
     - at least 0
   * - standard cells, area without fillers
     - 189, 2529 um²
     -
     -

The worst setup path runs from ``rst_n`` to ``code[6]`` at the slow corner, and the worst hold path
is a full-cycle path between two of the sequencer's own registers at the fast corner. The 189 cells
are 24 registers (sg13g2_dfrbpq_1) with a clock inverter each, because the library has no
falling-edge flop, 5 clock buffers, 31 buffers that the flow placed at the ports and in repair, and
105 logic gates and inverters. The die is
13613 um² with a core of 6439 um² at 39% utilization. ``report_checks`` on the same final database
with its SPEF put the half-period paths at the ports at 5.86 ns of setup slack for the outputs
(trim at the slow corner, which drives 150 fF through a sg13g2_buf_1), 4.90 ns for the inputs, and
7.7 ns or more of hold slack at both.

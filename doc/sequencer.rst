Calibration sequencer
=====================

``qdac_seq`` (``rtl/qdac_seq.sv``) trims C_BB at start-up and then hands the code engine's codes to
the driver. After rst_n rises it runs a successive-approximation search on the five trim bits, MSB
first. Each trial resets BB to VREFL, charges it toward VREFH with code 64 for four samples and
strobes the comparator on the edge that turns the array off. If BB is then above TAP the time
constant is still short, so the trial bit is kept. A closing reset follows the last decision, done
rises, and from then on code_in and sign_in pass straight through.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - 64 MHz sample clock; every register changes on its falling edge
   * - rst_n
     - in
     - synchronous reset, active low, launched on the rising edge. It must stay low for the time in
       the datasheet's operating conditions after VREFH and VREFL come up; a search started sooner
       fails: TAP is still low, so every trial keeps its bit and R·C lands far above the target
   * - cmp
     - in
     - the StrongARM's SR latch, high when BB was above TAP at the last strobe
   * - code_in[7:0], sign_in
     - in
     - codes from the code engine, launched on the rising edge
   * - code[7:0], sign
     - out
     - to qdac_driver: the trial waveform during the search, code_in and sign_in after it
   * - trim[4:0]
     - out
     - to cbb_bank, not retimed; 16 while rst_n is low
   * - bb_rst
     - out
     - to qdac_driver, whose retimed copy (RST) closes cbb_reset
   * - cmp_en
     - out
     - to qdac_driver, whose retimed rising edge strobes the comparator
   * - done
     - out
     - high once the search is over, until the next reset

Timing
------

The sequencer runs on the falling edge of clk, and qdac_driver retimes code, sign, bb_rst and cmp_en
on the rising edge half a sample later. Sample k, from one rising edge to the next, therefore
carries what the sequencer set on the falling edge just before it, with half a sample of setup and
hold at the driver's flops at every corner. trim goes to the bank directly, so it may change only on
a falling edge that lies inside the retimed reset.

A trial takes eight falling edges. Counting from the first falling edge after reset release, trial
n (0 to 4) uses edges 8n to 8n + 7:

.. list-table::
   :header-rows: 1

   * - Edge in the trial
     - Outputs set on it
     - Sample that the driver makes of it
   * - 0
     - bb_rst high, code 0; cmp is read into keep (the previous trial's answer)
     - RST, BB held at VREFL
   * - 1
     - bb_rst high, code 0
     - RST
   * - 2
     - bb_rst high, code 0; trim takes the previous answer and the new trial bit
     - RST; the trim change lies 1.5 samples after RST rose and 1.5 before it falls
   * - 3 to 6
     - code 64, sign 1
     - four charging samples
   * - 7
     - cmp_en high, code 0
     - the rising edge that starts this sample turns the array off and strobes the comparator
       on BB at the end of the fourth charging sample

The latch decides within 1.6 ns at ss_cold and holds its answer until the next strobe. The
sequencer reads it on the next trial's edge 0, 7.8 ns after the strobe. Edges 40 to 42 are the
closing reset, in which edge 42 applies the last answer. done rises on edge 43, which lies 43.5
samples (679.7 ns) after the rising edge that released rst_n, against a limit of 2 us. A search that
keeps bits 4, 2 and 1 tries trims 16, 24, 20, 22 and 23 and ends on 22.

The logic bench
---------------

``python3 -m colqdac.logicbench`` is the ``logic`` bench of ``signoff/colqdac.toml``. It writes the
model's numbers into an include file, compiles ``rtl/checks/qdac_seq_bench.sv`` with the sequencer in
Icarus and runs it, then does the same with the reset test. It prints ``failures``,
``reset_unknowns`` and ``cpu_s`` (the CPU time of iverilog and vvp). It exits non-zero when iverilog
or vvp is missing, a compile or a run fails, a run does not end with its summary line, or the count
on that line differs from the number of FAIL lines above it.

We use Icarus for both benches. It keeps X and Z apart from 0 and 1, so an output that a reset or a
stale comparator answer leaves unknown shows up in the checks, whereas Verilator is two-state and
would give such a register some value. Icarus also compiles the bench in a fraction of a second. The
RTL still goes through Verilator in the co-simulation (the cal and caltone benches and
``make -C rtl smoke``) and in ``make -C rtl lint``.

Analog model
~~~~~~~~~~~~

The bench models the driver's retiming flops, the core during the trial and the comparator. BB moves
in half samples, so that a trim which changes on a falling edge is seen by the bank for exactly the
half sample after it. While RST is high, BB is V_reset. Otherwise a half sample with n = code units
on the reference of sign is

.. math::

   BB \leftarrow V_{th} + (BB - V_{th})\, e^{-G_{tot} T / (2\, C_{BB}(trim)\,(1 + p))},
   \qquad G_{tot} = n G_u + G_{load},
   \qquad V_{th} = \frac{n G_u V_{ref} + G_{load} V_{CM}}{G_{tot}}

where p is the product error, which scales every time constant by (1 + p). On the rising edge of the
retimed cmp_en the comparator decides BB > TAP + offset, and its answer appears 1.6 ns later. The
latch is unknown until its first strobe, so a sequencer that used an answer before any trial would
show unknown outputs.

The numbers are one ``TrialModel``. ``recorded_model()`` builds it from the model's parameters at
tt (``colqdac/model_params/tt.toml``, recorded by ``make model-params`` from block simulations of the
extracted array and bank), so the bench's core is the core that the model and the transistor benches
see:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Where it comes from
   * - T
     - 15.625 ns
     - F_S
   * - G_u, G_load
     - 8.922 uS, 201.05 uS
     - G at code 64 through the reference's source resistance, divided by 64; the load
   * - C_BB on target
     - 49.75 pF
     - tau_target = 64.44 ns times (G(64) + G_load)
   * - C_BB(t)
     - 39.72 to 70.25 pF
     - .ac of the core at every trim code
   * - V_reset
     - 0.25149 V
     - .op with cbb_reset closed and the load on
   * - TAP
     - 0.62695 V
     - .op of thr_tap in the core
   * - offset
     - -2.52 mV, swept by sigma = 0.71 mV
     - the offset bench's bisection, and 16 seeds of the kit's mismatch models
   * - decision time
     - 1.6 ns
     - the latch at ss_cold

``tests/test_logic.py`` builds its own model for its known answers, with the design's 9 uS units, a
linear bank of the drawn span (``linear_bank()``), an ideal reset and a tap half a step below the
target.

Searches
~~~~~~~~

The product error takes 11 even steps over ±25%, the values that land exactly halfway between
trims 6 and 7, 16 and 17 and 26 and 27 where they lie inside that range (+7.64%, -11.48% and
-24.57% with the recorded bank) and +60%, which the bank cannot reach. Each runs with the offset
and ±1, ±2 and ±3 sigma about it, 105 searches in all. Eight more searches are reset in the middle,
3, 8, 9, 21, 30, 40, 43 and 50 rising edges after release (the last falls after done), and must
restart and end right. At +25% the bank is at its end and the search returns trim 0.

The expected trim comes from ``best_trim()`` in Python, independently of the RTL: the largest trim
whose BB at the strobe, in closed form over four samples, lies above TAP + offset, or 0 where no trim
does. Cases that bring any trim within 1 uV of the trip are refused, because the two models could
then disagree by rounding alone. With the linear bank that the bench first used (commit c794932)
the halfway products put BB as close as about 20 uV to the trip, so the bench's own timing is checked too: a copy of the bench
whose comparator read BB half a sample late (0.9 mV lower) gave 13 failures with the product's RTL.

Checks
~~~~~~

Every failed check prints a line ``FAIL: case N at T ns: ...``.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - trim found
     - equals the case's best trim once the search is over
   * - done
     - rises within 2 us of the rising edge that released rst_n, and falls only in a reset
   * - trim changes
     - only on a falling edge and only while the retimed bb_rst holds BB; the change to 16 that
       rst_n forces belongs to no search and is left out
   * - unknown outputs
     - no output bit is X or Z after any falling edge from the first reset on
   * - reset state
     - with rst_n low, bb_rst, cmp_en and done are low and trim is 16
   * - pass-through
     - after done, code and sign equal code_in and sign_in as they stood on the same falling edge,
       one falling edge after the code engine launched them, and bb_rst and cmp_en stay low
   * - trial waveform
     - at the driver, every search sample is a reset (code 0, no strobe), a charging sample (code 64,
       sign 1) or a strobe with the array off; a reset lasts 3 samples, and charging follows a reset,
       lasts exactly 4 samples and ends in a strobe
   * - whole search
     - 5 strobes and 6 resets, the last of them right before done
   * - reset in the middle
     - the restarted search meets every rule above

Icarus 13 returned 1 from ``$isunknown`` of a concatenation whose bits were all known, so the bench
reduces the outputs with XOR to find unknown bits.

The reset test
--------------

``rtl/checks/qdac_seq_reset.sv`` starts with every register unknown. The sequencer has no initial
values, and the test stops without its summary line if any output is known before the first clock
edge. clk runs, rst_n stays low for three falling edges, code_in and sign_in are driven and cmp stays
unknown throughout. Every output bit that is still X or Z after the reset is printed and counted in
``reset_unknowns``.

Planted faults
--------------

Two patches under ``tests/faults/`` are [[fault]] entries of ``signoff/colqdac.toml``. Each was
applied with ``git apply`` in a scratch clone of this branch and the bench run there:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row it fails
     - Result
   * - seq_keep_inverted
     - a trial bit kept when the comparator reads low
     - logic_bench
     - failures = 113, every search
   * - seq_cmp_en_no_reset
     - cmp_en left out of the reset
     - logic_reset
     - reset_unknowns = 1 (cmp_en), and failures = 10

Other slips were tried on scratch copies of the sequencer with ``--sequencer`` and are not
committed:

.. list-table::
   :header-rows: 1

   * - Slip
     - failures
   * - cmp read on edge 7, before the strobe
     - 99
   * - cmp read on edge 1, one edge late
     - 0, because the latch holds its answer until the next strobe; the co-simulation smoke test,
       whose cmp is high for one cycle only, finds trim 0 instead of 22
   * - trim updated on edge 4, after the reset
     - 542
   * - trim updated on edge 3
     - 63, because the closing reset ends before the last answer is applied
   * - trim updated on edge 1
     - 0, still inside the retimed reset and a valid design
   * - no closing reset
     - 293
   * - closing reset of 2 samples
     - 178
   * - 5 charging samples
     - 1391
   * - 2 reset samples
     - 2098
   * - trial code 63
     - 3010
   * - sign held low after done
     - 546
   * - trim 0 in reset
     - 355
   * - array left on with code 64 in the strobe sample
     - 587

Co-simulation smoke test
------------------------

``make -C rtl smoke`` runs ``rtl/checks/cosim_smoke.sp``, the sequencer through d_cosim and
Verilator with stimulus from a vector file. Every input changes on a rising edge, and the outputs
are read a quarter period after each falling edge. cmp is high for one cycle after each strobe of a
kept bit of trim 22. The deck checks that done rises on the 44th falling edge after release, that the
trim is 22 with 6 bb_rst runs and 5 strobes, that code_in passes through from the done edge on and
that trim changes only while the retimed bb_rst is high. ngspice exits with 0 whatever the deck
finds, so the make target fails unless the deck prints PASS.

Results
-------

The bench's rows come from the ``make check`` run of commit 7a2165e, with the recorded tt model;
the other commands ran at commit c794932 with a linear bank built from the code generator's design:

.. list-table::
   :header-rows: 1

   * - Command
     - Result
     - Time
   * - ``make check`` (bench logic of ``signoff/colqdac.toml``)
     - failures = 0 over 113 searches, reset_unknowns = 0; rows logic_bench and logic_reset met;
       the planted faults seq_keep_inverted and seq_cmp_en_no_reset fail their rows
     - cpu_s = 0.24 s
   * - ``signoff sim signoff/colqdac.toml logic --corner tt --samples 0 --out build/logiccheck``
     - failures = 0 over 113 searches, reset_unknowns = 0 (linear bank)
     - cpu_s = 0.23 s, 1.1 s of wall time for the whole command
   * - ``make -C rtl smoke``
     - PASS, done 679.7 ns after reset release, trim 22
     - 11.5 s of wall time with the Verilator build
   * - ``make -C rtl lint synth``
     - no warning from Verilator's lint, Yosys's ``check -assert`` passes
     -
   * - ``python3 -m pytest -q tests/test_logic.py``
     - 27 tests pass
     -

colqdac datasheet
=================

colqdac is the I+ half of a resistive charge DAC for a 2.4 GHz transmitter on IHP SG13G2. Each
64 MS/s sample connects ``code`` binary-weighted rppd units from BB to VREFH (sign high) or VREFL
(sign low), so BB follows the exponential of that conductance, the load and C_BB for one period.
The codes come from ``colqdac.codes``, which solves the conductance equation of "Charge-Based CMOS
Digital RF Transmitters", section 4.2.2, for each sample. At start-up the sequencer trims C_BB until
the time constant at code 64 with the load is 64.44 ns, which is R_u·C_BB = 5.556 us.

Every figure here is from a schematic simulation in ngspice 45 with the kit's models. Nothing has
been drawn or extracted yet, and the model of errors and noise is not built, so no figure comes from
the extracted layout or from the model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V core supply, 1.08 to 1.32 V
   * - VREFH, VREFL
     - reference
     - 0.95 V and 0.25 V from a reference buffer, 20 Ohm or less
   * - BB
     - analog out
     - baseband node; the load is the mixer input, 5 kOhm to 0.6 V with 200 fF
   * - CLK
     - in
     - 64 MHz sample clock; the rising edge retimes D, SGN, RSTI and STBI
   * - D0 to D7, SGN
     - in
     - code and sign of the next sample, set up before the rising edge
   * - RSTI
     - in
     - holds BB at VREFL for the samples it is high (bb_rst of the sequencer)
   * - STBI
     - in
     - comparator strobe (cmp_en of the sequencer)
   * - T0 to T4
     - in
     - C_BB trim code, changed only while RSTI holds BB
   * - CMP
     - out
     - comparator decision, high when BB was above TAP at the strobe

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``qdac_array``
     - eight units, bit b with m = 2^b; a unit is a 1.4/0.13 um PMOS to VREFH, a 0.95/0.13 um NMOS
       to VREFL and an rppd of 0.5 x 215 um to BB, 111 kOhm at tt; switch R_on 2.45 kOhm at ss_cold
   * - ``qdac_driver``
     - eleven C2MOS flops on one clock, NOR3/NAND3 break-before-make per bit, final inverters scaled
       to each bit's gate line
   * - ``cbb_bank``
     - 33 pF fixed and steps of 1, 2, 4, 8 and 16 pF of cap_cmim, NMOS bottom-plate switches, a PMOS
       that ties an off step's bottom plate to BB
   * - ``cbb_reset``
     - 88/0.13 um NMOS to VREFL, 17.6 Ohm at ss_cold
   * - ``thr_tap``
     - two rppd of 2 um width, 111 kOhm, ratio 0.5354 (TAP 0.6251 V), 18 pF decap
   * - ``strongarm``
     - StrongARM latch with 4/3.5 um input devices, buffered NOR SR latch, no static current
   * - ``qdac_seq`` (``rtl/``)
     - five-trial successive-approximation search, done 44 clocks after reset release

Results
-------

RESULTS

CPU time
--------

CPU_TIME

Open items
----------

``signoff/pending`` lists every row that is not met and every part that is not built yet. The rows of
the model, the logic bench and the flow have no bench yet, and the layout, its extracted tone runs
and the four planted faults are not built.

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

The figures below come from one ``signoff run signoff/colqdac.toml`` of the whole configuration
(``make check``), on the schematic. Worst means the worst over the corners tt, ss_cold and ff_hot, or
over the five mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Mismatch, worst of 5
   * - fundamental (Vpp)
     - 0.57 to 0.63
     - 0.602
     - 0.601
     - 0.600
     - 0.602
   * - image at F_S - f0 (dBc)
     - -55
     - -60.0
     - -60.0
     - -60.2
     - -60.0
   * - HD3 (dBc)
     - -45
     - -55.1
     - -58.0
     - -58.5
     - -54.8
   * - noise at 20 MHz, estimate from .noise (dBc/Hz)
     - -148
     - -168.7
     - -169.1
     - -168.4
     - -168.7
   * - power (uW)
     - 300 at tt
     - 98.9
     -
     -
     -
   * - trim from the search
     -
     - 11
     - 3
     - 22
     - 11
   * - R·C error after the calibration (%)
     - ±4
     - -0.03
     - -0.28
     - +0.95
     - -2.1 to +1.9
   * - R·C error with the reset trim 16 (%)
     - printed
     - +10.0
     - +31.0
     - -8.9
     -
   * - done after reset release (us)
     - 2
     - 0.68
     - 0.68
     - 0.68
     - 0.68
   * - BB above VREFL during reset (mV)
     -
     - 1.5
     - 1.8
     - 1.5
     -

With the trim that the calibration finds, the tone gives the same image and noise; in the mismatch
samples its HD3 spreads from -70.4 to -49.4 dBc, because the trimmed R·C error there reaches 2.1%.
The tone started from a settled code-0 idle without a reset (``tone_idle``) gives -60.2 dBc of image
and -58.5 dBc of HD3 at ff_hot, the same to four digits as the tone that starts from reset, so the off
trim steps do not disturb the first tone after an idle. That this bench fails without the bottom-plate
PMOS of ``cbb_bank`` has not been shown yet; the planted faults are still open.

Block figures from the check decks in ``spice/checks`` (schematic, tt unless named): unit 111 kOhm,
C_a 12.1 fF, off unit 22.4 fF and on unit 10.3 fF on BB; C_BB bank 33.1 + 0.998·trim pF; reset switch
10.7 Ohm; StrongARM decision on 1 mV in 0.95 ns (1.6 ns at ss_cold, from the same deck with the corner's
model sections, supply and temperature). The ``blockparams`` bench gives
G_load/G_u = 22.4 and C_a/C_BB(64) = 2.44e-4 for the code generator.

.. image:: tone_spectrum.png

.. image:: tone_waveform.png

CPU time
--------

One tone run (307 samples, 4.85 us) took 352 s on one core at tt in the full run, with eight runs
side by side on eight cores; a cal run took 257 s and a caltone run 565 s. The whole ``.ci/run``,
installs, builds, sign-off and tests included, took 1527 s of wall time on eight cores. About 250
MOSFETs of the driver dominate each step; a machine with two cores would need about four times as
long.

Open items
----------

``signoff/pending`` lists every row that is not met and every part that is not built yet. The rows of
the model, the logic bench and the flow have no bench yet, and the layout, its extracted tone runs
and the four planted faults are not built.

colqdac datasheet
=================

colqdac is the I+ half of a resistive charge DAC for a 2.4 GHz transmitter on IHP SG13G2. Each
64 MS/s sample connects ``code`` binary-weighted rppd units from BB to VREFH (sign high) or VREFL
(sign low), so BB follows the exponential of that conductance, the load and C_BB for one period.
The codes come from ``colqdac.codes``, which solves the conductance equation of "Charge-Based CMOS
Digital RF Transmitters", section 4.2.2, for each sample, with the array's own capacitance, the
charge of the units that switch and the references' source resistance taken from block simulations.
At start-up the sequencer trims C_BB until the time constant at code 64 with the load is 64.44 ns,
which is R_u·C_BB = 5.556 us.

The conductance array, the C_BB bank and the driver are drawn (``layout/core.py``), and every
figure of the whole block below comes from ngspice 45 with the kit's models on their extracted
netlists (capacitance only), with the reset switch, threshold tap and comparator as schematics and
estimated links between those and the drawn blocks. signoff prints such rows as "met on the
schematic" because part of the circuit still is a schematic; the array, bank and driver in them are
extracted all the same, and the rows of the drawn blocks' own configurations run on their extracted
layouts alone. Records too long for a transient, such as the calibration over a thousand mismatch draws,
come from the model of errors and noise (``doc/model.rst``), whose parameters come from block
simulations of the same netlists at each corner. Every figure below says which of the three it
comes from.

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
     - 64 MHz sample clock; the driver retimes D, SGN, RSTI and STBI on the rising edge, and
       qdac_seq works on the falling edge
   * - RSTN
     - in
     - asynchronous reset of the driver, low active: every unit off (gp high, gn low), RSTI's and
       STBI's retimed copies low; in the product it is the sequencer's rst_n. It must stay low for
       the time in the operating conditions after VREFH and VREFL come up; a search started sooner
       fails: TAP is still low, so every trial keeps its bit and R·C lands far above the target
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
   * - ``qdac_array`` (drawn)
     - 255 units and a dummy unit in 16 rows of one bit, mirrored about the centre, inside a ring of
       dummy rppd bodies; a unit is a 1.4/0.13 um PMOS to VREFH, a 0.95/0.13 um NMOS to VREFL and one
       folded rppd (w 0.5 um, 15 strips of 13.655 um, b = 14) to BB, 111 kOhm at tt
   * - ``qdac_driver`` (drawn)
     - eleven static master-slave flops cleared by RSTN on one clock spine; for each bit a fixed
       buffer, NOR3/NAND3 break-before-make and one last inverter per gate line, every stage tuned on
       the drawn driver and array so that each gate edge spreads by at most 17 ps over the bits; dummy
       gates on the lines of bits 0 to 3, which share the array's row 8 and couple 22 to 39 fF to each
       other
   * - ``cbb_bank`` (drawn)
     - 8 x 8 tiles of 1 pF cap_cmim, 33 fixed and steps of 1, 2, 4, 8 and 16 in point symmetry;
       NMOS bottom-plate switches and PMOS keepers that tie an off step's bottom plate to BB, in a
       strip on the east side
   * - ``cbb_reset``
     - 88/0.13 um NMOS to VREFL, 17.6 Ohm at ss_cold
   * - ``thr_tap``
     - two rppd of 2 um width, 111 kOhm, ratio 0.5382 (TAP 0.6267 V), 18 pF decap
   * - ``strongarm``
     - StrongARM latch with a 120/0.83 um input pair and a 24/0.35 um latch, self-timed reset, NOR SR
       output latch, no static current
   * - ``qdac_seq`` (``rtl/``)
     - five-trial successive-approximation search on the falling edge of CLK, done 43.5 samples
       (0.68 us) after reset release, then code_in and sign_in pass through; 189 cells and
       2529 um² of sg13g2_stdcell in the stock OpenROAD flow (``doc/sequencer.rst``, ``doc/flow.rst``)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 1.08 to 1.32 V, 1.2 V typical
   * - temperature
     - -20 to 85 °C
   * - VREFH, VREFL
     - 0.95 V and 0.25 V, each through 10 Ohm in the benches (20 Ohm or less)
   * - CLK
     - 64 MHz, from the bench through 1 kOhm with 100 ps edges
   * - load on BB
     - 5 kOhm rppd to 0.6 V with 200 fF
   * - R·C of the untrimmed core
     - within ±25% of nominal, which the 5-bit bank covers
   * - RSTN (rst_n) low after VREFH and VREFL reach their levels
     - at least 4 us (256 samples), so that TAP is within 1 mV, under a quarter of one trim step, of
       its level when the search starts. TAP follows the references with the time constant of the
       tap's two legs in parallel with its 18 pF decap: 0.60 us at ss_cold, the slowest of the three
       corners, where TAP comes within 1 mV 3.86 us after the references arrive. Schematic of thr_tap
       with its 20 fF wire, references stepped from 0 V in 10 ns through 10 Ohm each:
       ``signoff sim signoff/colqdac.toml tap_start --corner ss_cold`` (``make tap-start``)

The sign-off corners are tt (1.2 V, 27 °C, typical passives), ss_cold (ss, 1.08 V, -20 °C, rppd and
cmim wcs) and ff_hot (ff, 1.32 V, 85 °C, bcs), with five fixed mismatch seeds at tt. Crossings of
these ranges are run outside CI (``doc/crossed.rst``).

Abbreviations used in the netlists and documents:

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - cbb
     - the baseband capacitor C_BB and its trim bank
   * - thr
     - threshold (the tap that the comparator compares BB with)
   * - gp, gn
     - gate lines of a bit's PMOS switches (to VREFH, on when low) and NMOS switches (to VREFL)
   * - sw_rRRcCC
     - switch node of the unit in row RR and column CC of the array
   * - RSTI, STBI
     - reset and strobe inputs of the driver, retimed into RST and STB
   * - C_a
     - capacitance that an off unit's switch end hangs on BB
   * - DNL
     - differential nonlinearity of the charge per sample, in LSB of the mean step
   * - C_on, C_off, Q_inject
     - charge that a unit misses in its first sample as it turns on, and still delivers as it turns
       off, per volt from its reference, and the part of the latter that does not scale with it
   * - R_src
     - source resistance of a reference as the array sees it
   * - TAP
     - the threshold tap's output, which the comparator compares BB with
   * - IM3
     - third-order intermodulation of two tones (2 f1 - f2 and 2 f2 - f1)
   * - ORFS
     - OpenROAD flow scripts, the kit's stock digital flow in ``$FLOW_HOME``

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Checks
   * - ``qdac_array``
     - 16 x 16 units of 11.0 x 24.4 um with the dummy ring and straps
     - 0.094 mm² (limit 0.1)
     - DRC clean, LVS match of 768 devices and 21 ports
   * - ``cbb_bank``
     - 8 x 8 tiles at 27.6 um pitch and the switch strip
     - 0.054 mm² (limit 0.06)
     - DRC clean, LVS match
   * - ``qdac_driver``
     - eleven slices at a 16 um pitch west of the array's straps, 66.8 x 171.7 um with its output runs
     - 0.015 mm²
     - DRC clean, LVS match

In the array, each row carries only its own bit's gp and gn lines, joined on Metal3 straps on the west
side. Each row's Metal2 BB line runs east to a via stack onto the BB spine, a TopMetal1 strap 8 um
wide over the east column of the ring (0.82 Ohm from the first row to the last). The spine forms the
array's east edge, and the bank's BB strap, 6 um of TopMetal1 joined to the top plates, forms the
bank's west edge, so the two join along the bank's whole height when the blocks abut (``make bb-join``).
No gate line or switch node runs over an rppd body or the BB spine, which ``layout/qdac_array.py``
checks on its own shapes. The ring's bodies carry no resistor recognition layer, so they are no
devices, and each is tied to VSS through one contact head, so none is a floating net. In the bank, the
outer ring of tiles is fixed, so every trim tile has the same neighbours.

The driver sits west of the array's straps, one slice for each bit, the sign, RSTI and STBI, at a
16 um pitch, with every bit's slice inside the vertical extent of its own gp and gn straps. Its
script, ``layout/qdac_driver.py``, reads every device size from ``spice/qdac_driver.spice``, so the
schematic is the one source of sizes and LVS follows any change to it. Each gate line leaves its
slice on Metal2 and runs east on Metal4 to a via onto its own strap. The flops sit at the west end of
their slices and take the clock from one Metal4 spine between the supply straps.

.. image:: qdac_array.png

.. image:: qdac_driver.png

.. image:: cbb_bank.png

Results
-------

The tables below are generated by ``make results`` from the ``make check`` run of commit 14ba104
on a clean clone, and the last column says where each figure comes from. The whole block ran at tt,
ss_cold and ff_hot and on five fixed mismatch seeds at tt, with the extracted array, bank and
driver; the array's DNL ran on 30 seeds and the comparator's offset on 30. Every row is met but
model_hd3, which is open, and the flow's three, which that run did not measure (below). The
sequencer's bench and reset test are logic simulations, its flow rows come from the standard-cell
layout, and the model's rows from the model with block figures of each corner (model_hd3 against a
transistor tone at tt).

In short: the image is -59.2 dBc at worst (ss_cold) and HD3 -61.5 dBc (ff_hot), -72.8 dBc at tt,
which also meets the stretch row of -55 dBc after extraction. The noise at 20 MHz is -168.3 dBc/Hz
at worst (an estimate from .noise). The power at tt, the sum of each source's power as a
magnitude, is 161.3 uW: VDD delivers 85.5 uW, VREFH delivers 60.1 uW and VREFL sinks 15.7 uW (its
figure power_vrefl_uw is negative), which the reference generator must absorb. The calibration leaves +0.67 to +1.34% of R·C error over the corners and +0.56 to
+0.79% over the five seeds, from -6.7 to +33.6% before the trim, and done rises 0.68 us after reset
release. With the calibrated trim the tone gives -59.3 dBc of image and -64.5
dBc of HD3 at worst. The model's HD3 is 5.2 dB from the transistors' at tt, over the row's 3 dB
(open in ``signoff/pending``), and its calibration over 200 draws at each corner stays within 3.04%
(ss_cold). The logic bench finds no failure and the reset test no unknown output. The flow rows
were not measured in that run: the flow stopped under the outer make's -j, which the flow bench no
longer hands on, and the flow run alone (``python3 -m colqdac.flow`` at commit a896374) routes the
sequencer with no violation and 4.90 ns of setup and 0.18 ns of hold slack.

.. include:: results.rst

Block figures
-------------

Figures of the blocks on their own, each from the named run at tt unless a corner is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run (netlist)
   * - unit resistance to VREFH, to VREFL, mean
     - 111.47, 110.60, 111.03 kOhm
     - ``signoff sim signoff/qdac_array.toml unit --corner tt`` (extracted)
   * - switch on-resistance, PMOS and NMOS
     - 2.15 and 1.28 kOhm (2.45 and 2.45 kOhm at ss_cold, limit 2.5)
     - same
   * - C_a, and C on BB with every unit off
     - 12.58 fF, 6.23 pF
     - same
   * - gate-line loads gp/gn, bits 0 to 7
     - 50/41, 68/67, 84/83, 60/81, 38/40, 82/87, 165/176, 329/350 fF
     - same
   * - array DNL, worst of 30 seeds
     - 0.30 LSB (bit 7 to VREFL), LSB 46.5 fC to VREFH and 47.9 fC to VREFL
     - ``make check``, row array_dnl (extracted)
   * - gate edges after the clock, bits 0 to 7, PMOS on from off
     - 1170, 1172, 1170, 1171, 1173, 1172, 1175, 1172 ps
     - ``signoff sim signoff/qdac_driver.toml edges --corner tt`` (extracted driver and array)
   * - gate edges, NMOS on across a sign change
     - 1449, 1449, 1448, 1452, 1449, 1450, 1448, 1449 ps
     - same
   * - bank C at trim 0 and 31, span (tt, ss_cold, ff_hot)
     - 33.80 and 64.34 pF, 1.903; 37.08 and 70.70 pF, 1.907; 30.52 and 57.97 pF, 1.899
     - ``make check``, bench bank (extracted)
   * - bank steps 0 to 4 at tt
     - 1.001, 2.016, 4.002, 8.070, 15.994 pF, DNL 0.095 LSB
     - same
   * - off bottom plate from BB, worst over VREFL to VREFH
     - 61 mV at tt, 11 mV at ss_cold, 120 mV at ff_hot (limit 250)
     - same, row bank_plate
   * - comparator offset at nominal (tt, ss_cold, ff_hot)
     - -2.52, -1.77, -3.33 mV
     - ``make check``, bench offset (schematic)
   * - comparator offset sigma, 30 seeds
     - 0.698 mV
     - same, row offset_sigma
   * - decision on 1 mV, STB to OUT (tt, ss_cold, ff_hot)
     - 0.93, 1.50, 0.73 ns
     - same
   * - comparator input on BB, 0.25 to 0.95 V
     - 199 to 180 fF
     - same
   * - TAP change at the next strobe
     - 0.025 mV at worst
     - same, row kickback
   * - generator's block parameters (G_load/G_u, C_a/C_BB, C_off, C_on, R_src)
     - 22.55, 2.54e-4, 17.0 fF, 7.4 fF to VREFH and 5.7 fF to VREFL, 10.2 Ohm
     - ``make block-params`` (extracted array and bank), ``colqdac/block_params.toml``

The calibration, the tap ratio and the HD3 of the tone against the R·C error are in
``doc/calibration.rst``, and each block's shortest bench at the crossed corners (ss at 85 °C, ff at
1.08 V and at -20 °C, typical transistors with the passives' extremes) is in ``doc/crossed.rst``:
every row held there, and the thinnest is the comparator's offset sigma, 0.98 mV at ff, 85 °C and
1.08 V against 1 mV.

Model of errors and noise
-------------------------

``doc/model.rst`` describes the model and holds its tables. Its parameters come from the
``modelparams`` bench at tt, ss_cold and ff_hot (``make model-params``, recorded in
``colqdac/model_params/``), and its long records from ``make model-records``, both at commit
7a2165e, with the old driver. In CI the ``model`` bench measures the parameters again at each
corner, and at tt runs a transistor tone with the same codes and trim: with the drawn driver the
model gives -67.6 dBc of HD3 against -72.8 dBc on transistors, 5.2 dB apart, over the 3 dB of row
model_hd3, which stays open (``doc/failures.rst``). With the old driver the two were 2.3 dB apart,
and the model lay within 2.3 dB of HD3 of the five points of the transistor sweep in R·C error
(``make hd3-sweep``, extracted array and bank). Its image, about -66 dBc, is 7 dB better than the
transistors', because
it leaves out what sets the image on transistors (the code-dependent edge timing within a sample
and the charge the driver couples into BB).

.. image:: model_sweep.png

Over 1000 draws at each corner, with R·C spread over ±25% and every unit's conductance and the
comparator's offset drawn, every residual lies within ±4% (-2.94 to +2.49%), and 97.1, 70.4 and
91.7% lie within ±1.5% at tt, ss_cold and ff_hot. The calibrated tone's HD3 is -54.0 dBc at worst
over the 3000 draws, and -60.5 to -63.3 dBc in the median of each corner. The model's residual is
the .ac time constant's error. The cal bench's three-point measure of a transient reads about 0.6%
higher at the same trim (+0.56% at tt against the model's -0.01%).

.. image:: model_residual.png

With two tones of 0.15 V at 1.516 and 1.984 MHz the model gives IM3 of -66.1 and -63.0 dBc. Out of
band, from 5 to 32 MHz, the floor is set by the 8-bit quantization of the codes, -130 to -134.5 dBc/Hz
in the median of each band with the harmonics left out, while the thermal noise of the conductance
on C_BB is -163 to -173 dBc/Hz. The specification's noise row (-148 dBc/Hz at 20 MHz) is for thermal
noise, which the noise bench meets with about 20 dB to spare. Quantization is not part of that row.

.. image:: model_twotone.png

.. image:: model_floor.png

Sequencer
---------

``doc/sequencer.rst`` describes qdac_seq and its benches, ``doc/flow.rst`` its flow. The ``logic``
bench runs the RTL in Icarus around an analog model of the trial with the recorded tt parameters:
113 searches over ±25% of R·C and ±3 sigma of offset, eight of them reset in the middle, with no
failed check, and the Icarus reset test leaves no output unknown. The stock OpenROAD flow on
sg13g2_stdcell routes the sequencer with no violation, and with a 5% derate keeps 4.90 ns of setup
and 0.18 ns of hold slack over the slow and fast corners. The co-simulation's output delay is a
token 10 ps, and the cal and caltone rows hold at every corner with it (below).

CPU time
--------

``doc/cpu.rst`` measures where a whole-block transient's time goes (``make profile``) and records
each lever with its runs before and after. With the drawn driver the tone at tt takes 1402 s of CPU
(18733 timepoints, under perf), caltone 1567 s (22199) and cal 302 s (4960), each run with a core to
itself, against budgets of 250 s for the tone and 350 s for caltone. In the ``make check`` run of
commit 14ba104 on a clean clone, where runs share the cores, the tone's eight runs took 1218 to 1294
s of CPU each and caltone's 1330 to 1379 s, and the whole ``.ci/run`` took 91.4 minutes of wall time
on eight cores, against a budget of 30. ``ci_time`` stays in ``signoff/pending`` with those figures.

Open items
----------

``signoff/pending`` lists every row that is not met and every part that is not built yet. Every row
of the whole block and of the drawn array, bank and driver is met but model_hd3, 5.2 dB against its
3 dB at tt since the 1 GOhm shunt came back (``doc/failures.rst``). Open are the comparator, the
threshold tap and the reset switch, which are schematics, and the macro with its views; the
calibration's offset null, the mark across corners, the bank's centring, the source resistance's
range, the model's switching terms and the modes; the planted keeper fault, a listed miss of the
tone from idle that row bank_plate of the bank catches instead; row model_hd3; and CI's time.

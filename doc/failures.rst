Design failures
===============

Each entry is a failure met while building the first cut on transistors, with its cause and the fix.
Runs are schematic simulations unless an entry names the extracted layout.

Driver from standard-cell flops was too slow to simulate
--------------------------------------------------------

The first ``qdac_driver`` used eleven ``sg13g2_dfrbp_1`` flops and standard-cell gates, about 520
MOSFETs. A 100 ns slice of the driver alone took 16 to 42 s, and a whole tone run did not reach
1.1 us in 11 minutes. Every PSP instance is evaluated at every Newton iteration, so the transient's
cost grows with the device count. The driver was rewritten with ten-transistor C2MOS flops and its
own NOR3/NAND3 break-before-make stages, about 250 MOSFETs, and the tone run at tt now takes about
10 minutes of CPU.

Thirteen-segment threshold string stalled the transient
-------------------------------------------------------

``thr_tap`` was first a string of thirteen rppd segments. The tone transient stopped with
"timestep too small" at an inner node of the string, and each rppd instance added its own internal
nodes to every Newton iteration (the string cost about 50% more time per step). The string is now two
rppd of equal width whose lengths set the ratio, which tracks across corners to 0.0004%.

Mid-supply keepers on the off trim steps could not meet their own limits
-------------------------------------------------------------------------

To keep an off step's bottom plate from leaking to 0 V during a long idle, keepers to mid-supply were
tried. The 16 pF step's switch leaks 40 nA at ff_hot, so a keeper ten times stronger behaves like a
resistor that adds more than 1 uS to BB. ``cbb_bank`` instead ties an off step's bottom plate to BB
through a PMOS that is off while the step is on. The plate then follows BB and stays between the
references, and the off step loads BB only with its switch's drain capacitance.

Comparator decisions on 1 mV came out wrong with the default integration
------------------------------------------------------------------------

With ngspice's default trapezoidal integration and reltol, the StrongARM returned the wrong sign for
constant inputs of +1 mV and -1 mV, and one result held over several strobes. With gear at reltol
1e-4 it resolves +-0.3 mV correctly. The ``cal`` bench therefore integrates with gear at reltol 1e-4.
The output latch was also moved behind two equal inverters, so that both latch nodes see the same load
whatever the stored state. The resized comparator of this design decides
correctly at the default settings: its offset comes out within 0.06 mV of the gear result at every
corner, and 0.694 against 0.698 mV sigma over 30 seeds. Gear at 1e-4 over the one transient of
``caltone`` did not finish within signoff's 30 minutes on the extracted core, so ``cal`` and
``caltone`` now run at the default settings, and the cal figures agree with the gear run's to
0.002% at tt.

Digital nodes of the co-simulation shared names with analog pins
----------------------------------------------------------------

The first ``cal`` bench named the sequencer's digital nodes clk, cmp and t0 to t4, the same names (in
SPICE, which ignores case) as the analog pins CLK, CMP and T0 to T4. The bridges then drove their own
inputs, and the sequencer never started. Every digital node now has a name of its own.

TAP at the first ratio sat on the target point
----------------------------------------------

With the first cut's ratio 0.5386, a cal trial at tt put TAP within 0.1 mV of BB at the strobe for the
target time constant, so the search returned a trim between one step low and on target, where it must
land within half a step either way. The trial gave 4.5 mV of BB per trim step, and the ratio was
moved to 0.5354, which puts TAP half a step below the target point.

Comparator output latch left half way at the operating point
------------------------------------------------------------

After the output latch was buffered, the operating point of the tone bench could leave the latch's
two NOR gates half way. The transient then stopped at 8 ns on "timestep too small". The benches now
give ngspice a ``.nodeset`` for the latch (CMP low), which is a starting guess and not a constraint.

Operating point of the cal bench did not converge at ss_cold
------------------------------------------------------------

The slave and master nodes of the C2MOS flops float while their clocked inverter is off, so at DC
they have no path but gmin. At ss_cold, with the co-simulated sequencer, gmin and source stepping both
failed. A shunt on every node (``rshunt``) gives those nodes a DC path. At 1 TOhm two of the five
mismatch samples of the tone still failed their operating point; at 1 GOhm every operating point of
the benches converges without stepping, and the shunt leaves the figures alone (1 nS against the
1.3 mS at BB, a 2 us time constant on a 2 fF flop node that holds for 8 ns). The static driver has
no floating node, and with the shunt removed the whole block's benches at tt converged. At ss_cold
the tone's trim search, which holds the core alone with static gate lines and no driver, then
repeated gmin stepping for over 15 minutes without finishing its first operating point, so the
flops were not the only cause. The whole block's configuration keeps the 1 GOhm shunt for that
case; the driver's own configuration runs without it. With the drawn driver the shunt does move
the figures a little: at tt the tone's HD3 reads -72.8 dBc with it against -70.4 dBc without, and
rc_error 0.67% against 0.76% (the CI run and the runs of ``doc/cpu.rst``), far inside their limits.

Strobe lost to a hold race between the sequencer and the driver
-----------------------------------------------------------------

In the cal bench the sequencer's outputs first changed 10 ps after the clock edge. The driver's flops
close their master stage two inverter delays after the edge, up to about 150 ps at ss_cold, so a
one-sample strobe was captured as its following 0 and never reached the comparator. The search then
cleared every bit and returned trim 0, an R*C error of -7.5% at ss_cold. A modelled 300 ps
clock-to-output mended the run, and the same run returned trim 3 with -0.28%, but nothing checked that
the logic would keep it. The sequencer now changes its outputs on the falling edge, half a sample away
from the driver's rising edge on either side, so no delay of its own is needed.

HD3 lowest 2% away from the calibration target
----------------------------------------------

With the first cut's code generator, the tone at tt gave HD3 of -55.1 dBc with the searched trim
(-0.3% R·C error) and -71.7 dBc one trim step higher (+1.7%), so the circuit behaved as if its
product were 2% away from the one the generator assumed (``doc/calibration.rst``). The ``switching``
deck, which holds BB at 0.4, 0.6 and 0.8 V and integrates the charge of whole samples, showed why. A
unit that turns off still delivers about 16.8 fF times its swing plus 0.7 fC, not the 12.1 fF of C_a
alone, because its switch opens about 0.5 ns after the clock edge and the gate edge injects charge.
A unit that turns on misses about 0.9 ns of its first sample (8 fF times its swing), and the
references' 10 Ohm source compress large codes by about 1%. ``colqdac.blockparams`` now takes these
terms from the deck and the generator carries them, and the calibration target and the generator's
C_BB(64) come from the same time constant. With the same trims, HD3 is -66.1 dBc at -0.3% and -59.8
and -53.7 dBc one step either side.

Control variables named like the vectors of an analysis
--------------------------------------------------------

In the first ``switching`` deck a control variable called ``vrefh`` was read after a transient, whose
plot holds the node voltage ``vrefh`` as a vector of every time point, so each figure came out as a
vector. The bank bench met the same with ``frequency`` after ``.ac``. The decks now read the source
values directly (``@vvrefh[dc]``) or use names that no node or analysis vector uses
(``tone_frequency``). Two relatives of this trap cost time in the offset bench: ``let x = a > b`` is
read as output redirection (``gt`` is the operator), and vectors made after an analysis belong to its
plot and vanish with ``destroy all``, so vectors that must last are made in the const plot first.

Comparator offset of 5.8 mV sigma
---------------------------------

The first cut's StrongARM (4/3.5 um pair, 1/0.13 um latch) showed 5.78 mV of offset sigma over 30
seeds on the new ``offset`` bench, against a budget of 1 mV. Its latch NMOS reached the input at
0.35 mV per mV of their own threshold mismatch. The pair was made 120/0.83 um (about 100 um² each),
which keeps it near weak inversion with enough gain over a 24/0.35 um latch, and sigma is now 0.70 mV.

Kickback of the large pair held over a sample
---------------------------------------------

With the large pair, each decision pulls about 320 fC out of TAP, and with a strobe one sample long
the pair held that charge until the strobe fell while TAP's 27.6 kOhm string drained part of it. TAP
was then 0.41 mV off at the next strobe at tt and 0.61 mV at ff_hot, against 0.2 mV. A self-timed
reset now precharges the latch as soon as it has decided, so the charge returns within 2 ns and TAP
is 0.02 mV off. A first version took the decision flag from NOR(setp, resetp) and fired before the
latch had split, because both outputs sag to about 0.5 V together, so the flag now compares the two
outputs with each other.

Array DNL of 1 LSB from gate lines of unequal RC
------------------------------------------------

On the extracted array, the array bench gave 0.81 to 1.02 LSB of DNL over 30 seeds, with the bit 7
transition the worst. The driver's last stages had been scaled by guess (1.5 to 14), so the extracted
gate lines (40 to 350 fF) switched with RC products a factor of three apart, and a bit's units turned
on and off at other points of their edges than the lower bits'. The last stages are now scaled to
each line's extracted load (one unit of scale for each 17 fF), and the worst DNL over the same seeds
is 0.30 LSB. Making the pre-stages follow the same scale loaded the flops and moved bit 7's turn-on
by up to 0.3 ns, so they were left unchanged; the static driver that followed holds its
bit-to-bit skew to the driver's own rows (driver_skew, driver_dnl).

The kit's PCell library shares its temporary files between processes
--------------------------------------------------------------------

Three layout builds started together failed with a missing ``SVaricap_code.py``. On import, the
kit's PCell library writes each preprocessed module to the temporary folder under a fixed name and
deletes it afterwards, so two scripts that load the library at once delete each other's files.
``layout/kit.py`` now gives the library a temporary folder of its own for each process, and six
builds in parallel pass.

Keeper fault not seen by the tone from idle
-------------------------------------------

The keeper of the trim bank was planted out of the schematic and layout to be caught by the rows
image_from_idle and hd3_from_idle at ff_hot, but the tone from idle still gave -60.1 dBc of image and
-60.0 dBc of HD3 without it on the schematic bank, and -59.5 and -61.6 dBc on the extracted array and
bank (-59.6 and -60.2 dBc with the keepers). The off bottom plates idle at 0 V and reach -0.24 V at the first trough,
and their junctions then pump them back up, so the record after the warm-up sees only -0.16 V and
no distortion. The keeper's own job is measured instead: row bank_plate of ``signoff/cbb_bank.toml``
holds the offset of an off plate from BB with BB anywhere from VREFL to VREFH (119.5 mV worst at
ff_hot against 250 mV), and the fault gives 950 mV there. The first cut's comment had the keeper
holding the plate within 15 mV at VREFL, a figure taken with BB at 0.6 V, where the keeper is on.

First drawing of the array failed DRC
-------------------------------------

The dummy ring's bare poly bodies failed Sal.c, the 0.12 um² source pads failed M2.d and straps one
row long failed M3.d. The dummies now carry SalBlock and pSD 0.2 um around the body, the pads and VSS
landings are larger, and straps are at least 0.6 um long.

Gate lines side by side doubled bit 7's load
--------------------------------------------

With gp and gn on adjacent tracks, 353 fF of bit 7's 611 fF line load was coupling between the two
lines of one bit, which switch in opposite directions. The tracks are now four apart and the west
straps at 1.2 um pitch, and bit 7's lines carry 329 and 350 fF.

Default solver on the extracted netlists
----------------------------------------

The extracted array adds 4,478 coupling capacitors, and the default sparse solver then spent 121 s
of a 151 s array run in factorisation. KLU brought that run to 18 s. The tone at tt on the extracted
core took 744 s of CPU with the default solver and 630 s with KLU, with the same figures to six
digits, so every transient of the whole block uses KLU. The decks of the core alone keep the default,
because KLU breaks .noise.

Model's HD3 null 0.6% of R·C away from the transistors'
--------------------------------------------------------

The first model took C_on and C_off of every unit from bit 6, where the switching deck measures
them. At tt its HD3 at the searched trim was -72.4 dBc against -67.4 dBc on transistors (5.0 dB,
over the 3 dB of row model_hd3), and its sweep against R·C error was lowest near -0.1% where the
transistors' lies near +0.5% (``colqdac.records sweep`` on the tt parameters of ``modelparams``).
The driver's gate edges differ from bit to bit (bit 7's PMOS turns on 86 ps after bit 6's and bit
0's 122 ps before it, at tt), so a large code delivers a little less
charge in its first sample than C_on alone says. The model now adds g·d_b to C_on and C_off for each
bit, with d_b from the edges deck in ``modelparams``, and the sweep at tt agrees with the five
transistor points to 2.3 dB.

BB spine on Metal2
------------------

The first drawing joined the rows' BB lines on a Metal2 spine 1 um wide and 32 Ohm end to end. A mesh
solve put the DNL at the 127 to 128 carry at +0.69 LSB with BB taken from one end, and the
capacitance-only extraction of CI can't show it. The spine is now TopMetal1, 8 um wide over the east
column of the ring (0.82 Ohm across the rows), with a via stack from every row's BB line. It forms
the array's east edge, and the bank's 6 um TopMetal1 strap forms the bank's west edge, so the two join
along the bank's height when the blocks abut. ``make array-rc`` records the DNL on the array extracted
with wire resistance in ``doc/array_rc.rst``: 0.301 LSB at worst against 0.216 LSB with capacitance
only, at tt. A DC solve of the extracted BB network puts the BB wiring's own share at 0.018 LSB, so
most of that change comes from the resistance of the other nets (references and gate lines), which
is not attributed yet.

Ring bodies were floating nets
------------------------------

The ring's dummy bodies were bare poly without heads, so Magic extracted each as a net of its own,
which signoff holds with a 1e15 Ohm resistor. The extracted array had 68 such ring nets beside the
256 bodies of the units. Each ring body is now a copy of the unit's rppd without its resistor layers,
and one of its contact heads is joined to a VSS rail by Metal1 (the rows' rails run east under the
ring, and the north row of the ring has a rail of its own). The extracted array went from 601 nets and
4,478 capacitors to 533 nets and 4,141 capacitors, and its figures are in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - floating ring
     - ring on VSS
   * - array_dnl at tt, no mismatch
     - 0.2150 LSB
     - 0.2159 LSB
   * - array_dnl, worst of 30 seeds
     - 0.3002 LSB (seed 28)
     - 0.3028 LSB (seed 28)
   * - CPU of one array run at tt, four runs side by side
     - 47.6 to 50.8 s (mean 49.4 s)
     - 49.0 to 52.1 s (mean 50.1 s)

The DNL moved by +0.0009 LSB at tt and by -0.002 to +0.006 LSB across the seeds, well inside the
0.015 LSB that the bench's reltol of 1e-4 allows. The CPU time is unchanged within its run-to-run
spread, so the 68 nets were not where the array run spends its time.

LVS of the abutted array and bank found VDD open
------------------------------------------------

The first LVS of the abutted pair (``make bb-join``) reported the port VDD open, because each block
labels its own VDD and nothing inside the pair joins them. The macro routes VDD to both blocks, so the
pair's configuration (``layout/checks/bb_join.toml``) lists VDD as joined by the level above. BB is not
listed there, so the LVS match shows that the two straps form one net.

Bad input gave figures instead of errors
----------------------------------------

Three kinds of bad input ran to the end and printed figures. A tone of 1.8 MHz, 7.2 periods in the
record, read as HD3 -33.8 dBc, because its energy leaked into the neighbouring bins and the spectrum
only looked at the bins of a 1.75 MHz tone. A time constant ten times too long made the generator clip
287 of 307 codes at 255 and exit 0. A misspelt ``--at trim_stpe=1`` reached the tone as
SIGNOFF_TRIM_STPE, which nothing read, so the run went on at the searched trim. Now the spectrum
refuses a record in which more than 0.1% of the fundamental's energy lies outside the tone's own bins
(its harmonics up to the ninth, their images about every multiple of F_S, and those multiples), the
generator refuses any sample that needs more than 255.5 units and names it, and the tone refuses a
SIGNOFF_ variable that is neither signoff's own, a corner parameter nor trim_step before the search
deck runs.

Slave reset shorted to the RST output
-------------------------------------

The first static driver named the slaves' reset ``rst`` inside ``qdac_driver``, and each slice its
buffer outputs ``q`` and ``qn`` beside its port ``Q``. SPICE ignores case, so the slave reset was the
RST output and every flop's Q stayed near 0.08 V. The nets are now ``clear``, ``qbuf`` and
``qbuf_n``.

Narrow NOR3 and NAND3 devices ran ahead
---------------------------------------

With NOR3 and NAND3 sized at 0.08 to 0.14 of the last inverter, bits 0 and 4 got 0.16 to 0.17 um
devices. The kit's lv devices carry 13% (0.2 um) to 40% (0.15 um) more current per um than at
0.3 um, so those two slices switched 15 to 30 ps ahead of the others, more at ss_cold than at tt.
Every NOR3 and NAND3 device is now at least 0.3 um, by ratios to the last inverter rather than a
clamp, so the stages stay proportional.

Finger counts that followed the width
-------------------------------------

The last inverters first took ng from their width (a new pair of fingers every 2.4 um). A tuning
step that moved bit 2's PMOS across 2.4 um changed its finger width from 0.8 to 2.1 um and its edge
by 25 ps, and the next step overshot. ng is now fixed for each slice.

Break-before-make read the shape of the gp line
-----------------------------------------------

NMOS on across a sign change spread 57 ps at ss_cold after the other three edges were within 23 ps.
NAND3 turns gn on once gp has risen, and the time from gp at VDD/2 to the NAND3 output ran from
151 ps on bit 0's line, mostly wiring, to 114 ps on bit 7's, mostly PMOS gates that let go above
the switch threshold (tt; 270 and 189 ps at ss_cold). A NAND3 with 0.5 of the last inverter's
width in its NMOS, against 0.12 before, follows gp sooner and halved that spread, and the slices were
then tuned on tt and ss_cold together.

Low bits sized for quiet neighbours moved charge between codes
--------------------------------------------------------------

Sized for the extracted loads with their neighbours static, the lines of bits 0 to 3 met 20 ps of
skew, but the driver bench gave 0.68 LSB of DNL at ss_cold. In the codes 2^b - 1 these lines switch
together and see little of their 22 to 39 fF of mutual coupling, so they crossed from VREFH to VREFL
60 to 130 ps before a bit that switches alone, and a code of 63 carried about 1 LSB more VREFL
charge than 63 units should. The slices of bits 0 to 3 are now sized for the lines switching
together, as the edges bench runs them.

Light dummies left code 8 exposed
---------------------------------

Sized for the lines switching together, with 15 fF dummies, the DNL at codes 7 to 8 reached 0.76 LSB
at ss_cold. Bit 3 then switches alone, its edges kick the static lines of bits 0 to 2 by a few
hundred millivolts, and their small drivers hold them only slowly. Dummies of 38 fF (in the line's
off state) with drivers scaled to match brought it to 0.26 LSB.

Charge integrator parked at hundreds of volts
---------------------------------------------

The driver bench integrates BB's current on 10 pF with 1 TOhm across it, like the array bench. Its
operating point put the leakage into BB across that resistor: 45 V at tt and 1600 V at ff_hot. At
reltol 1e-4 the node then resolved no better than 4 mV, about 1 LSB of charge, and the ff_hot DNL
came out in steps of 0.08 LSB. The integrator now starts from 0 V (``.ic``).

Edges at the default tolerance
------------------------------

With 0.1 ns steps at the default reltol the gate edges came out up to 40 ps later than with 20 ps
steps, and the spread by up to 14 ps different. At reltol 1e-4 and 0.1 ns they agree with the
20 ps run within 2 ps at half its CPU, so the edges and driver benches run that way.

Driver stubs met end to end across the channel
----------------------------------------------

``layout/qdac_driver.py`` routes each slice in a channel of two parts, NMOS stubs up to the lower
tracks and PMOS stubs down to the upper ones. Where an NMOS and a PMOS terminal of different nets share
a column, their stubs end on the two tracks next to the middle of the channel. Each end carries its
Via1 with the 0.05 um end enclosure (V1.c1), so at a track pitch of 0.46 um the two ends came
0.17 um apart and failed M1.b. The parts are now 0.1 um further apart than the pitch.

Driver fingers under the kit's minimum
--------------------------------------

A draft of the driver's schematic sized bit 7's dummy gates as a rounded share of the other bits'
widths plus 0.15 um, and the rounding came out at -0.01 um, so the PCell drew an Activ 0.14 um wide
and DRC failed Act.a. The layout script now stops on any finger under 0.15 um by 0.13 um and names
the device, before anything is drawn.

Driver schematic that LVS could not read
----------------------------------------

With the drawn driver named in ``signoff/qdac_driver.toml``, LVS and ``signoff extract`` stopped on
``cannot work out the size {nint(...)}``. signoff works out device sizes itself and knows ``int``,
``floor``, ``ceil``, ``min``, ``max``, ``abs``, ``pow`` and ``sqrt``, but not ngspice's ``nint``.
With each ``nint(x)`` written as ``floor(x+0.5)`` in a copy of the schematic (the same 446
devices and sizes), DRC and LVS pass.

Drawn driver at the schematic's sizes
-------------------------------------

The first drawing of the static driver took every size from the schematic, which had been tuned
against estimated loads. Its extraction added 7 to 23 fF of wire to every gate line, 201 fF to the
clock spine (30 fF assumed) and 85 fF to the sign spine, and up to 10 fF to each slice's NOR3 and
NAND3 outputs, against 3 to 4 fF of last-stage gates in a light bit. The light bits then switched
last, skew came out at 241 ps at tt and 416 ps at ss_cold (PMOS on from off), and driver_dnl at
0.59 to 1.86 LSB. The clock and sign drivers were made two to four times stronger, every slice now
gives its NOR3 and NAND3 widths explicitly, and the slices were tuned on the extracted driver and
array at all three corners.

Tuning each stage toward bit 7
------------------------------

The first retuning set each NOR3 or NAND3 to the delay of bit 7's, and each last stage to make up
the rest of bit 7's edge. After two passes the skew was 26, 34 and 24 ps, but the next pass went
back to 31, 43 and 25 ps (tt, ss_cold, ff_hot), because a larger gate also sharpens the edge into
its last stage and the two corrections added up. Both stages of an edge are now scaled together by
the edge's distance from the mean of the bits, averaged over the three corners, and three passes
of that reached 5, 17 and 8 ps.

Last stages tuned away from their lines
---------------------------------------

Tuning every width of an edge together made a light bit's last inverter up to 1.8 times its
line's share (one unit of scale for each 17 fF), because it also made up for the NOR3 or NAND3
that the wiring slows. The array bench drives each line like its last stage, so with those widths
its DNL at tt went from 0.22 to 0.73 LSB (bit 7 to VREFL), although the driver bench gave 0.12
LSB. The last stages are back at their line-scaled widths, which the array bench uses unchanged,
and only the NOR3 and NAND3 were tuned, to 11, 22 and 14 ps of skew at tt, ss_cold and ff_hot.
driver_dnl then rose from 0.12, 0.27 and 0.07 LSB to 0.24, 0.45 and 0.15 LSB, worst at bit 7 to
VREFL, although no edge of bit 7 lies more than 6 ps from the mean at VDD/2. The unit's switches
conduct well away from VDD/2 (near 0.4 VDD for the PMOS and 0.7 VDD for the NMOS at ss_cold), so
edges of different shapes that cross VDD/2 together still deliver different charge.

Sign flop fed with SGN inverted
-------------------------------

To save one stage on the sign path, the sign flop was given SGN through an inverter, so that sn was
two inverters after its Q. The flop's falling output is its slow one (the slave's keeper holds s
low until the local ckb falls), and sn then fell 210 ps after the bits' qbuf rose at tt. A unit
turning on to VREFH saw its NAND3 turn the NMOS on for about 400 ps first, and PMOS on from off
spread by 74 ps at tt and 101 ps at ss_cold. The three-stage sign path is kept. It still reaches
the NOR3 and NAND3 after the bits' own buffers (55 ps at tt, 110 ps at ss_cold), which the benches
show no glitch from, while a bit that turns on as the sign falls sees its PMOS on for about 200 ps
before its NMOS, which no bench covers yet.

Aligned edges did not shorten the cal transient
-----------------------------------------------

Resized, the driver's edges land within 5 ps of each other at tt and 1.2 to 1.45 ns after the
clock instead of 1.4 to 1.8 ns, yet the cal bench at tt took 8300 timepoints against 7974. A
sample in which nothing changes costs 63 of them. The driver alone takes 44 a sample with the
clock running and 8 with it stopped, and a lone RC on the same clock source takes 39. Most steps
come from the clock source's breakpoints, after which ngspice starts again from a short step and
grows it back to the 2 ns limit, so the alignment of the gate edges barely enters. What the driver
sets is the cost of each timepoint, through its device count, which the wider fingers brought
from 630 to 503.
The cal deck holds XSPICE devices, and ngspice then cuts its truncation-error tolerance trtol from 7
to 1, which is why a lone RC on the clock took so many steps there. With trtol kept at 7
(``set xtrtol=7``), as in every deck without XSPICE devices, the cal bench at tt takes 4960
timepoints against 8377 and caltone 22199 against 40628, with the same figures (``doc/cpu.rst``).

The whole block's CI stopped on the tap row and the flow
---------------------------------------------------------

The project's CI of commit fcbbf4c failed the whole block on three rows besides the open ones. Row
model_hd3 read 3.73 dB against its 3 dB with the old driver; that run's folders were not kept, so
the cause was not isolated (the drawn driver's figures are in the next note). Row tap_level ran the
tap deck at the three corners, and signoff refused it because the deck never uses the corners'
supply {vdd}; the threshold tap is a divider between the references with no VDD pin, which the
row's reason now says. The flow bench stopped with the flow's exit code 2. Its error now names the
last lines of the flow's log, and the next clean-clone run showed the cause: ``make check`` runs the
configurations with ``make -j 2``, that make hands its -j and job server to every make below it
through MAKEFLAGS, and the OpenROAD flow's own Makefile, run in parallel, stopped on "No rule to make
target 2_1_floorplan.sdc". The flow bench now runs the flow without an outer make's variables, and
with a temporary folder of its own.

Model HD3 moved by the 1 GOhm shunt
-----------------------------------

With the drawn driver and no shunt, the model bench at tt gave 2.19 dB between the model's HD3 and
the transistors' (model -72.59 dBc, transistors -70.40 dBc, ``signoff sim signoff/colqdac.toml model
--corner tt``). With the shunt that the core's operating point at ss_cold needs, the clean-clone run
gave 5.17 dB (model -67.65 dBc, transistors -72.82 dBc), over the row's 3 dB. Between the two sets
of block figures the switching deck's C_on to VREFH moved by 2.6% and the edges deck's PMOS-on
edges by 32 ps, and the model's HD3 rests on those terms. Row model_hd3 is in ``signoff/pending``
until the model carries its switching terms as the review asks (``model_switching``).

* strongarm: StrongARM latch with self-timed reset and SR output latch

.subckt strongarm VDD VSS INP INN STB OUT

* input pair, 100 um^2 each for 0.39 mV of threshold sigma per device
* The kit's 2 nm length mismatch adds 0.23 mV per device at tt and 0.38 mV at
* ff_hot, still 0.31 mV with L = 1.56 um. Each input loads its node with 180
* to 199 fF over 0.25 to 0.95 V at tt, and a decision draws about 320 fC from
* it for 1 to 2 ns.
* W/L 145 keeps the pair near weak inversion, so the latch devices reach the
* input divided by about 4.4 at tt (0.23 mV per mV of latch NMOS threshold).
xin1 a INP tail VSS sg13_lv_nmos w=120u l=0.83u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
xin2 b INN tail VSS sg13_lv_nmos w=120u l=0.83u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u

* tail: 1.49 ns from STB to OUT on 1 mV at ss_cold; a stronger tail speeds
* the decision but lowers the pair's gain over the latch
xtail tail clk VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* cross-coupled latch, outn falls when INP is above INN
* NMOS 8.4 um^2, 1.35 mV sigma each, 0.31 mV at the input at tt
xln1 outn outp a VSS sg13_lv_nmos w=24u l=0.35u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xln2 outp outn b VSS sg13_lv_nmos w=24u l=0.35u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* PMOS 2 um^2, 0.07 mV at the input at tt; narrower ones let both outputs sag
* further before they split (4/0.5 um took 0.4 ns more at ss_cold)
xlp1 outn outp VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlp2 outp outn VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* precharge while clk is low, so nothing draws current between decisions
xpr1 outn clk VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr2 outp clk VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr3 a clk VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr4 b clk VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Self-timed reset. The latch is precharged again as soon as it has decided,
* and clk stays low until STB falls. The pair's channel charge then flows back
* into TAP about 2 ns after the strobe instead of one sample later, before
* TAP's string can drain part of it: 0.02 mV left at the next strobe instead
* of 0.4 mV at tt.
* The detectors compare outn with outp and not each with a logic threshold,
* because both outputs sag to about 0.5 V together before the latch splits.
xdet1 undecided outp outn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdet2 undecided outn outp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xund undecided STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak keeper for a slow decision at ff_hot, which the detectors overpower
xkeep undecided decided VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* flag latch, set by a decision and cleared by STB low
xflag decided undecided held VDD VSS sg13g2_nand2_1
xhold held STB decided VDD VSS sg13g2_nand2_1

* clk = STB and not decided
xclkb clkb STB held VDD VSS sg13g2_nand2_1
xclk clk clkb VDD VSS sg13g2_inv_2

* Equal inverters load both latch nodes the same in either output state; a
* NAND latch on the nodes themselves gave a few mV of hysteresis.
xbufn setp outn VDD VSS sg13g2_inv_1
xbufp resetp outp VDD VSS sg13g2_inv_1

* SR latch holds the decision through the next precharge
* It is set at least 0.7 ns before the self-timed reset takes setp or resetp
* away (ff_hot).
xsr1 OUT resetp outb VDD VSS sg13g2_nor2_1
xsr2 outb setp OUT VDD VSS sg13g2_nor2_1
.ends strongarm

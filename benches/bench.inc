* Bench around colqdac: sources and load, clock, the whole block
.include sources.inc

* clock: rising edges at k * tsample from the first period on, 100 ps edges through 1 kOhm
Vclk clk_src 0 pulse(0 {vdd} {tsample-50p} 100p 100p {tsample/2-100p} {tsample})
Rclk clk_src CLK 1k

* RSTN held low at power-up and released before the first rising edge. A deck that
* drives it from the sequencer's rst_n pin sets rstn_from_sequencer=1 after this file.
.param rstn_from_sequencer=0
.if (rstn_from_sequencer == 0)
Vrstn_release rstn_release_src 0 pwl(0 0 {0.5*tsample} 0 {0.5*tsample+100p} {vdd})
Rrstn_release rstn_release_src RSTN 1k
.endif

X1 VDD 0 VREFH VREFL BB CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI T0 T1 T2 T3 T4 CMP colqdac

* KLU: with the extracted array's coupling capacitors the default solver is slow. The
* tone at tt gives the same figures to six digits with either. KLU breaks .noise, so
* the decks of the core alone (core.inc) keep the default.
.option klu

* Without a guess the operating point can leave the comparator's output latch
* half way, and the transient then stops on "timestep too small".
.nodeset v(cmp)=0 v(x1.xcmp.outb)=1

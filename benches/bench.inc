* Bench around colqdac: supply, references, clock, load and trim pins
.param tsample=15.625n

* supply and references through their source impedance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10
Vvcm vcm 0 {vcm}

* clock: rising edges at k * tsample from the first period on, 100 ps edges through 1 kOhm
Vclk clk_src 0 pulse(0 {vdd} {tsample-50p} 100p 100p {tsample/2-100p} {tsample})
Rclk clk_src CLK 1k

* passive-mixer input: 5 kOhm rppd to VCM with 200 fF
Xload BB vcm 0 rppd w=1u l=19.2u
Xcload BB vcm cap_cmim w=11.5u l=11.5u

X1 VDD 0 VREFH VREFL BB CLK D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI T0 T1 T2 T3 T4 CMP colqdac

* Without a guess the operating point can leave the comparator's output latch
* half way, and the transient then stops on "timestep too small".
.nodeset v(cmp)=0 v(x1.xcmp.outb)=1

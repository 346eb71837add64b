colqdac driver hold: race margin of the flops against a code launched on the falling edge of CLK
* signoff sim signoff/qdac_driver.toml hold --corner tt --schematic (it probes the flops' inner nets)
.include ../qdac_driver.spice
.option klu reltol=1e-4
.param tsample=15.625n

Vvdd VDD 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {tsample-50p} 100p 100p {tsample/2-100p} {tsample})
Rclk clk_src CLK 1k
Vrstn rstn_src 0 pwl(0 0 {0.5*tsample} 0 {0.5*tsample+100p} {vdd})
Rrstn rstn_src RSTN 1k

* D0 as the bench sources launch it, on the falling edges at 1.5 T and 2.5 T; D1 as
* qdac_seq does in the co-simulation, 60 ps later (10 ps of delay and half its edge)
Vd0 d0_src 0 pwl(0 0 {1.5*tsample} 0 {1.5*tsample+100p} {vdd} {2.5*tsample} {vdd} {2.5*tsample+100p} 0)
Vd1 d1_src 0 pwl(0 0 {1.5*tsample+60p} 0 {1.5*tsample+160p} {vdd} {2.5*tsample+60p} {vdd} {2.5*tsample+160p} 0)
Rd0 d0_src D0 1k
Rd1 d1_src D1 1k
Vlow low 0 0

Xdrv VDD 0 CLK RSTN D0 D1 low low low low low low low low low
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 rst stb qdac_driver

* gate lines of bits 0 and 1 as extracted, units off
Cgp0 gp0 0 50f
Cgn0 gn0 0 41f
Cgp1 gp1 0 68f
Cgn1 gn1 0 67f

.csparam tsample={tsample}
.csparam half={vdd/2}

.control
set num_threads=1
let tstop = 3.2 * tsample
tran 10p $&tstop 0 50p

* The slave closes when ckb has risen; the new code reaches it once the master's
* NAND2 output mx has switched. A positive margin means it arrives after the slave
* closed, and Q must then hold until the next rising edge.
let hold_ps = 1e6
let q_glitch_mv = 0
set mxname = ".mx"
set ckbname = ".ckb"
foreach flop 0 1
  foreach edge 1.5 2.5
    let t0 = $edge * tsample
    let t1 = t0 + tsample / 2
    meas tran closed when v(xdrv.xf$flop$ckbname)=$&half rise=1 from=$&t0
    if $edge = 1.5
      meas tran arrived when v(xdrv.xf$flop$mxname)=$&half fall=1 from=$&t0
      meas tran q_far max v(xdrv.q$flop) from=$&t0 to=$&t1
      let glitch = q_far
    else
      meas tran arrived when v(xdrv.xf$flop$mxname)=$&half rise=1 from=$&t0
      meas tran q_far min v(xdrv.q$flop) from=$&t0 to=$&t1
      let glitch = v(vdd)[0] - q_far
    end
    let margin = (arrived - closed) * 1e12
    echo "flop $flop edge $edge margin_ps $&margin"
    let hold_ps = min(hold_ps, margin)
    let q_glitch_mv = max(q_glitch_mv, 1000 * glitch)
  end
end
print hold_ps q_glitch_mv
.endc
.end

cbb_bank: C_BB at every trim code, seen at BB, with BB biased across the reference range

* supply, and BB through its source impedance with the AC probe
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Vbb bb_src 0 dc 0.6 ac 1
Rbb bb_src BB 10

* trim pins through 1 kOhm, set by the control section
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Rt0 t0_src T0 1k
Rt1 t1_src T1 1k
Rt2 t2_src T2 1k
Rt3 t3_src T3 1k
Rt4 t4_src T4 1k

X1 BB VDD 0 T0 T1 T2 T3 T4 cbb_bank

* BB levels to probe, read back by the control section
Vlow level_low 0 {vrefl}
Vmid level_mid 0 {vcm}
Vhigh level_high 0 {vrefh}

.control
set num_threads=1

* logic level of this corner's supply, and the BB levels
op
let supply_now = v(vdd_src)
let low_now = v(level_low)
let mid_now = v(level_mid)
let high_now = v(level_high)
set supply = $&supply_now
set level_low = $&low_now
set level_mid = $&mid_now
set level_high = $&high_now
destroy all
let logic_high = $supply

* C_BB at the tone frequency for every code, at VREFL, mid-scale and VREFH
let tone_frequency = 1.75e6
let levels = vector(3)
let levels[0] = $level_low
let levels[1] = $level_mid
let levels[2] = $level_high
let capacitance = vector(32)
let level = 0
while level < 3
  let bias = levels[level]
  alter vbb dc = $&bias
  let code = 0
  while code < 32
    let level0 = logic_high * (code % 2)
    let level1 = logic_high * (floor(code / 2) % 2)
    let level2 = logic_high * (floor(code / 4) % 2)
    let level3 = logic_high * (floor(code / 8) % 2)
    let level4 = logic_high * (floor(code / 16) % 2)
    alter vt0 dc = $&level0
    alter vt1 dc = $&level1
    alter vt2 dc = $&level2
    alter vt3 dc = $&level3
    alter vt4 dc = $&level4
    ac lin 1 $&tone_frequency $&tone_frequency
    let admittance = -i(vbb) / v(bb)
    let c_code = imag(admittance) / (2 * pi * tone_frequency)
    let capacitance[code] = c_code
    destroy
    setplot const
    let code = code + 1
  end

  * span at every level, the rest at mid-scale
  let span = capacitance[31] / capacitance[0]
  print span
  if level eq 1
    let c0_pf = 1e12 * capacitance[0]
    let c31_pf = 1e12 * capacitance[31]
    let lsb = (capacitance[31] - capacitance[0]) / 31
    let step0_pf = 1e12 * (capacitance[1] - capacitance[0])
    let step1_pf = 1e12 * (capacitance[2] - capacitance[0])
    let step2_pf = 1e12 * (capacitance[4] - capacitance[0])
    let step3_pf = 1e12 * (capacitance[8] - capacitance[0])
    let step4_pf = 1e12 * (capacitance[16] - capacitance[0])
    print c0_pf c31_pf step0_pf step1_pf step2_pf step3_pf step4_pf
    let dnl = vector(31)
    let code = 0
    while code < 31
      let dnl[code] = (capacitance[code + 1] - capacitance[code]) / lsb - 1
      let code = code + 1
    end
    let dnl_lsb = vecmax(abs(dnl))
    print dnl_lsb
  end

  * every step off: its bottom plate must sit on BB, not leak toward VSS
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  op
  let plate_v = vector(5)
  let plate_v[0] = v(x1.bp0) - v(bb)
  let plate_v[1] = v(x1.bp1) - v(bb)
  let plate_v[2] = v(x1.bp2) - v(bb)
  let plate_v[3] = v(x1.bp3) - v(bb)
  let plate_v[4] = v(x1.bp4) - v(bb)
  let plate_mv = 1000 * vecmax(abs(plate_v))
  print plate_mv
  destroy
  setplot const
  let level = level + 1
end
.endc
.end

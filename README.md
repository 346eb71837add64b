# colqdac

colqdac is a self-calibrating charge-domain baseband DAC on IHP SG13G2. It is the I+ half of a
resistive charge DAC for a 2.4 GHz transmitter. Every 15.625 ns sample (64 MS/s) an 8-bit binary
array of rppd unit conductances connects the baseband capacitor C_BB to VREFH (0.95 V) or VREFL
(0.25 V). The code sets how much charge reaches C_BB, so BB moves from one sample value to the next
along a nearly straight exponential segment. That first-order interpolation shapes the image at
F_S - f0 by sinc², and the pole of the average conductance filters thermal noise, so no
reconstruction filter follows. The charge per sample depends on R_unit·C_BB, which spreads by up to
±25%, so at start-up a StrongARM comparator, an rppd threshold tap and a SystemVerilog sequencer
trim C_BB until the product is on target. The method is the resistive charge DAC of "Charge-Based
CMOS Digital RF Transmitters" (Paro Filho, Craninckx, Wambacq, Ingels), chapters 2 and 4.

```
 bench or code engine                 colqdac (analog core, SPICE)                        load
 D[7:0], SGN ─► qdac_seq ─code, sign─► qdac_driver ─gp[7:0], gn[7:0]─► qdac_array ──┐
               (SystemVerilog)         one retiming edge               8 bits, rppd  │
 CLK ──────────────┬─────────────────► for code, sign,                 + P/N switch  ├─ BB ─► 5 kΩ rppd to 0.6 V
 RST_N ────────────┤  ─bb_rst────────► bb_rst and strobe ─rst───────► cbb_reset ────┤        ‖ 200 fF
                   │  ─cmp_en────────►                   ─strobe──┐                  │
                   ├─trim[4:0]───────────────────────────────────────► cbb_bank ─────┤
                   │                      thr_tap (VREFH..VREFL) ─TAP─► strongarm ◄──┘ BB
                   │◄──cmp──────────────────────────────────────────── strongarm
                   └─done
```

## Results

RESULTS_TABLE

## Use

Two commands do everything, set-up included:

| command | what it does |
|---|---|
| `make tone` | builds the code file and the co-simulation library, then runs the tone bench at the typical corner |
| `make check` | builds everything, runs `signoff run` on each configuration in `signoff/`, prints the open items and runs the tests |

The project needs the `signoff` command, the project's sign-off tool, on the PATH. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`. It also needs ngspice 45 with the kit's OSDI models,
Verilator, Icarus Verilog, Python 3.11 with NumPy and pytest, and the kit in `$PDK_ROOT/ihp-sg13g2`.
`.ci/run` installs what is missing and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `colqdac.spice`, the level above |
| `spice/checks/` | block decks that show sizes and corner figures |
| `rtl/` | `qdac_seq.sv`, its co-simulation wrapper and their build |
| `colqdac/` | the code generator, the tone and power measurement, the caltone bench |
| `benches/` | ngspice decks of the benches |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | datasheet, design review and design failures |
| `tests/` | tests of the code generator, the measurements and the sequencer |

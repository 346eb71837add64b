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
 RST_N ────────────┼─────────────────► bb_rst and strobe ─rst───────► cbb_reset ────┤        ‖ 200 fF
                   │  ─bb_rst, cmp_en►  (reset by RST_N)  ─strobe──┐                  │
                   ├─trim[4:0]───────────────────────────────────────► cbb_bank ─────┤
                   │                      thr_tap (VREFH..VREFL) ─TAP─► strongarm ◄──┘ BB
                   │◄──cmp──────────────────────────────────────────── strongarm
                   └─done
```

## Results

The conductance array, the C_BB bank and the driver are drawn (`layout/core.py`) and pass DRC and
LVS in `signoff/qdac_array.toml`, `signoff/cbb_bank.toml` and `signoff/qdac_driver.toml`. Every figure
below comes from the `make check` run of commit 14ba104 on a clean clone, with the extracted array,
bank and driver and the other blocks as schematics; the model's rows come from the model of errors
and noise with block figures of each corner, the sequencer's from logic simulation and its flow.
Mismatch rows use the kit's mismatch models with fixed seeds at tt. The verdicts are SIGNOFF PASS for
the array, the bank and the driver, and SIGNOFF FAIL for the whole block in that run: its flow rows
were not measured (the flow stopped under make's -j, which the flow bench no longer hands on), and
model_hd3 was missed; it is now in `signoff/pending` with the other open items. Every row is in
`doc/results.rst`, generated from that run.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function: fundamental at BB | 0.57 to 0.63 V | 0.601 V | every corner | met |
| image at F_S - f0 | ≤ -55 dBc | -59.2 dBc | ss_cold | met |
| image_mismatch | ≤ -55 dBc | -59.4 dBc | 5 seeds | met |
| hd3 | ≤ -45 dBc | -61.5 dBc (-72.8 at tt) | ff_hot | met |
| hd3_mismatch | ≤ -45 dBc | -71.3 dBc | 5 seeds | met |
| noise at 20 MHz, mid-code (estimate from .noise) | ≤ -148 dBc/Hz | -168.3 dBc/Hz | ff_hot | met |
| power from VDD, VREFH and VREFL (magnitudes) | ≤ 300 uW | 161.3 uW: VDD 85.5, VREFH 60.1, VREFL sinks 15.7 | tt | met |
| rc_error, R·C after trim | ±4 % | +0.67 to +1.34 % | every corner | met |
| rc_error_mismatch | ±4 % | +0.56 to +0.79 % | 5 seeds | met |
| rc_error_pretrim (printed) | none | -6.7 to +33.6 % | every corner | printed |
| done after reset release | ≤ 2 us | 0.68 us | every corner | met |
| caltone image, HD3, noise, power | as above | -59.3 dBc, -64.5 dBc, -168.4 dBc/Hz, 161.3 uW | worst corner | met |
| caltone mismatch image, HD3, noise | as above | -59.5 dBc, -70.5 dBc, -168.8 dBc/Hz | 5 seeds | met |
| array_dnl (qdac_array) | ≤ 0.5 LSB | 0.38 LSB | 30 seeds | met |
| bank_span (cbb_bank) | ≥ 1.667 | 1.899 | ff_hot | met |
| driver_dnl (qdac_driver), drawn driver on the drawn array | ≤ 0.5 LSB | 0.45 LSB | ss_cold | met |
| driver_skew (project row), gate edges bit to bit | ≤ 50 ps | 21.9 ps | ss_cold | met |
| powerup_lines, powerup_vrefh (project rows), CLK stopped and RST_N low | 10 mV, 0.3 uA | 0.02 mV, 0.0009 uA | ff_hot | met |
| offset_sigma, kickback (project rows) | 1 mV, 0.2 mV | 0.70 mV, 0.025 mV | 30 seeds, every corner | met |
| tap_level (project row), TAP against its design value | ±1.5 mV | -0.10 mV | ss_cold | met |
| image_from_idle, hd3_from_idle (project rows) | -55 dBc, -45 dBc | -59.8 dBc, -61.5 dBc | ff_hot | met |
| model_hd3, model against a transistor tone | ≤ 3 dB | 5.2 dB (model -67.6, transistors -72.8 dBc) | tt | open |
| model_residual (project row), largest over 200 model draws | ≤ 4 % | 3.04 % | ss_cold | met |
| logic_bench, logic_reset (Icarus, analog model of the trial) | 0, 0 | 0 failures in 113 searches, 0 unknown outputs | | met |
| flow_routing, flow_setup, flow_hold (stock sg13g2_stdcell flow, 5% derate) | 0, ≥ 0 ns, ≥ 0 ns | not measured in that run (the flow stopped under make's -j, since mended); the flow alone at a896374: 0, 4.90 ns, 0.18 ns | slow and fast | not measured |
| hd3_stretch (stretch, after extraction) | ≤ -55 dBc | -72.8 dBc | tt | met |
| rc_residual_stretch (stretch) | ±1.5 % | +0.56 to +1.34 % | every corner and seed | met |

The tone's spectrum at tt from the same run is `doc/tone_spectrum.png`. The datasheet is
`doc/datasheet.rst`; the calibration and the HD3 of the tone against the R·C error are in
`doc/calibration.rst`, and the crossed corners in `doc/crossed.rst`. The model's long records
(`make model-records`, `doc/model.rst`, recorded with the old driver's parameters) put every one of 1000 calibrated draws at each corner within
±4 % (70 to 97 % within ±1.5 %) with HD3 of -54.0 dBc at worst; the sequencer is described in
`doc/sequencer.rst` and `doc/flow.rst`.

## Use

Two commands do everything, set-up included:

| command | what it does |
|---|---|
| `make tone` | installs the Python packages if one is missing, builds the code files, the co-simulation library and the layouts, then runs the tone bench once at the typical corner without mismatch; it prints the figures and the path of the waveform file and draws the spectrum and the waveform into `build/tone/` |
| `make check` | installs and builds the same, runs `signoff run` on each configuration in `signoff/`, prints the open items and runs the tests |

Both start with `make setup`, which installs NumPy, Matplotlib, pytest, PyYAML (read by the flow's own
scripts) and the klayout module into `python3` with pip when any of them is missing. The project also
needs the `signoff` command, the project's sign-off tool, on the PATH. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`. It needs ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog,
Magic, Netgen and KLayout for signoff's layout checks, Yosys and OpenROAD with the OpenROAD flow
scripts in `$FLOW_HOME`, Python 3.11, and the kit in `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the
system packages that are missing and runs `make check`.

Design runs that CI does not make, each a make target:

| target | what it runs |
|---|---|
| `make tone-mismatch` | the tone at tt without mismatch and on the five mismatch seeds, into `build/tone_mismatch/` (six transients on two cores) |
| `make layout`, `make layout-png` | the GDS of the array, the bank and the driver into `build/layout/`, and their pictures in `doc/` (the driver beside the array) |
| `make bb-join` | the array and the bank abutted as in the macro (`layout/bb_join.py`): their BB straps must join along the bank's height, and the pair must pass DRC and LVS (`layout/checks/bb_join.toml`) |
| `make array-rc` | the array bench at tt on the array extracted with wire resistance (`rcx/qdac_array.toml`) beside capacitance only, recorded in `doc/array_rc.rst` |
| `make block-params` | the `blockparams` bench at tt, recorded in `colqdac/block_params.toml` for the code generator |
| `make tap-ratio` | the `tapratio` bench at tt, which prints the threshold tap's ratio |
| `make tap-start` | the `tap_start` bench at ss_cold: TAP's time constant and the time it takes to within 1 mV of its level after the references step up from 0 V, the datasheet's least wait before RSTN rises |
| `make hd3-sweep` | the tone at tt with the searched trim and two trim steps either side (`doc/calibration.rst`) |
| `make crossed` | each block's shortest bench at the crossed corners (`doc/crossed.rst`) |
| `make model-params` | the `modelparams` bench at tt, ss_cold and ff_hot, recorded in `colqdac/model_params/` for the model |
| `make model-records` | the model's long records: HD3 against R·C error, the calibration residual over 1000 draws at each corner, two tones and the out-of-band floor (`doc/model.rst`) |
| `make flow` | qdac_seq through the stock OpenROAD flow into `build/flow` (`doc/flow.rst`) |
| `make profile` | the tone, caltone and cal at tt under `perf record`, and the tone with every block a schematic, recorded in `doc/cpu_profile.rst` for `doc/cpu.rst` (needs perf; four transients side by side, then three short ones, about 75 minutes) |

`python3 doc/plots.py RUN LABEL --out DIR` redraws the tone plots from a tone run's folder (by
default into `doc/`), and `make results` writes the datasheet's results table from the folders of the
last `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `colqdac.spice`, the level above |
| `spice/checks/` | the array's unit deck and the driver's hold deck, run as benches of `signoff/qdac_array.toml` and `signoff/qdac_driver.toml` |
| `layout/` | `core.py`, which draws the array, the bank and the driver with the kit's PCells (the driver takes its sizes from its schematic through `schematic.py`), and `bb_join.py`, which abuts the array and the bank; `layout/checks/` holds the configuration of the abutted pair |
| `rtl/` | `qdac_seq.sv`, its co-simulation wrapper and their build; `rtl/checks/` holds the co-simulation smoke deck, the logic bench and the reset test |
| `flow/` | the OpenROAD flow's configuration and constraints for qdac_seq |
| `colqdac/` | the code generator, the tone and power measurement, the model of errors and noise and its long records, the command benches, and the recorded block and model parameters |
| `benches/` | ngspice decks of the benches |
| `signoff/` | the configurations, the locked limits and the open items |
| `rcx/` | the array's configuration with wire resistance, run by `make array-rc` and kept out of CI |
| `crossed/` | configurations with the crossed corners, and the script that runs them |
| `doc/` | datasheet, model, sequencer, flow, calibration, CPU time, design review, design failures and their generators |
| `tests/` | tests of the code generator, the model, the measurements, the benches and the sequencer, and the planted faults |

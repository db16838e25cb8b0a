# cicselftestmodulator

cicselftestmodulator is a second-order switched-capacitor delta-sigma modulator on SKY130 for a
duty-cycled sensor hub. It converts a 4 kHz band at OSR 128 with a 1.024 MHz clock and a
1-bit quantizer, runs from one 1.8 V supply (1.7 to 1.9 V, -40 to 85 C), and has a
differential full scale of ±0.8 V set by the references refp = 1.3 V and refn = 0.5 V.
A digital test mode (D3T) lets a tester drive it with bitstreams alone. The input sampling
network is split into two 0.5 pF sub digital-to-charge converters per side. One is fed a
stored bitstream and the other the same bitstream delayed by a programmable tap, so that
the loop sees the FIR-filtered stimulus (d[n] + d[n-k])/2 instead of raw shaped noise.

```
          refp refn                          refp refn
             |  |                               |  |
 inp/inn --[sub-DCC A|B]--+--[ota1]--y1--[Cs2, Cd2]--+--[ota2]--y2--[StrongARM]--v--+-- dout
  da/db  --/  (D3T)       |   Ci1 5 pF                |   Ci2 1 pF                   |
             ^            +--- cmfb1                  +--- cmfb2                     |
             |                                                                      |
             +------------------- DAC (refp/refn by v, p2) ------------------------+
 clk --[clkgen: p1 p1d p2 p2d rst clk_dig]   en --[bias: beta multiplier]--ib1, ib2
 clk_dig --[stimulus.sv: 1024-bit register, tap 0..15]--test, da, db
```

## Results

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine, along with
xschem, ngspice (with d_cosim and Icarus's libvvp), Icarus Verilog, Yosys and the sky130A
PDK under `$PDK_ROOT`. `signoff run signoff/modulator.toml` runs every bench at the
corners and holds each figure to the specification. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is printed at the end of every test run.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, builds the D3T co-simulation and runs the DC conversion at tt |
| `make test` | what CI runs: build everything, the Python tests, then `signoff run` on each configuration in `signoff/` and the open items |
| `make timed` | the 20-cycle whole-modulator run at ss_cold |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner |

The test command is `make test`. `.ci/run` installs the Python packages (numpy, scipy,
pytest) and calls it.

## Layout of the tree

| Path | Content |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `netlist/` | integrator1, integrator2 and modulator as SPICE |
| `rtl/stimulus.sv` | stimulus register, delay tap and mode control |
| `python/cicselftest/` | stimulus encoder, DC mean and wake-up measurements |
| `benches/` | ngspice testbenches, one for each bench of the sign-off |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review table and design failures |

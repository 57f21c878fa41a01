# Jurvo

Jurvo is a 10-bit, 10 MS/s SAR-assisted pipeline ADC macro for SKY130 at 1.8 V.
A 5-bit first-stage SAR samples the input on its own capacitor DAC, and a fully
differential, self-biased ring amplifier multiplies the residue by 16 onto a
6-bit second-stage SAR. One bit of interstage redundancy gives 5 + 6 - 1 = 10
bits. The converter powers down between video lines and wakes to a valid code
within 1 us.

```
 VINP/VINN -> [bootstrap x2] -> [cdac1: 5b MCS] --top plates = summing node--+--> [comparator] -> [ready] -> ctrl
                                    ^ VREFP VREFN VCM                          |        ^ [sartimer]
                                    |                                     C_AZ |
                               ctrl bits                             [resamp: ring amplifier,
                                                                      Cf = 2 Cu1, SC CMFB, AZ switches]
                                                                               | VOUTP/VOUTN (x16)
                                                                               v
                                 [cdac2: 6b MCS, reset to VCM] -> [comparator] -> [ready] -> ctrl -> DOUT[9:0], DVALID
 CLK, PD -> [clkgen: sampling edges, non-overlap, amplifier phases] <-> ctrl
```

## Results

Every figure below is from the run of `.ci/run` on a clean clone of commit
ca39bf4 with an empty HOME (started 2026-12-21 21:06 UTC, 8 cores, `make
signoff` on 4), called "CI ca39bf4" below, unless its source says otherwise.
It ended with SIGNOFF OPEN for both configurations (every failing item stands
in `signoff/pending`), all 220 measurement tests passed, and the logic
testbench gave 13294 passed, 0 failed with PD raised after time 0 and 11372
passed, 0 failed with PD high from time 0; `.ci/run` exited 0 after 26
minutes. Every transistor figure equals that of the run of commit beccf43
(CI beccf43), because no circuit changed between the two. "sim COMMIT" is
`signoff sim` of one bench at the named corners on that commit, and "make
agreement" the comparison of the model with the transistors, which runs
outside CI.

The converter rows simulate the drawn residue stage's extracted netlist
(capacitance only) with every other block as its schematic (estimated wire
loads and junction areas); `signoff` labels them "on the schematic" because of
those other blocks. The residue stage's own row in `signoff/resamp.toml` is
judged on the extracted stage. The model rows are model figures with
parameters from block runs at the same corner and seed. Corners are tt (1.8 V,
27 C), ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R and C);
the residue benches also run at -40, 27 and 85 C at each corner. Mismatch
samples 1 and 2 of every cell after the first comparator are other draws than
in runs before commit bf3652e, which added a device to the comparator.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| linearity_typ (INL, nominal devices) | 2 LSB | 0.50 |  |  | CI ca39bf4 | met |
| linearity (INL, two mismatch samples) | 2 LSB | 0.47, 0.48 | 0.48, 0.48 | 0.71, 1.01 | CI ca39bf4 | met; ff with sample 1 read 2.11 LSB with an equivalent DAC decoder on the draws before bf3652e (see `residue_gain_error` in `signoff/pending`) |
| gain_error, offset_error | reported | 0.038 %, -0.125 LSB |  |  | CI ca39bf4 | reported |
| residue_settling, converter benches (-40, 27, 85 C) | 30 ns | 30.7, 20.6, 14.2 | 42.0, 41.1, 29.5 | 18.4, 15.4, 15.2 | CI ca39bf4 | pending: missed at ss (-40, 27 C) and tt -40 C, and at ss and 85 C on the first amplification after a power-down (the figures are of the third amplification after a power-down) |
| residue_settling, signoff/resamp.toml (-40, 27, 85 C) | 30 ns | 30.7, 20.6, 14.2 | 42.0, 41.1, 29.5 | 18.4, 15.4, 15.2 | CI ca39bf4 | pending, as above |
| residue_stability (-40, 27, 85 C) | 0.8 mV | 0.039, 0.051, 0.065 | 0.032, 0.050, 0.063 | 0.045, 0.059, 0.067 | CI ca39bf4 | met |
| residue_startup (-40, 27, 85 C) | 20 ns | 4.40, 4.76, 4.95 | 7.73, 7.38, 7.49 | 3.23, 3.45, 3.80 | CI ca39bf4 | met |
| wakeup_time | 1000 ns | 379 | 379 | 378 | CI ca39bf4 | met |
| wakeup_error | 2 LSB | 0 | 0 | 1 | CI ca39bf4 | met |
| wakeup_after_search_time (project) | 1000 ns | 391 | 391 | 390 | CI ca39bf4 | met |
| wakeup_after_search_error (project) | 2 LSB | 0 | 0 | 1 | CI ca39bf4 | met |
| powerdown_current (85 C) | 2 uA |  |  | 0.89 | CI ca39bf4 | met |
| active_power | 1.0 mW | 0.82 |  |  | CI ca39bf4 | met |
| sndr (model, samples 1 and 2) | 55 dB |  | 60.4, 59.7 |  | CI ca39bf4 | met |
| sfdr (model, stretch) | 65 dB |  | 81.6, 77.8 |  | CI ca39bf4 | met |
| sndr_20msps (model, stretch) | 50 dB |  | 26.8, 26.9 |  | CI ca39bf4 | missed (stretch) |
| model_agreement | 1 LSB | 1 | 4 | 2 | make agreement on edc1cd3, truncation tolerance 7 | pending: not in the sign-off yet |
| logic_bench, logic_reset | 0, 0 | 0, 0 |  |  | CI ca39bf4 | met |
| logic_setup_slack (slow, fast) | 0 ns | 0.119, 0.101 |  |  | CI ca39bf4 | met |
| logic_hold_slack, logic_route | 0 ns, 0 | 0.203, 0 |  |  | CI ca39bf4 | met |
| tie_code_low, tie_code_high (project) | 511 to 512 | 511, 511 |  |  | CI ca39bf4 | met |
| comparator_release_decisions (project; nominal, then samples 1 and 2) | at least 40 | 83; 83, 83 | 57; 57, 57 | 101; 105, 104 | CI ca39bf4 | met |
| comparator_release_wait (project; nominal, then samples 1 and 2) | 9 ns | 4.67; 4.57, 4.53 | 6.65; 6.45, 6.41 | 3.85; 3.69, 3.80 | CI ca39bf4 | met |
| vcm_step_settled (project) | 1 mV | 0.55 | 0.43 | 0.54 | CI ca39bf4 | met |
| vcm_step_sign (project) | -1 to -0.75 | -0.83 | -0.85 | -0.82 | CI ca39bf4 | met |
| dac_settle_movement (project) | 1 mV | 0.24 | 0.77 | 0.30 | CI ca39bf4 | met |
| sample_error_step (project) | 0.78 mV | 0.0048 | 0.0002 | 0.0131 | CI ca39bf4 | met |

The drawn residue stage passed DRC (KLayout and Magic) with no error, matched
its schematic in LVS and was extracted in CI ca39bf4, and the three planted
faults of `signoff/jurvo.toml` (a comparator input device at half width on
sndr, which fell to 35 and 39 dB under it in a `signoff sim` of a patched
copy made before the model took the residue stage's noise, the
third-stage fault and the logic fault) and the layout fault of
`signoff/resamp.toml` were caught. The sign-off's CPU time in CI ca39bf4 was
94.1 core-minutes (88.9 for `signoff/jurvo.toml` and 5.2 for
`signoff/resamp.toml`) against a budget of 200. CI beccf43 took 347.0
core-minutes for a sign-off with the same transistor simulations and the same
results, and a 300 ns copy of the dc16 deck took 112 s of one core at 19:57
and 33 s at 21:45 UTC on this machine, so the figure follows the host's load; `ci_cpu_time` in
`signoff/pending` stays until it holds with margin. A row marked pending
stands in `signoff/pending` with its reason, and the crossed corners of
`doc/corners.rst` run outside CI with `make crossed`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | every block |
| VINP, VINN | input | 0.8 V common mode, 0.4 to 1.2 V each | 1.6 Vpp differential full scale |
| VREFP, VREFN, VCM | input | 1.2, 0.4, 0.8 V | references, decoupled on chip |
| CLK | input | CMOS, 20 MHz, 50 % duty | two periods a conversion; the sampling edge is every other rising edge |
| PD | input | CMOS, high = power-down | asserts asynchronously; must be high at power-up, because it is the only reset |
| DOUT[9:0] | output | CMOS, offset binary | code 0 at -0.8 V, 1023 at +0.8 V differential, latency two conversions |
| DVALID | output | CMOS | high for one CLK period per valid code; low in power-down and wake-up |

PD's release is registered on a CLK rise. PD must fall at least 1 ns before a
CLK rise for that rise to count as the first after the release, and the first
sampling edge is then the fourth CLK rise, counted from that one. DOUT and
DVALID change only on a sampling edge: DVALID rises with a new code and falls
at the next CLK rise, so a receiver clocked by CLK takes each code exactly once
on the rise that follows a sampling edge.

## Using the project

You need the tools of the `chip` machine on PATH (xschem, Magic, Netgen,
KLayout, ngspice 45 with d_cosim, Icarus Verilog, OpenROAD and Yosys with the
OpenROAD flow scripts in `$FLOW_HOME`, tclsh, Python 3 with numpy and pytest)
and the project's sign-off tool, `signoff`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

Convert the 16 DC levels at tt with nominal devices, in one converter run
(about 18 minutes of one core), and print the codes and the INL:

    make levels

Build everything and run the tests and the whole sign-off, as CI does:

    make check

Both commands build what they need from source (xschem netlists, the residue
stage's layout, the compiled logic for d_cosim and the bench stimulus).
`make signoff` runs `signoff run` on every configuration in `signoff/` on
half the cores and prints the CPU time of each, which must stay under 200
core-minutes so that a 2-core machine finishes within CI's 120 minutes.
`make layout` draws the residue stage alone, and `make layout-png` redraws
its picture in `doc/`, which needs the klayout Python module.
`make schematic-png` redraws the pictures of the ring amplifier's and the
comparator's schematics (it needs xvfb-run). `make model` runs the
real-number model on a test parameter file, `make logic-bench` runs the
logic's self-checking bench around the model, and `make flow` takes the logic
through the stock OpenROAD flow. Outside CI, `make agreement` compares the
model with the transistors at tt, ss and ff, `make crossed` runs each
block's shortest benches at the crossed corners of `doc/corners.rst`,
`make loopgain` measures the residue stage's loop gain and phase margin at ss
and -40 C and at tt and 27 C (`doc/cells.rst`), and `make plots` draws the datasheet's curves from a finished sign-off (it needs
matplotlib). CI runs `.ci/run`, which installs the packages and tools that
the build uses and then runs `make check`.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | the nine leaf cells, with gates/ and parts/ below them, and the script that draws the ring amplifier's and the comparator's schematics |
| layout/ | the Magic script that draws the residue stage |
| spice/ | the converter netlist |
| rtl/ | the conversion logic and its d_cosim wrapper |
| model/ | the real-number model, its run script, the block characterisation and the agreement script |
| flow/ | the logic's OpenROAD configuration, constraints and run script |
| benches/ | ngspice decks, their shared fixture, the model's characterisation decks, the stimulus script and the configurations run outside CI |
| measure/ | Python measurement, run by signoff after each deck |
| signoff/ | jurvo.toml, resamp.toml (the drawn residue stage), the locked limits and the pending list |
| tests/ | measurement tests, the logic testbenches, cases/ and faults/ |
| doc/ | datasheet, cells, model and its parameters, logic bench, flow, residue stage layout, crossed corners, design review, failures |

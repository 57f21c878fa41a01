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
bc5c61d with an empty HOME (started 2026-12-22 01:32 UTC, 8 cores, `make
signoff` on 4), called "CI bc5c61d" below, unless its source says otherwise.
Its build, its 253 measurement tests and both logic testbenches (14182 and
12129 checks, 0 failed) passed, and the sign-off of `signoff/jurvo.toml` ran
every row in 5007 s. That sign-off failed on one item only: the agreement
bench, new in the sign-off, met its row at every corner, and a row in
`signoff/pending` under which nothing fails must be removed. The run was
stopped in its fault stage, the row was removed (commit d175cfc, which
changes nothing else), and `.ci/run` was started again on a clean clone of
d175cfc, which was still running when this table was written; its agreement and dc16 figures, finished by then, equal those below. The residue stage's own configuration was signed
off separately on a clean clone of d175cfc (`signoff run -j 4
signoff/resamp.toml`, 6.5 minutes): SIGNOFF OPEN, DRC, LVS, extraction and
both layout faults passed, and residue_settling gave the figures below. "sim
COMMIT" is `signoff sim` of one bench at the named corners on that commit.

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
| linearity_typ (INL, nominal devices) | 2 LSB | 0.48 |  |  | CI bc5c61d | met |
| linearity (INL, two mismatch samples) | 2 LSB | 0.48, 0.60 | 0.91, 0.77 | 0.90, 0.83 | CI bc5c61d | met |
| gain_error, offset_error | reported | -0.019 %, 0.25 LSB |  |  | CI bc5c61d | reported |
| residue_settling, converter benches (-40, 27, 85 C) | 30 ns | 23.2, 20.4, 17.5 | 40.4, 29.6, 29.5 | 16.0, 14.9, 14.4 | CI bc5c61d | pending: missed at ss and -40 C (the figures are of the third amplification after a power-down; the first one after a release was not rerun on this design) |
| residue_settling, signoff/resamp.toml (-40, 27, 85 C) | 30 ns | 23.2, 20.4, 17.5 | 40.4, 29.6, 29.5 | 16.0, 14.9, 14.4 | signoff run of resamp.toml on d175cfc | pending, as above |
| residue_stability (-40, 27, 85 C) | 0.8 mV | 0.037, 0.052, 0.066 | 0.033, 0.050, 0.064 | 0.043, 0.055, 0.068 | CI bc5c61d | met |
| residue_startup (-40, 27, 85 C) | 20 ns | 3.09, 3.45, 3.69 | 8.41, 6.50, 6.48 | 1.93, 2.27, 2.50 | CI bc5c61d | met |
| wakeup_time | 1000 ns | 379 | 380 | 379 | CI bc5c61d | met |
| wakeup_error | 2 LSB | 0 | 0 | 1 | CI bc5c61d | met |
| wakeup_after_search_time (project) | 1000 ns | 391 | 392 | 391 | CI bc5c61d | met |
| wakeup_after_search_error (project) | 2 LSB | 0 | 0 | 1 | CI bc5c61d | met |
| powerdown_current (85 C) | 2 uA |  |  | 0.91 | CI bc5c61d | met |
| active_power | 1.0 mW | 0.87 |  |  | CI bc5c61d | met |
| sndr (model, samples 1 and 2) | 55 dB |  | 60.3, 60.0 |  | CI bc5c61d | met |
| sfdr (model, stretch) | 65 dB |  | 81.6, 77.3 |  | CI bc5c61d | met |
| sndr_20msps (model, stretch) | 50 dB |  | 26.0, 26.0 |  | CI bc5c61d | missed (stretch) |
| model_agreement (nominal devices) | 1 LSB | 0 | 1 | 1 | CI bc5c61d | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 |  |  | CI bc5c61d | met |
| logic_setup_slack (slow, fast) | 0 ns | 0.041, 0.096 |  |  | CI bc5c61d | met |
| logic_hold_slack (slow, fast), logic_route | 0 ns, 0 | 0.268, 0.146, 0 |  |  | CI bc5c61d | met |
| tie_code_low, tie_code_high (project) | 511 to 512 | 512, 512 |  |  | CI bc5c61d | met |
| comparator_release_decisions (project; nominal, then samples 1 and 2) | at least 40 | 85; 86, 86 | 62; 60, 61 | 106; 108, 107 | CI bc5c61d | met |
| comparator_release_wait (project; nominal, then samples 1 and 2) | 9 ns | 4.56; 4.46, 4.41 | 6.42; 6.14, 6.04 | 3.73; 3.63, 3.59 | CI bc5c61d | met |
| vcm_step_settled (project) | 1 mV | 0.47 | 0.35 | 0.46 | CI bc5c61d | met |
| vcm_step_sign (project) | -1 to -0.75 | -0.83 | -0.85 | -0.82 | CI bc5c61d | met |
| dac_settle_movement (project) | 1 mV | 0.46 | 0.74 | 0.51 | CI bc5c61d | met |
| sample_error_step (project) | 0.78 mV | 0.0073 | 0.0176 | 0.0075 | CI bc5c61d | met |

In the sign-off of `signoff/resamp.toml` on d175cfc the drawn residue stage
passed DRC (KLayout and Magic) with no error and matched its schematic in LVS,
and both layout faults were caught; its drawn devices matched the schematic's
instances in `make layout`. The correction fault of `signoff/jurvo.toml` was caught in CI bc5c61d (logic_bench 2765 failures under it) before the run was stopped; its other two faults were not run there. The sign-off's CPU time was not printed, because the run was stopped before `make signoff` ended: the sign-off of `signoff/jurvo.toml` took 5007 s on 4 jobs, which bounds it at 334 core-minutes, against a budget of 200. On this host at that time the same 300 ns copy of the dc16 deck took 122 s of one core with the circuits of commit ca39bf4 and 134 s with those of this design, where it took 33 s on 2026-12-21 at 21:45 UTC, so most of the rise follows the host's speed, 9 % the larger circuit and the rest the agreement bench's three converter runs; `ci_cpu_time` in `signoff/pending` stays. A row marked pending stands in `signoff/pending`
with its reason, and the crossed corners of `doc/corners.rst` run outside CI
with `make crossed`.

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
through the stock OpenROAD flow. `make agreement` runs the sign-off's
comparison of the model with the transistors at tt, ss and ff on its own.
Outside CI, `make crossed` runs each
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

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

Every figure below is from the schematic (estimated wire loads and junction
areas, no extracted layout) and was made by the sign-off run of 2026-12-20
00:14 UTC on commit beb8693 (`signoff run signoff/jurvo.toml`, report in
build/signoff/jurvo/report.json). Corners are tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high R and C) and ff (1.98 V, 85 C, low R and C); the residue benches
also run at -40, 27 and 85 C at each corner. Mismatch samples use signoff's
fixed seeds.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| linearity_typ (INL, nominal devices) | 2 LSB | 0.50 |  |  | met |
| linearity (INL, two mismatch samples) | 2 LSB | 0.72, 0.50 | 23.5, 24.4 | 0.50, 0.47 | met at ss since (see below); tt and ff samples not rerun |
| gain_error | reported | 0.016 % |  |  | reported |
| offset_error | reported | 0 LSB |  |  | reported |
| residue_settling (schematic; -40, 27, 85 C) | 30 ns | 21.2, 22.6, 25.7 | 42.9, 29.6, 32.8 | 26.6, 24.1, 23.7 | pending at ss; extracted row open |
| residue_stability (-40, 27, 85 C) | 0.8 mV | 0.0012, 0.0023, 0.038 | 0.72, 0.0016, 0.046 | 0.0009, 0.0031, 0.036 | met |
| residue_startup (-40, 27, 85 C) | 20 ns | 4.4, 4.4, 6.2 | 19.5, 12.5, 14.0 | 1.6, 1.8, 3.6 | met |
| wakeup_time | 1000 ns | 379 | 379 | 378 | met |
| wakeup_error | 2 LSB | 0 | 0 | 0 | met |
| powerdown_current (85 C) | 2 uA |  |  | 9.76 | pending (9.64 after the stage-1 change) |
| active_power | 1.0 mW | 0.66 |  |  | met (0.655 after the stage-1 change) |
| sndr, sfdr, sndr_20msps (model) | 55, 65, 50 dB |  |  |  | pending: no model yet |
| model_agreement | 1 LSB |  |  |  | pending: no model yet |
| logic rows (bench, reset, slack, route) | 0 / 0 / 0 ns |  |  |  | pending: no bench around the model or flow yet |
| tie_code_low, tie_code_high (project) | 511 to 512 | 512, 512 |  |  | met |
| vcm_step_settled (project) | 1 mV | 0.76 | 2.46 | 0.34 | met since, see below |
| vcm_step_sign (project) | -1 to -0.75 | -0.85 | -0.83 | -0.83 | met |

A row marked pending stands in `signoff/pending` with its reason. The
figures above are the schematic's.

### Drawn residue stage

The ring amplifier with C_AZ, Cf and the CMFB capacitors is drawn by
`layout/resamp.tcl` (see `doc/layout.rst`) and signed off on its extracted
netlist by `signoff run signoff/resamp.toml`, with the other blocks of the
bench as schematics. The figures below are from that run on the schematic
transistors of commit beb8693.

| Check or row | Limit | Result |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 | 0, pass |
| LVS against the schematic without its wire loads | match | match |
| layout fault (narrow_input_half) | LVS fails | fails, caught |
| area | | 11,332 um2 |
| residue_settling at tt (-40, 27, 85 C) | 30 ns | 33.0, 23.2, 25.2 |
| residue_settling at ss (-40, 27, 85 C) | 30 ns | 43.3, 40.0, 34.6 |
| residue_settling at ff (-40, 27, 85 C) | 30 ns | 25.2, 26.5, 27.8 |

The row stands in `signoff/pending`. The converter benches in
`signoff/jurvo.toml` still simulate the schematic: with the extracted stage,
residue_loop gives 1.33 mV (limit 0.8 mV) and residue_start 20.2 ns (limit
20 ns) at ss and -40 C, so the stage's layout key waits for a stage with more
margin there.

### Stage-1 timing

After that run the CDACs' VCM switches got boosted gates and the settle delay
was redrawn (see `doc/design_review.rst`, F1 and F2). The figures below come
from single-bench runs of `signoff sim signoff/jurvo.toml BENCH --corner C`
on the schematic after that change (dc16 at ss with `--samples 2`, at tt and
ff with nominal devices). The sartimer's PMOS header (M23) was added last;
dac_settle and vcm_step were rerun with it, while dc16, sample_error and the
crossed corners below ran just before it. The other rows above were not
rerun.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| dac_settle_movement (project) | 1 mV | 0.19 | 0.17 | 0.33 |
| sample_error_step (project) | 0.78 mV | 0.0044 | 0.0087 | 0.0050 |
| vcm_step_settled (project) | 1 mV | 0.20 | 0.12 | 0.20 |
| vcm_step_sign (project) | -1 to -0.75 | -0.85 | -0.87 | -0.83 |
| linearity (INL) | 2 LSB | 0.50 (nominal) | 0.94, 0.93 (samples 1, 2; nominal 0.43) | 0.50 (nominal) |
| longest search, shortest amplification (dc16) | 45 ns of amplification | 20.1 ns, 55.2 ns | 27.3 ns, 48.1 ns | 16.2 ns, 59.0 ns |

The short benches were also run once at crossed corners from a scratch
configuration. vcm_step_settled gives 0.014 to 0.40 mV at ff (1.62 V, 85 C),
ss (1.98 V, -40 C), ss with low R and C, ff with high R and C, and sf and fs
(1.62 V, -40 C). dac_settle_movement gives 0.15 to 0.21 mV at ss (1.98 V),
ff with high R and C and sf, but 3.3 mV at ff (1.62 V, 85 C), 2.4 mV at fs
and 1.3 mV at ss with low R and C; that failure is listed in
`doc/failures.rst`.
sample_error_step gives 0.008 to 0.015 mV at ff (1.62 V), ss (1.98 V) and ss
with low R and C, and was not run at the other three.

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

You need the tools of the `chip` machine on PATH (xschem, Magic, ngspice 45
with d_cosim, Icarus Verilog, tclsh, Python 3 with numpy and pytest) and the
project's sign-off tool, `signoff`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

Convert the 16 DC levels at tt and print the codes and the INL:

    make levels

Build everything and run the tests and the whole sign-off, as CI does:

    make check

Both commands build what they need from source (xschem netlists, the residue
stage's layout, the compiled logic for d_cosim and the bench stimulus).
`make signoff` runs `signoff run` on every configuration in `signoff/` on
half the cores and prints the CPU time of each, which must stay under 200
core-minutes so that a 2-core machine finishes within CI's 120 minutes.
`make layout` draws the residue stage alone, and `make layout-png` redraws
its picture in `doc/`, which needs the klayout Python module. `make crossed`
runs each block's shortest benches at the crossed corners of
`doc/corners.rst`, outside CI. CI runs `.ci/run`, which installs the packages
and tools that the build uses and then runs `make check`.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | the nine leaf cells, with gates/ and parts/ below them |
| layout/ | the Magic script that draws the residue stage |
| spice/ | the converter netlist |
| rtl/ | the conversion logic and its d_cosim wrapper |
| benches/ | ngspice decks, their shared fixture, the stimulus script and the crossed-corner configuration |
| measure/ | Python measurement, run by signoff after each deck |
| signoff/ | jurvo.toml, resamp.toml (the drawn residue stage), the locked limits and the pending list |
| tests/ | measurement tests, the logic testbench, cases/ and faults/ |
| doc/ | cells, residue stage layout, crossed corners, design review, failures |

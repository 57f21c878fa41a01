Jurvo datasheet
===============

Jurvo is a 10-bit, 10 MS/s analog-to-digital converter macro for SKY130 at
1.8 V. A 5-bit first-stage SAR samples the differential input on its own
capacitor DAC, and a fully differential, self-biased ring amplifier multiplies
the residue by 16 onto a 6-bit second-stage SAR. One bit of redundancy between
the stages gives 5 + 6 - 1 = 10 bits. The converter is meant for a video
digitizer that powers it down between lines: it draws under 2 uA in
power-down and gives a valid code within 1 us of the release.

.. code-block:: text

    VINP/VINN -> [bootstrap x2] -> [cdac1: 5b MCS] --top plates--+--> [comparator] -> [ready] -> logic
                                       ^ VREFP VREFN VCM          |        ^ [sartimer]
                                                             C_AZ |
                                                  [resamp: ring amplifier, Cf = 2 Cu1, SC CMFB]
                                                                  | VOUTP/VOUTN (x16)
                                                                  v
                                    [cdac2: 6b MCS] -> [comparator] -> [ready] -> logic -> DOUT[9:0], DVALID
    CLK, PD -> [clkgen: sampling edges, non-overlap, amplifier phases] <-> logic

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 28 44

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - every block, the logic included
   * - VINP, VINN
     - input
     - 0.8 V common mode, 0.4 to 1.2 V each
     - 1.6 Vpp differential full scale
   * - VREFP, VREFN, VCM
     - input
     - 1.2, 0.4 and 0.8 V
     - references, decoupled on chip; drive them through at most 25 ohm
   * - CLK
     - input
     - CMOS, 20 MHz, 50 % duty
     - two periods a conversion; the sampling edge is every other rising edge
   * - PD
     - input
     - CMOS, high for power-down
     - asynchronous; must be high at power-up, because it is the only reset
   * - DOUT[9:0]
     - output
     - CMOS, offset binary
     - code 0 at -0.8 V and 1023 at +0.8 V differential, latency two conversions
   * - DVALID
     - output
     - CMOS
     - high for one CLK period with each valid code, low in power-down and wake-up

Conversion timing
-----------------

A conversion takes two CLK periods (100 ns at 10 MS/s). The input is sampled at
the CLK rise that ends the second period, as chosen by the logic's divider.
Stage 1 then searches its five bits asynchronously, each decision clocked by
the comparator's own ready signal, and the ring amplifier amplifies the
residue until the next CLK fall, where stage 2 samples it. Stage 2 converts
its six bits during the following stage-1 conversion.

DOUT and DVALID change only at a sampling edge. DVALID rises with a new code
and falls at the next CLK rise, so a receiver clocked by CLK takes each code
exactly once, on the rise that follows a sampling edge. The code of a sample
appears two conversions after it was taken.

Power-down and wake-up
----------------------

PD asserts asynchronously: the logic drives its outputs low at once without a
clock, every bias-holding capacitor is reset, and DOUT and DVALID are held
low. The release is registered on a CLK rise; PD must fall at least 1 ns
before that rise. The first sampling edge is the fourth CLK rise counted from
it, and the first valid code follows two conversions later, about 380 ns after
the release. A power-down that interrupts a search is handled the same way.

Performance
-----------

Every figure is taken without trim. The converter's figures come from the
transistor circuit with the drawn ring amplifier extracted (capacitance only)
and every other block as its schematic with estimated wire loads; the model's
from the real-number model with parameters from block runs at the same corner
and mismatch seed. "CI bc5c61d" is the run of ``.ci/run`` on a clean clone
of that commit that the README describes, and "sim COMMIT" a single bench run
of ``signoff sim`` on that commit. The README's table gives every row at each
corner. Minimum and maximum are over tt, ss and ff, the residue stage's three
temperatures and the mismatch samples that each row runs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 14 14 22

   * - Row
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Source and run
   * - linearity_typ (INL, nominal devices)
     - 2 LSB
     - 
     - 0.48
     - 
     - schematic, extracted ring amplifier; CI bc5c61d
   * - linearity (INL, two mismatch samples)
     - 2 LSB
     - 0.48
     - 0.48, 0.60
     - 0.91
     - schematic, extracted ring amplifier; CI bc5c61d
   * - gain error
     - reported
     - 
     - -0.019 %
     - 
     - CI bc5c61d
   * - offset error
     - reported
     - 
     - 0.25 LSB
     - 
     - CI bc5c61d
   * - residue settling to 0.1 % (-40 to 85 C)
     - 30 ns
     - 14.4
     - 20.4 (27 C)
     - 40.4 (ss, -40 C)
     - extracted; CI bc5c61d and signoff/resamp.toml on d175cfc; missed at ss
       and -40 C
   * - residue ripple in a long hold
     - 0.8 mV
     - 0.033
     - 0.052 (27 C)
     - 0.068
     - extracted; CI bc5c61d
   * - residue start-up
     - 20 ns
     - 1.93
     - 3.45 (27 C)
     - 8.41
     - extracted; CI bc5c61d
   * - wake-up to the first valid code
     - 1000 ns
     - 379
     - 379
     - 380
     - schematic, extracted ring amplifier; CI bc5c61d
   * - first code error after wake-up
     - 2 LSB
     - 0
     - 0
     - 1
     - as above
   * - wake-up after a power-down in a search (project)
     - 1000 ns, 2 LSB
     - 
     - 
     - 392 ns, 1 LSB
     - CI bc5c61d
   * - power-down current (ff, 85 C)
     - 2 uA
     - 
     - 
     - 0.91 uA
     - CI bc5c61d
   * - active power (tt, 10 MS/s)
     - 1.0 mW
     - 
     - 0.87 mW
     - 
     - CI bc5c61d
   * - SNDR near Nyquist (ss, samples 1 and 2)
     - 55 dB
     - 60.0
     - 
     - 60.3
     - model; CI bc5c61d
   * - SFDR (stretch)
     - 65 dB
     - 77.3
     - 
     - 81.6
     - model; CI bc5c61d
   * - SNDR at 20 MS/s (stretch)
     - 50 dB
     - 26.0
     - 
     - 26.0
     - model; CI bc5c61d; missed
   * - model against transistors (nominal devices)
     - 1 LSB
     - 0 (tt)
     - 0
     - 1 (ss, ff)
     - model and schematic, extracted ring amplifier; CI bc5c61d
   * - logic bench failures, unknown outputs
     - 0
     - 
     - 0, 0
     - 
     - logic in the model; CI bc5c61d
   * - logic setup slack (slow, fast, 5 % derate)
     - 0 ns
     - 0.041
     - 
     - 0.096
     - routed logic; CI bc5c61d
   * - logic hold slack, route violations
     - 0 ns, 0
     - 0.146
     - 
     - 0.268
     - routed logic; CI bc5c61d

Curves
------

``doc/plots.py`` (``make plots``) draws these curves from the run folders
named below.

DC transfer and INL on the 16 levels at tt, ss and ff (nominal devices at tt,
both mismatch samples at every corner), from the dc16 runs of the CI run of
commit bc5c61d, whose circuits and simulations commit d175cfc keeps unchanged:

.. image:: transfer_inl.png
   :width: 560

Residue settling of the extracted ring amplifier after a 0.8 V step at 27 C,
at tt, ss and ff, from the residue_step runs of ``signoff run
signoff/resamp.toml`` on a clean clone of commit d175cfc; the specification
asks for 0.1 % within 30 ns (the grey line):

.. image:: residue_settling.png
   :width: 560

Spectrum of the real-number model at ss with mismatch sample 1, with the
parameters that the model bench characterised in the same run (the CI run of
commit bc5c61d):

.. image:: model_spectrum.png
   :width: 560

The drawn ring amplifier (``doc/layout.rst``) and its schematic
(``doc/cells.rst``):

.. image:: resamp_layout.png
   :width: 480

.. image:: resamp_schematic.png
   :width: 560

Using the model
---------------

``model/jurvo_model.sv`` is a real-number SystemVerilog model of the whole
converter that contains the real conversion logic. Compile it with the logic
and your testbench in Icarus Verilog, give it a parameter file with
``+params=FILE``, drive VINP and VINN as real voltages, CLK at 20 MHz and PD
(high from time 0 or raised later, and released at least 1 ns before a CLK
rise), and take each code on DVALID. The parameter files that the
sign-off's characterisation writes for each corner and mismatch sample are the
ones to use; ``tests/cases/`` holds test files made from budget figures.
``doc/model.rst`` gives the equations, the ports, the plusargs of the example
testbench and the parameter file, and ``doc/model_parameters.rst`` how each
parameter is characterised.

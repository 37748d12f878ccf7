Natsym datasheet
================

Natsym is a fully differential fourth-order Butterworth low-pass filter with a
5 kHz corner, for the anti-alias path of a wearable ECG and bio-acoustic patch
chip in IHP SG13G2. It is a gm-C design of two cascaded Tow-Thomas biquads,
built from sg13_lv MOS, rppd resistors and cap_cmim capacitors. A 3-bit trim
sets the corner within 4.7 to 5.3 kHz at every corner of process, supply and
temperature. The filter powers down between bursts and wakes within 1 ms under
the control of its own sequencer, ``natsym_wake``.

A chopper-stabilised gain stage of gain 8 can be switched in ahead of the
filter for ECG signals of a few millivolts. In front mode (front_en high) the
front stage chops its own offset and flicker noise to 16.384 kHz, where the
filter removes them, and the filter's noise counts at the input divided by 8.
In direct mode (front_en low) the front stage is powered down and bypassed,
and the macro is the filter alone. Every row of the specification is taken in
direct mode.

Rejection of common-mode signals rests on matching. At mains frequency it is
set by the matching of the transconductors. Near and above the corner it is
set by the capacitor array of each biquad, whose unit capacitors of the two
halves are interleaved on a common centroid, with buses that change side and
layer at every crossing, so that both halves of every node carry the same
parasitics.

Block diagram
-------------

.. code-block:: text

               front, gain 8 (front mode)                                            bypass (direct mode)
   inp/inn --> input chopper -> PMOS pair, split tails, R_s, NMOS sinks -> output chopper -> R_d, CMFB --> o_p/o_n

               +------------ biquad1, Q 0.541 ------------+   +------------ biquad2, Q 1.307 ------------+
   o_p/o_n --->| gm_1u26 -> x1 -> gm_1u26 -> x2 -----------|-->| gm_1u26 -> x3 -> gm_1u26 -> x4 -----------|--> outp/outn
               |          x1 <- gm_2u33 (damping)          |   |          x4 <- gm_0u96 (damping)          |
               |          x1 <- gm_1u26 (from x2, crossed) |   |          x3 <- gm_1u26 (from x4, crossed) |
               +-------------------------------------------+   +-------------------------------------------+
    every node half: 40 pF of cap_cmim to vss; every node pair: a node short
    bias: constant-gm reference, start-up, bias_good          natsym_wake: bias_en, short, ready, chop

Each transconductor is a PMOS differential pair in weak inversion with split
tails and rppd source degeneration, whose three binary trim segments are
switched by the trim code. Each carries its own continuous-time common-mode
feedback amplifier. The unit cell is 1.26 uS, which gives 5.0 kHz with 40 pF,
and the damping cells are 2.33 uS and 0.96 uS. A constant-gm reference
biases every cell in proportion to its transconductance, so the corner tracks
1/RC of rppd and cap_cmim. In power-down, switches short every integrating
node pair and hold both halves at vcm.

The front stage is the filter's transconductor run as a voltage amplifier. A
PMOS pair with its bulk on its source, split tails and rppd degeneration R_s
between the sources drives an rppd-degenerated NMOS sink on each drain, part
of it under the stage's own common-mode feedback. The input chopper sits at
the gates and the output chopper between the drain nodes and the outputs, so
it carries only the signal current. A floating rppd R_d between the outputs
sets the gain, A = (R_d/R_s) x/(x + 2) (1 - L) with x = gm R_s near 3 and L
the loss of the drain nodes' output conductance, about 5%. Every device
between the choppers (pair, tails, R_s, sinks) has its offset and flicker
noise moved to 16.384 kHz; only R_d and the CMFB follow the output chopper.
The bias block feeds the stage from one more line of the same constant-gm
core, so gm R_s is a ratio of rppd resistors. In direct mode the tails and
sinks are off, the output chopper is open and transmission gates connect the
inputs to biquad1. In power-down the stage is off in either mode.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - analog supply, 1.08 to 1.32 V, and ground
   * - inp, inn
     - input
     - differential signal, common mode vcm within 20 mV, full scale 160 mVpp differential
   * - outp, outn
     - output
     - filtered signal at common mode vcm, for a load of 0.5 pF per half
   * - vcm
     - input
     - 0.38 V common-mode reference of every CMFB loop
   * - bias_en
     - input, dvdd logic
     - high runs the bias, low is power-down
   * - short
     - input, dvdd logic
     - high closes every node short
   * - trim2, trim1, trim0
     - input, dvdd logic
     - static trim code, binary; code 4 is mid code
   * - bias_good
     - output, vdd logic
     - bias core running, gated with bias_en so that it is low in power-down
   * - front_en
     - input, dvdd logic, static
     - high selects front mode (gain 8, chopped), low direct mode (front stage off and bypassed)
   * - chop
     - input, dvdd logic
     - chopping clock from the sequencer, 16.384 kHz at 50% duty; ignored in direct mode

Every logic input is received on vdd by the macro's own inverters. An xschem
symbol of the macro (``xschem/natsym.sym``) carries every pin in this order
and netlists as a call to the hand-written ``natsym``.

The sequencer ``natsym_wake`` runs on dvdd and drives bias_en, short and chop.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 32.768 kHz clock, may be stopped in power-down
   * - rst_n
     - input
     - asynchronous reset, active low
   * - enable
     - input
     - wake request
   * - bias_good
     - input
     - from the filter, asynchronous, through two synchronising flops
   * - bias_en
     - output
     - enable AND rst_n, without waiting for the clock
   * - short
     - output
     - high in reset, while enable is low, and until the release
   * - ready
     - output
     - high 14 clock periods after the shorts open
   * - chop
     - output
     - chopping clock for the front stage, toggled on every rising clock edge while bias_en is high (16.384 kHz, 50% duty), low while bias_en is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - analog supply vdd
     - 1.08 to 1.32 V
   * - logic supply dvdd
     - within 0.1 V of vdd
   * - temperature
     - 0 to 70 C
   * - vcm
     - 0.38 V, from a source of 10 kOhm with 100 pF
   * - input source
     - 1 kOhm per half
   * - load
     - 0.5 pF per half
   * - clock
     - 32.768 kHz
   * - input in front mode
     - at most about 10 mV of differential DC, full scale 20 mVpp differential

The front stage is DC-coupled at a gain of 8, so in front mode the input must
come through the chip's own AC coupling or from a stage that has removed the
electrode offset (up to about 300 mV on skin electrodes). The input range and
the input impedance while chopping are given under Further characteristics.

The corners of the characterisation are typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 0 C, rppd and MIM at their high ends) and fast (ff, 1.32 V, 70 C,
rppd and MIM at their low ends). Every figure below names its corner, its run,
and the view it was simulated on: the transistor filter with both biquads
as extracted from their layouts (capacitance only) and the bias block and the
front stage from their schematics, each biquad alone as extracted, the front
stage with its bias line alone from their schematics, the Verilog-A model,
the sequencer's RTL in Icarus, or the sequencer's routed layout.

Electrical characteristics
--------------------------

.. begin results: generated by doc/datasheet.py, do not edit

From ``bash .ci/run on a fresh clone; its signoff runs of signoff/biquad1.toml, signoff/biquad2.toml and signoff/natsym.toml all ended SIGNOFF PASS`` on commit 3000c37. The View column gives what was simulated. "Transistors, both biquads extracted" is the whole filter with both biquads as extracted from their layouts (capacitance only) beside the schematics of the bias block and the front stage; the sign-off's Status column calls that view "on the schematic", because part of it is a schematic. Rows with fewer corners are taken where the specification takes them. Every row of this table is taken in direct mode, with the front stage present and off, except the two rows of the bias block alone, whose mismatch samples run at tt and at fast.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 6 15 15

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - View
     - Status
   * - -3 dB frequency at the best trim code
     - at least 4.7, at most 5.3
     - 5.161
     - 5.155
     - 5.204
     - kHz
     - transistors, both biquads extracted
     - met on the schematic
   * - systematic CMRR at 5 kHz, no mismatch
     - at least 50
     - 96.72
     - 96.72
     - 96.91
     - dB
     - transistors, both biquads extracted
     - met on the schematic
   * - CMRR at 50 Hz, worst fixed-seed mismatch sample at typical (30 fixed-seed samples)
     - at least 60
     - 109.4 to 142.9
     - 
     - 
     - dB
     - transistors, both biquads extracted
     - met on the schematic
   * - input-referred noise, 1 Hz to 5 kHz, from .noise
     - at most 60
     - 48.25
     - 52.16
     - 45.47
     - uVrms
     - transistors, both biquads extracted
     - met on the schematic
   * - power-down release to output within 1% of final, DC input, sequencer acting
     - at most 1000
     - 641.5
     - 794
     - 452.5
     - us
     - transistors, both biquads extracted
     - met on the schematic
   * - active power of the analog supply
     - at most 25
     - 4.71
     - 
     - 
     - uW
     - transistors, both biquads extracted
     - met on the schematic
   * - power-down analog supply current, sequencer in reset, clock stopped
     - at most 100
     - 
     - 
     - 64.98
     - nA
     - transistors, both biquads extracted
     - met on the schematic
   * - half-to-half extracted capacitance difference, worst integrating node pair of the first biquad
     - at most 0.2
     - 0.0007693
     - 0.0007693
     - 0.0007693
     - %
     - biquad1 extracted
     - met (stretch)
   * - input-referred offset, mean plus and minus 3 sigma, before trim (30 fixed-seed samples)
     - at least -10, at most 10
     - -1.532 to 1.489
     - 
     - 
     - mV
     - transistors, both biquads extracted
     - met on the schematic (stretch)
   * - -3 dB frequency at mid trim code, typical
     - at least 4.7, at most 5.3
     - 5.161
     - 
     - 
     - kHz
     - transistors, both biquads extracted
     - met on the schematic
   * - largest deviation from the ideal fourth-order Butterworth of the same -3 dB frequency, 0.1 to 2 times it
     - at most 1
     - 0.165
     - 0.07001
     - 0.2129
     - dB
     - transistors, both biquads extracted
     - met on the schematic
   * - least phase margin of the common-mode feedback loops
     - at least 45
     - 86.23
     - 86.9
     - 85.4
     - deg
     - transistors, both biquads extracted
     - met on the schematic
   * - enable or supply ramp to settled bias current and bias-good
     - at most 250
     - 143.6
     - 177.7
     - 110.3
     - us
     - transistors, both biquads extracted
     - met on the schematic
   * - model against transistors, -3 dB frequency at mid trim code
     - at most 5
     - 0.4402
     - 0.1811
     - 0.8796
     - %
     - model against transistors, both biquads extracted
     - met on the schematic
   * - self-checking sequencer bench, failed checks
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus, no corner
     - met
   * - reset test in Icarus, unknown outputs
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus, no corner
     - met
   * - worst setup slack of the routed sequencer, slow and fast corners
     - at least 0
     - 18309
     - 
     - 
     - ns
     - routed sequencer, worst of its own slow and fast corners
     - met
   * - worst hold slack of the routed sequencer, slow and fast corners
     - at least 0
     - 0.1261
     - 
     - 
     - ns
     - routed sequencer, worst of its own slow and fast corners
     - met
   * - detailed-route violations of the sequencer
     - at most 0
     - 0
     - 
     - 
     - 
     - routed sequencer, worst of its own slow and fast corners
     - met
   * - power-down release to output within 1% of final, DC input, sequencer acting, at fast and 0 C
     - at most 1000
     - 
     - 
     - 576.4
     - us
     - transistors, both biquads extracted
     - met on the schematic
   * - largest common-mode error of the nodes x1 to x4 when the shorts open during wake-up
     - at least -10, at most 10
     - 0.5325
     - 0.8716
     - 0.384
     - mV
     - transistors, both biquads extracted
     - met on the schematic
   * - bias-good after a core found stopped while enabled, kick node discharged
     - at most 250
     - 33.84
     - 55.2
     - 18.6
     - us
     - transistors, both biquads extracted
     - met on the schematic
   * - input-referred noise, 1 Hz to 5 kHz, at 0 and 70 C at each corner
     - at most 60
     - 45.94 to 51.25
     - 52.16 to 58.97
     - 41.5 to 45.47
     - uVrms
     - transistors, both biquads extracted
     - met on the schematic
   * - input-referred noise, 1 Hz to 5 kHz, at slow and 70 C, at 1.08 and 1.32 V
     - at most 60
     - 
     - 58.2 to 58.97
     - 
     - uVrms
     - transistors, both biquads extracted
     - met on the schematic
   * - bias block alone, enable to bias-good, worst fixed-seed mismatch sample (30 fixed-seed samples)
     - at most 250
     - 29.76 to 34.3
     - 
     - 15.95 to 20.94
     - us
     - bias block alone, schematic
     - met on the schematic
   * - bias block alone, kick node 280 to 300 us after enable, worst fixed-seed mismatch sample (30 fixed-seed samples)
     - at most 20
     - 6.109 to 8.333
     - 
     - 5.957 to 7.658
     - mV
     - bias block alone, schematic
     - met on the schematic

Front mode (front_en high), from the same run. The noise row is an estimate from .noise with the choppers static, in which every white term is kept and the flicker terms of the devices between the choppers are removed, because chopping moves them to 16.384 kHz. The unchopped figure is given below the table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 6 15 15

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - View
     - Status
   * - front-mode gain, DC output over DC input of a chopped transient, sequencer acting
     - at least 7.5, at most 8.5
     - 7.964
     - 7.977
     - 8.114
     - 
     - transistors, both biquads extracted
     - met on the schematic
   * - front-mode power-down release to output within 1% of final, DC input, sequencer and chop acting
     - at most 1000
     - 640.8
     - 818.6
     - 455.3
     - us
     - transistors, both biquads extracted
     - met on the schematic
   * - front-mode active power of the analog supply
     - at most 25
     - 10.18
     - 
     - 
     - uW
     - transistors, both biquads extracted
     - met on the schematic
   * - front stage and its bias line alone, against its budget
     - at most 8
     - 5.47
     - 
     - 
     - uW
     - front stage and bias, schematic
     - met on the schematic (stretch)
   * - front-mode input-referred noise, 1 Hz to 5 kHz, estimated from .noise with the choppers static
     - at most 12
     - 7.13
     - 7.45
     - 6.8
     - uVrms
     - transistors, both biquads extracted
     - met on the schematic
   * - front-mode noise estimate at 0 and 70 C at each corner
     - at most 12
     - 6.78 to 7.58
     - 7.45 to 8.45
     - 6.25 to 6.8
     - uVrms
     - transistors, both biquads extracted
     - met on the schematic
   * - front stage's input-referred offset residue, front-mode output less direct-mode output over the gain (4 fixed-seed samples)
     - at least -50, at most 50
     - -0.1345 to 0.1663
     - 
     - 
     - uV
     - transistors, both biquads extracted
     - met on the schematic
   * - chopping ripple at the output, worst fixed-seed mismatch sample (4 fixed-seed samples)
     - at most 200
     - 0.6296 to 23.8
     - 
     - 
     - uVpp
     - transistors, both biquads extracted
     - met on the schematic
   * - front-mode CMRR at 50 Hz with the choppers static, worse phase, worst fixed-seed sample (30 fixed-seed samples)
     - at least 60
     - 99.6 to 149.5
     - 
     - 
     - dB
     - transistors, both biquads extracted
     - met on the schematic
   * - front-mode -3 dB frequency at the best trim code, choppers static
     - at least 4.7, at most 5.3
     - 5.159
     - 5.152
     - 5.204
     - kHz
     - transistors, both biquads extracted
     - met on the schematic
   * - power-down analog supply current with front_en high, sequencer in reset, clock stopped
     - at most 100
     - 
     - 
     - 64.61
     - nA
     - transistors, both biquads extracted
     - met on the schematic
   * - phase margin of the front stage's common-mode feedback loop, choppers static
     - at least 45
     - 56.68
     - 56.29
     - 57.64
     - deg
     - transistors, both biquads extracted
     - met on the schematic
   * - front stage alone on a 2 pF load, DC output over DC input of a chopped transient
     - at least 7.5, at most 8.5
     - 7.961
     - 7.975
     - 8.112
     - 
     - front stage and bias, schematic
     - met on the schematic

.. list-table::
   :header-rows: 1

   * - Front mode, input-referred, 1 Hz to 5 kHz
     - Estimate (uVrms)
     - Unchopped (uVrms)
     - Flicker removed (uVrms)
   * - tt, corner temperature
     - 7.13
     - 8.02
     - 3.66
   * - tt, 0 C
     - 6.78
     - 7.61
     - 3.46
   * - tt, 70 C
     - 7.58
     - 8.56
     - 3.97
   * - slow, corner temperature
     - 7.45
     - 8.37
     - 3.81
   * - slow, 0 C
     - 7.45
     - 8.37
     - 3.81
   * - slow, 70 C
     - 8.45
     - 9.52
     - 4.38
   * - fast, corner temperature
     - 6.80
     - 7.78
     - 3.78
   * - fast, 0 C
     - 6.25
     - 7.05
     - 3.26
   * - fast, 70 C
     - 6.80
     - 7.78
     - 3.78

Biquad1 alone (``signoff/biquad1.toml``), from the same CI run:

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 6 15 15

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - View
     - Status
   * - systematic CMRR at 5 kHz of biquad1 alone, extracted, no mismatch
     - at least 50
     - 96.65
     - 96.57
     - 96.91
     - dB
     - biquad1 extracted
     - met
   * - systematic CMRR at 5 kHz of biquad1 alone, extracted, no mismatch, with every net pair of the cells wired alike
     - at least 90
     - 96.65
     - 96.57
     - 96.91
     - dB
     - biquad1 extracted
     - met
   * - half-to-half extracted capacitance difference, worst integrating node pair of biquad1, at the specification's 0.2%
     - at most 0.2
     - 0.0007693
     - 0.0007693
     - 0.0007693
     - %
     - biquad1 extracted
     - met
   * - half-to-half extracted capacitance difference, worst differential net pair of biquad1 other than the integrating nodes (the cells' inner pairs and the inputs)
     - at most 0.1
     - 0.0891
     - 0.0891
     - 0.0891
     - fF
     - biquad1 extracted
     - met
   * - least margin of any part of an N+ area outside NWell to the 20 um of LU.b
     - at least 0
     - 0.22
     - 0.22
     - 0.22
     - um
     - biquad1 layout
     - met
   * - N+ areas outside NWell with a part farther than 20 um from a substrate tie
     - at most 0
     - 0
     - 0
     - 0
     - 
     - biquad1 layout
     - met
   * - least margin to the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2
     - at least 0
     - 0.16
     - 0.16
     - 0.16
     - um
     - biquad1 layout
     - met
   * - spaces beside wide metal below the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 
     - biquad1 layout
     - met
   * - distance between the area-weighted gate centroids of a pair's two devices, worst quad
     - at most 0.1
     - 0
     - 0
     - 0
     - um
     - biquad1 layout
     - met
   * - larger half of a pair device over its smaller half, less one, worst device
     - at most 1
     - 0
     - 0
     - 0
     - %
     - biquad1 layout
     - met

Biquad2 alone (``signoff/biquad2.toml``), from the same CI run:

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 6 15 15

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - View
     - Status
   * - systematic CMRR at 5 kHz of biquad2 alone, extracted, no mismatch
     - at least 50
     - 118.7
     - 117.9
     - 119.7
     - dB
     - biquad2 extracted
     - met
   * - systematic CMRR at 5 kHz of biquad2 alone, extracted, no mismatch, with every net pair of the cells wired alike
     - at least 90
     - 118.7
     - 117.9
     - 119.7
     - dB
     - biquad2 extracted
     - met
   * - half-to-half extracted capacitance difference, worst integrating node pair of biquad2, at the specification's 0.2%
     - at most 0.2
     - 0.0004022
     - 0.0004022
     - 0.0004022
     - %
     - biquad2 extracted
     - met
   * - half-to-half extracted capacitance difference, worst differential net pair of biquad2 other than the integrating nodes (the cells' inner pairs and the inputs)
     - at most 0.1
     - 0.0891
     - 0.0891
     - 0.0891
     - fF
     - biquad2 extracted
     - met
   * - least margin of any part of an N+ area outside NWell to the 20 um of LU.b
     - at least 0
     - 0.22
     - 0.22
     - 0.22
     - um
     - biquad2 layout
     - met
   * - N+ areas outside NWell with a part farther than 20 um from a substrate tie
     - at most 0
     - 0
     - 0
     - 0
     - 
     - biquad2 layout
     - met
   * - least margin to the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2
     - at least 0
     - 0.16
     - 0.16
     - 0.16
     - um
     - biquad2 layout
     - met
   * - spaces beside wide metal below the wide-metal spacing rules
     - at most 0
     - 0
     - 0
     - 0
     - 
     - biquad2 layout
     - met
   * - distance between the area-weighted gate centroids of a pair's two devices, worst quad
     - at most 0.1
     - 0
     - 0
     - 0
     - um
     - biquad2 layout
     - met
   * - larger half of a pair device over its smaller half, less one, worst device
     - at most 1
     - 0
     - 0
     - 0
     - %
     - biquad2 layout
     - met

Trim, from the ``trim`` bench of the same run:

.. list-table::
   :header-rows: 1

   * - Trim code
     - tt (kHz)
     - slow (kHz)
     - fast (kHz)
   * - 0
     - 7.642
     - 6.355
     - 10.014
   * - 1
     - 6.861
     - 5.716
     - 8.906
   * - 2
     - 6.190
     - 5.155
     - 7.992
   * - 3
     - 5.648
     - 4.711
     - 7.247
   * - 4
     - 5.161
     - 4.295
     - 6.601
   * - 5
     - 4.772
     - 3.978
     - 6.067
   * - 6
     - 4.419
     - 3.682
     - 5.600
   * - 7
     - 4.122
     - 3.441
     - 5.204
   * - best code
     - 4
     - 2
     - 7
   * - range left beyond it (%)
     - 20.1
     - 23.3
     - 0.0

Wake-up timing, from the ``wakeup`` bench of the same run:

.. list-table::
   :header-rows: 1

   * - Wake-up, 80 mV DC input
     - tt
     - slow
     - fast
   * - bias_good after enable (us)
     - 32.2
     - 52.3
     - 17.8
   * - shorts open after enable (us)
     - 168.6
     - 199.1
     - 168.6
   * - output within 1% after enable (us)
     - 641.5
     - 794.0
     - 452.5
   * - ready after enable (us)
     - 595.9
     - 626.4
     - 595.9

.. end results

Typical curves
--------------

The curves come from the same run as the table above, drawn by
``doc/datasheet_plots.py``. The response is taken at mid code, where the
transistor filter (both biquads extracted) and the model are compared at each
corner. The noise density is input-referred, at mid code, in direct mode and in front
mode with the choppers static, where the front stage's flicker noise is still
unchopped. The wake-up
waveform is the differential output for an 80 mV DC input, with the
sequencer's signals at the slow corner below it.

.. image:: plots/response.png

.. image:: plots/trim.png

.. image:: plots/noise.png

The gain in both modes comes from the model bench of the same run at mid code:
the transistor macro in direct mode, in front mode with the choppers static,
and the model in front mode.

.. image:: plots/modes.png

.. image:: plots/wakeup.png

Further characteristics
-----------------------

These come from ``make extras`` on commit d980c21, before the transconductor
took three quarters of its former current (d3406bd), and were not run again on
the present cells. They are written with their methods and times into the datasheet records
(*Datasheet records*, generated by ``doc/extras.py``). They are outside the
sign-off. Every figure is at tt and mid code on the whole filter with both
biquads extracted and the bias block and the front stage from their
schematics, in direct mode unless the row says otherwise. The input
impedance while chopping comes from the front stage with its bias block
alone, both from their schematics.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - PSRR at 50 Hz, referred to the input, nominal / worst of 30 samples / median
     - 110.2 / 68.4 / 96.3 dB
   * - PSRR at 1 kHz, referred to the input, nominal / worst of 30 samples / median
     - 84.1 / 67.6 / 83.7 dB
   * - -3 dB frequency at mid code, 0 / 27 / 70 C
     - 5.1867 / 5.1723 / 5.1801 kHz (-0.13% from 0 to 70 C, 0.36% spread)
   * - group delay at DC / 1 kHz / 2 kHz
     - 83.36 / 84.63 / 89.16 us (5.81 us variation up to 2 kHz)
   * - input capacitance, differential / common mode per pin, direct mode
     - 0.928 / 0.215 pF
   * - input capacitance, differential / common mode per pin, front mode, choppers static
     - 1.208 / 0.126 pF
   * - differential input resistance, direct mode
     - 0.82 MOhm (R_d of the off front stage through the bypass)
   * - differential input resistance while chopping, front mode
     - 12.7 MOhm (1/(4 C f_chop) gives 12.6 MOhm)
   * - input bias current per pin, front mode
     - -87.7 pA (out of the pin), offset current below 0.01 pA
   * - front-mode input range, differential DC at which the gain falls by 1%, tt / slow / fast
     - 10.16 / 9.25 / 8.75 mV

The direct-mode input resistance of 0.82 MOhm loads a 1 kOhm-per-half source
by about 0.25%, which the direct-mode rows above include.

Wake-up
-------

Enable raises bias_en at once. When the bias core runs, the filter raises
bias_good. The cells' bias lines settle after that, before ready. bias_good
passes the sequencer's two synchronising flops. The node
shorts open on the fifth rising clock edge after bias_good rises (169 to
199 us), and ready rises 14 clock periods (427 us) later. If bias_good falls
while running, the shorts close and the count starts again. Enable low or
rst_n low clears the sequencer at once, with or without a clock, so no state
survives a power-down. At tt and slow the output reaches 1% of its final
value after ready (641.5 and 794.0 us against 595.9 and 626.4 us after enable,
from the wake-up table above).

Model
-----

The Verilog-A model describes each transconductor as a degenerated pair: its
transconductance, output conductance, input offset, a large-signal law fitted
to its DC transfer curve, and white and flicker noise, and each node as its
capacitance. The ``model`` bench takes every parameter from block simulations
at the same corner, then simulates the model filter and the transistor filter
at mid code and compares their -3 dB frequencies (row ``model_agreement``).

.. begin model: generated by doc/datasheet.py, do not edit

From the ``model`` bench of ``bash .ci/run on a fresh clone; its signoff runs of signoff/biquad1.toml, signoff/biquad2.toml and signoff/natsym.toml all ended SIGNOFF PASS`` on commit 3000c37. Each cell's figures come from that cell alone at mid code on its schematic, biased by the bias block, and its offset sigma from 30 fixed-seed mismatch samples of the cell. Noise is input-referred. The front stage is a continuous-time gain stage with one pole, fitted from the front stage with its bias line alone with the choppers static; chopping is not modelled, and its offset is left at zero because chopping reduces it to the residue that the offset bench measures.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Model parameter
     - tt
     - slow
     - fast
   * - -3 dB frequency, transistors (kHz)
     - 5.159
     - 4.294
     - 6.601
   * - -3 dB frequency, model (kHz)
     - 5.182
     - 4.301
     - 6.659
   * - gm_1u26: Gm (uS)
     - 1.438
     - 1.302
     - 1.684
   * - gm_1u26: output conductance (nS)
     - 6.29
     - 5.31
     - 8.55
   * - gm_1u26: V_lin (mV)
     - 114
     - 103
     - 138
   * - gm_1u26: input capacitance (pF)
     - 1.99
     - 1.89
     - 2.09
   * - gm_1u26: offset sigma (mV)
     - 0.127
     - 0.125
     - 0.13
   * - gm_1u26: white noise (nV/rtHz)
     - 191
     - 192
     - 189
   * - gm_1u26: flicker noise at 1 Hz (nV/rtHz)
     - 1.2e+03
     - 1.18e+03
     - 1.25e+03
   * - gm_2u33: Gm (uS)
     - 2.671
     - 2.424
     - 3.133
   * - gm_2u33: output conductance (nS)
     - 11.7
     - 9.92
     - 15.9
   * - gm_2u33: V_lin (mV)
     - 113
     - 102
     - 137
   * - gm_2u33: input capacitance (pF)
     - 2.62
     - 2.49
     - 2.79
   * - gm_2u33: offset sigma (mV)
     - 0.102
     - 0.103
     - 0.101
   * - gm_2u33: white noise (nV/rtHz)
     - 139
     - 139
     - 137
   * - gm_2u33: flicker noise at 1 Hz (nV/rtHz)
     - 1.18e+03
     - 1.16e+03
     - 1.22e+03
   * - gm_0u96: Gm (uS)
     - 1.138
     - 1.03
     - 1.337
   * - gm_0u96: output conductance (nS)
     - 4.78
     - 4.03
     - 6.57
   * - gm_0u96: V_lin (mV)
     - 109
     - 98.1
     - 132
   * - gm_0u96: input capacitance (pF)
     - 1.86
     - 1.77
     - 1.96
   * - gm_0u96: offset sigma (mV)
     - 0.0986
     - 0.0982
     - 0.1
   * - gm_0u96: white noise (nV/rtHz)
     - 214
     - 214
     - 211
   * - gm_0u96: flicker noise at 1 Hz (nV/rtHz)
     - 1.19e+03
     - 1.17e+03
     - 1.23e+03
   * - front mode: gain, transistors
     - 7.899
     - 7.939
     - 8.02
   * - front mode: gain, model
     - 7.898
     - 7.941
     - 8.018
   * - front mode: -3 dB frequency, transistors (kHz)
     - 5.158
     - 4.293
     - 6.6
   * - front mode: -3 dB frequency, model (kHz)
     - 5.18
     - 4.3
     - 6.656
   * - front stage: gain, choppers static
     - 8.038
     - 8.064
     - 8.202
   * - front stage: output pole into 2 pF (kHz)
     - 184
     - 167.2
     - 204.1
   * - front stage: white noise (nV/rtHz)
     - 55.9
     - 56.8
     - 56
   * - node x1, one half (pF), extracted biquad1
     - 40.84
     - 44.82
     - 36.86
   * - node x2, one half (pF), extracted biquad1
     - 40.65
     - 44.63
     - 36.67
   * - node x3, one half (pF), extracted biquad2
     - 40.68
     - 44.67
     - 36.7
   * - node x4, one half (pF), extracted biquad2
     - 40.73
     - 44.71
     - 36.75

.. end model

Linearity and offset
--------------------

``make sweeps`` runs these records on the model at each corner. They are not
part of CI. The model's offset spread comes from 30 mismatch samples of each
cell alone, and gives a slightly wider distribution than the 30 samples of the
whole transistor filter in the offset row above. The model's large-signal law
(tanh of a fifth-order polynomial) is fitted to each cell's own DC transfer
over twice full scale. In *Sweeps on the model* (``make sweeps`` on 0a513f6)
its THD lies within 7% of the transistor filter's at 80, 160 and 320 mVpp at
every corner. The table and the two plots below still come from the sweeps
run on 8b2cf83, with the earlier law, which read 15 to 25% low below full
scale; a rerun of ``make sweeps`` on d980c21 stopped at the slow corner (its
transistor THD run was held while CI ran and passed its 30-minute limit).
All of these sweeps predate d3406bd, which runs the transconductors at three
quarters of their former current with less fixed degeneration, so they do
not describe the present cells. Reruns of ``make sweeps`` on d3406bd and
6be2563 ran beside CI and other runs: the first stopped when a transistor THD
run at fast passed its 30-minute limit, and the second was stopped by hand
while its slow corner's transistor THD runs neared that limit, so neither
wrote a record.

.. begin sweeps: generated by doc/datasheet.py, do not edit

From ``make sweeps`` on commit 8b2cf83, on the model with the parameters of its own model bench runs at each corner. The full record, with the transistor filter's THD beside the model's at typical, is in *Sweeps on the model*.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD at 160 mVpp (%)
     - THD at 320 mVpp (%)
     - offset, mean +- 3 sigma (mV)
     - draws
   * - tt
     - 1.01
     - 6.14
     - -1.75 to 1.74
     - 300
   * - slow
     - 1.56
     - 8.98
     - -1.72 to 1.71
     - 300
   * - fast
     - 0.47
     - 2.93
     - -1.83 to 1.82
     - 300

.. end sweeps

.. image:: plots/thd.png

.. image:: plots/offset.png

Layout
------

Both biquads are drawn by one script (``layout/biquads.tcl``), each as a cell
of its own, and each passes the PDK's DRC and LVS in its own configuration
(``signoff/biquad1.toml``, ``signoff/biquad2.toml``). Biquad1 measures
597 x 1812 um and biquad2, whose damping cell is ``gm_0u96``, 597 x 1977 um.
Each holds 63% of the PDK's recommended MIM total per chip (MIM.gR), so each
cell passes the rule, but the macro as a whole holds 126% of it. The
recommendation is therefore not met by the macro, and a chip that uses Natsym
must account for it. The macro is never drawn as one cell for the same
reason, and ``natsym`` stays hand-written SPICE over the two extracted cells.

.. begin mim: generated by doc/datasheet.py, do not edit

MIM area of the GDS that ``bash .ci/run on a fresh clone; its signoff runs of signoff/biquad1.toml, signoff/biquad2.toml and signoff/natsym.toml all ended SIGNOFF PASS`` drew on commit 3000c37, measured by ``layout/mim_area.py``, against the PDK's recommended total per chip (MIM.gR, 174,800 um2).

.. list-table::
   :header-rows: 1

   * - Cell
     - MIM (um2)
     - of MIM.gR
   * - biquad1
     - 110,352
     - 63%
   * - biquad2
     - 110,352
     - 63%
   * - natsym (both biquads)
     - 220,703
     - 126%

.. end mim

Each transconductor is drawn as a mirror image about its own axis, with the
two nets of every differential pair wired alike, and its input pair as a
cross-coupled quad of halves whose two devices share one centroid. Only the
pair is free of a linear gradient, because the tails and the loads keep their
mirrored placement. The layout notes give each biquad's block CMRR at 5 kHz
and biquad1's net pairs at each step of the drawing.

Magic's extraction of this PDK holds no well-to-substrate capacitance, so
neither the schematic nor the extracted netlist carries the diode between each
pair well and the substrate. The design review puts it at about 0.13 pF per
pair source, the same on both halves because the wells are mirror images. It
shifts each cell's phase by about 1.2 mrad at 5 kHz and moves no row.

.. image:: biquad1.png
   :width: 45%

.. image:: biquad2.png
   :width: 45%

The sequencer is placed and routed by the PDK's stock OpenROAD flow
(``flow/run.sh``) on a 95 x 95 um die. In the ``flow`` bench of the run named
above it holds 43 standard cells with 743.9 um2 of cell area, routes with no
violation, and its worst slack over its own slow and fast corners with a 5%
derate is 18,310 ns for setup and 0.126 ns for hold. The die is larger than
the cells need, because the stock power grid needs a core wider than 54 um.

.. image:: natsym_wake.png

Open items
----------

At the run named above every row of the specification is met, and the
sign-off's list of open items (``signoff/pending``) is empty. The following
are not rows of the specification, and stay open:

- The macro's MIM exceeds the PDK's recommended total per chip (MIM.gR) by
  26%, although each biquad alone holds 63% of it (table under Layout).
- At the fast corner the best trim code is 7, the end of the range, with
  5.204 kHz and no code left beyond it. The fast, hot, low-supply crossing
  and the slow-MOS, fast-passives crossing ended there too, at 5.133 and
  5.085 kHz (``make crossings`` on a00dbd8, on the cells at their former
  current, not run again since). No three-bit binary ladder was
  found that leaves them a code without a step above 12% or more noise at
  mid code (design notes, Fast corner at the last trim code).
- The THD and offset sweeps under Linearity and offset, and the further
  characteristics, predate the present transconductor current and were not
  run again on it.
- The bias block and the front stage are simulated from their schematics
  with estimated wiring, and only the two biquads are drawn.
- The front-mode noise is an estimate from .noise with the choppers static,
  because ngspice has no periodic noise analysis, and the model of the front
  stage does not model chopping.
- The sign-off takes the front-mode offset and ripple over four chopped
  samples. The thirty-sample record of ``make front_offset`` is named under
  Further characteristics.

Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic
against the requirements, and again by a second reading of the plan and the
specification. Each finding below was worked as a concrete case. The table
keeps the failing case, its severity, the fix and the test or run that covers
it. A run named here is a bench of ``signoff/natsym.toml``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every pair's drain is the next cell's input, so its drain-source
       voltage equals its gate-source voltage. Long lv NMOS carry 130 nA at
       0.025 to 0.10 V at ff and 70 C, so an NMOS pair leaves saturation on
       full-scale peaks.
     - serious
     - PMOS pairs with the bulk on their own source, NMOS loads, vcm at
       0.38 V and an input common-mode range of vcm +- 20 mV.
     - ``response`` prints the pairs' least source-drain voltage and its
       margin over 4 kT/q with a full-scale input, at every corner.
   * - F2
     - x1 and x3 carry three cell outputs and the short's off conductance.
       At 36 dB per cell Q2 falls to 1.17 and the shape error reaches 1.4
       to 2.1 dB.
     - serious
     - Total loss on a node below 0.5% of G: at least 46 dB per cell, the
       short at most 0.1% of G, or a damping cell reduced by the predicted
       loss.
     - ``response`` (response_shape) at every corner.
   * - F3
     - Three CMFB loops share x1 and x3. With full-authority loads their
       offsets fight until two loads cut off, and the combined loop gain is
       three times one cell's.
     - serious
     - Each load is 80% fixed and 20% under its CMFB. Loop gain is measured
       in place with all loops closed.
     - ``stability`` on x1 to x4 with every loop closed; ``mismatch`` prints
       the largest spread of the CMFB control voltages between the parallel
       loops of x1 and x3.
   * - F4
     - With identical cells at 235 nA per half, tails and loads add 2.1
       times the floor, so noise reaches 62 uVrms at typical and 67 uVrms
       at slow.
     - serious
     - Bias current scaled with each cell's Gm (gm R about 3, the unit cell
       near 110 nA per half); budget split at slow into white at most 1.3
       times the floor and flicker at most 15 uVrms.
     - ``noise`` at every corner, with tail and load shares printed.
   * - F5
     - With the clock stopped the sequencer kept its done state, so the
       shorts opened before the bias was back; a short enable pulse left a
       stale bias_good.
     - serious
     - Enable low clears the synchroniser and counter asynchronously;
       bias_good is the detector AND bias_en; the macro closes the shorts
       while short is high or bias_en is low.
     - ``startup`` with 1 us and 10 us enable pulses; the sequencer's own
       Icarus bench is not built yet and is listed as pending.
   * - F6
     - Mid code was centred on a bare 40 pF node. Pair gates and the gain
       loss put typical at 4.63 to 4.74 kHz.
     - serious
     - Code 4 centred on the loaded node from the first run at typical.
     - ``response`` (function_typical) and ``trim`` (f3db_trimmed).
   * - R2.1
     - With 80% of each load fixed, x2 and x4 cannot reach vcm while the
       shorts are closed. Once a node passes about 0.1 V the fixed loads
       sink 88 nA of the 110 nA, so reaching 0.38 V takes about 600 us at
       typical and 800 us at slow, and the shorts open with x2 and x4 near
       0.15 V.
     - serious
     - While bias_en and short are both high, every shorted node pair is
       held at vcm by two switches in ``node_short`` (the bias block's
       precharge output). Their off conductance is part of the node loss.
     - ``wakeup`` prints each node's common-mode error when the shorts open,
       held within +-10 mV by the project's own row ``shorts_open_at_vcm``, and
       requires the output common mode to have settled within the same 1%
       window as the differential output. Run at slow with the precharge
       switches removed from a copy of the netlist, the case held: x2 and x4
       were 247 and 249 mV below vcm when the shorts opened and the output
       settled 862 us after enable, after ready had risen. With the switches
       the errors were below 0.2 mV and the output settled after 585 us.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - Logic on vdd leaks through its off NMOS, so "every path crosses an
       off PMOS" cannot hold.
     - Logic devices are named and kept narrow.
     - ``powerdown`` at fast.
   * - dvdd below vdd leaves a PMOS switch partly on.
     - dvdd stays within 0.1 V of vdd and every logic input is received by
       inverters on vdd.
     - Every bench drives the logic pins from dvdd through 1 kOhm.
   * - At ff and 70 C the reference's NMOS gate line sits near 0.05 V.
     - Start-up and bias_good sense the PMOS side.
     - ``startup`` at fast.
   * - gm is ln(K)/(n R_b), not ln(K)/R_b.
     - gm R is a resistor ratio within n only.
     - ``trim`` at every corner.
   * - gm R holds its mid value only at code 4.
     - Trim steps are checked at every code.
     - ``trim`` prints every code at every corner.
   * - The CMRR margin left out load mismatch under CMFB action.
     - Both paths are in the budget.
     - ``mismatch`` (cmrr_50hz).
   * - ready rose with the shorts opening.
     - ready rises 14 periods after the shorts open.
     - ``wakeup`` prints the ready time.
   * - x2 and x4 need about 140 us to slew from vss to vcm.
     - Superseded by R2.1.
     - ``wakeup``.
   * - Full-scale swing was claimed to move the common mode through the
       DDA's linear range.
     - Claim removed; a matched DDA shows no such error.
     - none needed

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
   * - ready was described as a settled output, but at tt and slow the output
       enters its 1% band after ready.
     - The datasheet gives ready as 14 clock periods after the shorts open.
     - ``wakeup`` prints both times.
   * - x2 and x4 need about 140 us to slew from vss to vcm.
     - Superseded by R2.1.
     - ``wakeup``.
   * - The kick node stuck at 0.17 to 0.33 V at ff and 0 C and on mismatch
       samples, so bias_good never rose.
     - Four matched clear units; the bias-good delay is cleared through two
       inverters.
     - ``bias_good_samples``, ``kick_cleared_samples``, ``wakeup_fast_cold``.
   * - A decade sweep stopped the noise integral at 4.47 kHz, hiding 63.6
       uVrms at slow and 70 C.
     - Sweeps end at 5 kHz; cells at 82 nA per unit, resistor drops kept.
     - ``noise_temperature``, ``noise_slow_hot``.
   * - Full-scale swing was claimed to move the common mode through the
       DDA's linear range.
     - Claim removed; a matched DDA shows no such error.
     - none needed

Third review, after the first cut
---------------------------------

The first cut's noise terms, trim codes, loop gains and wake-up waveforms were
read against the plan, and the revised plan was read once more against the
specification. Each case below was worked with section transfer functions
computed from the measured cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - Biquad2 damped its first integrator, so noise injected at its output
       node reached the input with a gain of 1/Q. Biquad1's second
       integrator gave 29% of the noise power and its damping cell 16%.
     - serious
     - Biquad2's damping cell sits on x4, which keeps the transfer and
       puts at most 1.02 times the input on x3. The gate loads of x3 and x4
       are equalised so that Q2 holds.
     - ``noise``, ``response`` (response_shape) and ``stability`` at every
       corner.
   * - R3.2
     - The first cut missed noise by 11 to 20%: 66.8 uVrms at typical and
       71.7 uVrms at slow. The excess was the loads (21% of the power), the
       tails (10%) and flicker (31%).
     - serious
     - Loads and tails spend their headroom as rppd drop under the MOS, and
       the pairs grow in gate area within the gate-capacitance budget.
     - ``noise`` at every corner and at the crossings, with the shares of
       pairs, resistors, tails, loads and flicker printed.
   * - R3.3
     - Mid code landed at 4.13 kHz at slow and 6.27 kHz at fast, so slow
       used code 2 and fast code 7 with 7% of range to spare, and a fast
       crossing could run out of range.
     - serious
     - Code 4 is re-centred on the redesigned cells, and the trim bench
       reports the best code, the range left beyond it and the step beside
       it.
     - ``trim`` (f3db_trimmed) at every corner, and at the crossings through
       ``make crossings``.
   * - R3.4
     - At the hot crossing (ss, wcs passives, 70 C, 1.08 V) noise at mid code
       is 14% above the slow corner, and the old budget reached 60.2 to
       60.7 uVrms there.
     - serious
     - Tails and loads budgeted at 0.55 of the floor's power, flicker at
       12 uVrms, and code 4 placed between 5.0 and 5.15 kHz at typical.
     - ``noise_slow_hot`` at slow and 70 C at 1.08 and 1.32 V, and
       ``noise_temperature`` at 0 and 70 C at every corner.
   * - R3.5
     - The constant-gm bias makes every current proportional to absolute
       temperature over an rppd, so a load's rppd drop is 1.26 times larger
       at 70 C than at 0 C. A load filled at slow leaves 31 mV for its MOS at
       70 C, and the node loss then ruins response_shape.
     - serious
     - The loads' rppd drop is at most about 0.17 V at 70 C, and the tails
       are checked at ss, 70 C and 1.08 V.
     - ``response`` prints the least saturation margin of the pairs, loads
       and tails at full scale, from net voltages, at every corner and at
       the hot crossings.
   * - R3.6
     - Widening the pair at L = 8 um for flicker lowers its source-gate
       voltage, and so its source-drain margin, by about 52 mV at ff and
       70 C, leaving about 33 mV.
     - serious
     - The pair grows in W and L together, near W/L of 2.5.
     - ``response`` prints the pairs' margin at fast and at the fast, hot,
       low-supply crossing.

Minor findings of the third review:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - The node loss was stated both per node and per cell, which disagree
       on x1.
     - One rule per node: the loss on every node stays below 1% of G.
     - ``response`` (response_shape) at every corner.
   * - Q2 follows the square root of the capacitance ratio of x4 and x3, and
       x4 now carries more gates and the output load.
     - The gate loads of x3 and x4 are equalised.
     - ``response`` (response_shape) at every corner.
   * - A MOS in strong inversion has V_eff of 0.75 V_ov, not 1.5 V_ov.
     - Favours rppd drop further; no change beyond R3.2.
     - ``noise`` shares.
   * - The plan still said x2 and x4 slew to vcm after the shorts open.
     - Replaced: the node shorts hold every node at vcm while short and
       bias_en are high.
     - ``wakeup`` (shorts_open_at_vcm).
   * - Signoff renumbers the devices of an extracted netlist, so device
       probes would void the runs once biquad1 is extracted.
     - The response and mismatch benches take the saturation margins and
       the CMFB load shares from net voltages through ``benches/inner_nets.py``,
       which finds each net under its schematic name or its flat extracted
       name, and the layout labels every probed inner net in the top cell.
       The noise shares are read by instance name in a block simulated from
       its schematic and by model and labelled nets in an extracted block,
       and the noise bench prints which view each block came from.
     - ``response``, ``mismatch`` and ``noise`` with the extracted biquad1
       in the sign-off run, and the pytest cases of ``inner_nets`` and
       ``noise_shares``.
   * - Magic's cap_cmim generator stops at 30 um a side, so the first cut's
       40.8 um units could not be drawn.
     - 32 units of 28.8 um per node half, in the schematic and the layout.
     - LVS of biquad1.
   * - 64 full-size dummies would take the MIM area to 95% of the kit's
       recommended per-chip total (MIM.gR).
     - The dummy ring is made of narrow MIM strips, and the datasheet states
       the MIM area against the rule.
     - The datasheet, which is not written yet and stands in the pending
       list.

Symmetry inside the cells
-------------------------

Biquad1's extracted layout was read net pair by net pair after its first
sign-off, and the plan for the common-centroid pairs was read against it. A
run named here is a bench of ``signoff/biquad1.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.5
     - The integrating nodes matched to 0.0018%, but every cell's own net
       pairs differed by 2 to 5% (3.25 fF at the pair sources, 3.17 fF at the
       first degeneration taps). A common-mode input moves the pair sources,
       so the block's CMRR at 5 kHz stopped at 78.4 dB at slow.
     - serious
     - capsym prints every differential net pair, and the cells are redrawn
       with both halves of every pair wired alike, aiming at 0.1 fF and
       90 dB.
     - ``capsym`` (``inner_pair_block``) and ``block``
       (``cmrr_5khz_block``, ``cmrr_5khz_symmetric``).
   * - R5.1
     - A one-row A B B A quad maps each pair device onto itself under the
       cell's mirror, so the outer and the inner device get different
       wiring and the 0.1 fF target cannot hold.
     - serious
     - A two-row cross-coupled quad (A B over B A), which the mirror maps A
       onto B.
     - ``capsym`` (``inner_pair_block``) and ``centroid``.
   * - R5.2
     - The channel tracks were handed out by sorted net name, so the two
       nets of every pair sat on different tracks with different neighbours,
       although every device was mirrored exactly.
     - serious
     - One track per pair, the p net left of the axis and the n net right of
       it, and nets that are their own mirror image on tracks of their own.
       The pair sources went from 3.25 to 0.99 fF and the block from 78.4 to
       84.4 dB at slow. The ports first kept tracks of their own too, which
       left inp beside outn and inn beside nothing alike (1.45 fF at the
       inputs with the quads). Their first rails are now twisted pairs, and
       the block reads 97.3 dB at slow with every inner pair within
       0.089 fF.
     - ``capsym`` (``inner_pair_block``), ``block`` and ``make couplings``.
   * - R5.3
     - A quad drawn A B over A B passes DRC, LVS (parallel halves are merged)
       and every bench, because no simulation sees a gradient and the
       extracted netlist has no coordinates.
     - serious
     - The centroid of each quad is measured on the GDS by
       ``layout/centroid.py``, tested on generated layouts with known
       answers, and one cell drawn A B over A B is planted as a fault.
     - ``centroid`` (``centroid_distance``, ``half_area_deviation``) and the
       fault ``tests/faults/quad_not_crossed.patch``.
   * - R5.4
     - Only the pair is free of a linear gradient. The tails and the loads
       stay mirrored, so a gradient across the axis still offsets the cell
       through them.
     - minor
     - The layout notes state it. No bench models gradients.
     - The layout notes (Transconductors).
   * - R5.5
     - Link tracks grouped by device would cross nine times, with residues
       of one sign, most of the 0.1 fF target.
     - minor
     - The links are ordered by pair (sources, then gates, then drains), so
       they cross three times. The ports' twisted first rails add one
       crossing each for the gates and the drains, which swap layers at
       their second crossing.
     - ``capsym`` (``inner_pair_block``).

Drawn cells and the MIM rule
----------------------------

The plan for drawing biquad2 was read against the PDK's recommended rules,
which the sign-off runs without waivers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.4
     - MIM.gR recommends at most 174,800 um2 of MIM per chip. Each drawn
       biquad holds 110,352 um2 (63%) and passes, but one cell holding both
       would hold 220,703 um2 (126%) and fail DRC, and the filter's 320 pF
       alone need about 213,000 um2, so no layout of the macro as one cell
       can pass.
     - serious
     - Biquad1 and biquad2 are drawn as separate cells, each with its own
       configuration of kind analog and its own block row, and ``natsym``
       stays hand-written SPICE over their extracted netlists. The bias
       block stays a schematic. The datasheet states each cell's MIM area
       and the macro's against MIM.gR, and lists the macro's excess as an
       open item for the chip.
     - DRC of each drawn cell (``signoff/biquad1.toml``,
       ``signoff/biquad2.toml``) and the datasheet's MIM table, measured on
       the GDS of the named run by ``layout/mim_area.py``.

Chopped front stage
-------------------

The front stage's first sizing was worked by hand from the measured cells
before any of it was drawn. Each case below uses the stage's own formulas:
Gm_f = 2/(R_s + 2/gm) for the degenerated pair and
A = (R_d/R_s) x/(x + 2) (1 - L) for the gain, with x = gm R_s and
L = g_out R_d/2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The first sizing took gm = 9 uS per device and gm R_s = 6, so R_s
       was 667 kOhm, whose thermal noise alone is 105 nV/rtHz. The tails
       and sinks, referred to the input through R_s, added 111 and
       108 nV/rtHz, so the stage reached 198 nV/rtHz at typical and
       221 nV/rtHz at 70 C against a budget of 60, and front-mode noise
       about 16 uVrms against 12. Tail and sink terms grow as (gm R_s)
       squared, so more current alone at x = 6 would have needed about
       11 uW.
     - serious
     - gm R_s near 3, with gm about 56 uS per device at 1.9 uA near weak
       inversion and R_s about 54 kOhm. That gives about 52 nV/rtHz at
       typical and 60 nV/rtHz at the hot crossing for about 5.5 uW.
     - The front-mode noise rows ``front_noise`` at every corner and
       ``front_noise_temperature`` at 0 and 70 C, with the removed flicker
       terms and the unchopped figure printed beside the estimate, and
       ``make crossings`` in front mode.
   * - R4.2
     - A 100 uV front-mode offset could not be met. The filter's own offset
       is not chopped, and its 1.6 mV as 3 sigma is 0.2 mV at the input in
       front mode, twice the limit with a perfect front stage. Sinks placed
       after the output chopper referred their mismatch to the input as
       sigma times 133 mV, so 0.1% of sink mismatch gave 0.4 mV.
     - serious
     - The sinks sit between the choppers, so only R_d and the CMFB follow
       the output chopper. The row is the front stage's own residue, the
       front-mode output less the direct-mode output on the same sample over
       the gain, at 50 uV, and the macro's whole front-mode offset is
       printed beside it. The filter passes 16.384 kHz at about 1/100 at the
       best-code corners, which gives 204 uVpp of ripple per mV of raw
       offset, so the raw offset is held to 0.9 mV as 3 sigma by the pair's
       area and the sinks' degeneration.
     - ``front_offset`` and ``front_ripple`` over the chopped mismatch
       samples at typical, with 30 samples recorded by
       ``make front_offset``, and the raw offset of the block bench
       ``front_block``.
   * - R4.3
     - R_d of 7.1 MOhm put the output pole at 22 kHz and the gain below
       7.5. R_d/2 of 3.56 MOhm against about 2 pF of biquad1's input gates
       and wiring gives a pole at 22.5 kHz, -0.21 dB at 5 kHz and a corner
       1.3% low. The drain nodes' output conductance of 22 nS per side
       against R_d/2 took 7% of the gain, which gave 7.41.
     - serious
     - R_d about 0.75 MOhm, which moves the pole to about 215 kHz. The loss
       term L (about 5%, independent of current) enters the gain formula,
       and R_d is set 5% high and re-centred from the first gain run.
     - ``front_gain`` at every corner from the chopped transient, the
       static AC gain printed by the trim bench in front mode,
       ``front_f3db_trimmed``, and the output pole printed by
       ``front_block``.

Design notes
============

Each note records a failure met while building the filter, its cause and its
fix. Figures are from the schematic unless a note says otherwise, and name
the bench that made them.

Mid code landed at 5.32 kHz
---------------------------

The first whole-filter run at typical (``response``, tt) put the -3 dB
frequency at mid code at 5.32 kHz, with the degeneration sized on a bare
40 pF node and ideal bias currents. The bias block's real currents and the
loaded nodes moved it. The fixed degeneration segment was lengthened from
51.6 um to 70 um per unit (``lfix`` in ``gen_gm_cell.py``), which put mid code
at 4.99 kHz on the next ``response`` run at tt.

Bias lines copied the wrong devices
-----------------------------------

The bias block was first drawn with single-device placeholders for the
reference devices of its lines, while the transconductor's tail became a PMOS
with ten rppd segments at its source and its load unit a long NMOS under a
cascode (both for noise and output conductance). A mirror whose two sides
differ sets no defined current. The bias generator now builds each vbp line
from an exact copy of the tail unit and each vbn line from one tail unit
feeding five load units, so the I/5 ratio is set by matched devices.

Per-device noise totals do not add up
-------------------------------------

With the kit's OSDI devices, ngspice's whole-device lines in the noise2 plot
(for example ``onoise_total_n.x.xmpair_p.nsg13_lv_pmos``) are larger than the
root sum of that device's own noise sources, and together they came to
83 uV against an ``onoise_total`` of 64.7 uV (``noise``, tt). The sources
themselves add up to ``onoise_total`` exactly. ``benches/noise_shares.py``
adds only the sources and fails when they miss ``onoise_total`` by more than
1% of its power.

Noise figure halved by mistake
------------------------------

The first ``noise`` deck divided the input-referred figure by two on the
argument that the referenced source carries half the differential signal. The
other half's source is quiet in a noise analysis, so the referenced source is
the whole differential input, and the first figure (33.4 uVrms) was half the
real one (66.8 uVrms). The division was removed.

The sequencer did not load
--------------------------

The sign-off replaces ``$ROOT`` only in a deck's own text. With the d_cosim
model card in ``benches/sequencer.inc``, ngspice looked for a file named
``$root/build/...``, printed a warning and left every sequencer output at 0,
so short was low in the power-down bench. The model card now sits in each
deck that uses the sequencer, and ``powerdown`` stops with an error when short
is not high.

ngspice also lower-cases the path in ``sim_args``, so a checkout whose path
held capitals could not load the sequencer. The model card now names the
compiled sequencer relative to the working folder, and the control section of
``wakeup`` and ``powerdown`` moves to ``build/rtl`` before the first analysis,
when d_cosim opens it. ``powerdown`` at fast, run from a clone under a path
with capitals, found short high and 28.1 nA.

Transconductor noise above its budget
-------------------------------------

The first cut of the transconductor gives 1.56 times the ideal floor of one
cell at 1 kHz (cell testbench at tt, ideal bias), and the whole filter gives
66.8 uVrms at typical, 71.7 at slow and 65.4 at fast (``noise``, schematic)
against the specification's 60 uVrms. Flicker is 31% of the noise power and
the tails and loads add 31% more white noise. The cause is that the loads and
tails spent their headroom as MOS overdrive, and the pairs (160 um^2 each) were
small. Six attempts followed, attempts 1 to 4 run with ``signoff sim ...
--schematic`` and attempts 5 and 6 on the extracted biquad1:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - noise tt / slow / fast (uVrms)
     - What stopped it
   * - 1
     - biquad2's damping moved to x4, pair 50/20, tail 40/40 over 10 x 120 um
       rppd, load units 3/80 each over 11.65 mm rppd
     - 48.5 at tt, flicker 11.3
     - pair gates about 4.2 pF on x1 after bootstrapping (10.5% of 40 pF)
   * - 2
     - pair 40/16, tail 20/20 over 10 x 150 um
     - 48.3 / 51.7 / 46.9, flicker 14.1 at tt
     - mid code at 5.31 kHz at tt, tail margin 43 mV at slow
   * - 3
     - pair 47/19, mid code re-centred (fixed segment 59 um)
     - 48.7 / 52.3 / 47.0; 60.0 at slow and 70 C with 120 um tail segments
     - tail margin 43 mV at slow with 150 um segments, and the hot crossing
       at the row's limit with 120 um
   * - 4
     - tail segments 130 um, fixed segment 53 um so that mid code sits near
       5.2 kHz on the schematic and near 5.1 kHz once the drawn biquad1 adds
       its wiring
     - 47.8 / 51.2 / 46.4, 58.1 at slow and 70 C
     - bias_good 244 us after enable at slow, against 250
   * - 5
     - tails 14/14 instead of 20/20
     - 47.9 at tt, 58.3 at slow and 70 C
     - tail margin 45.3 mV at ss with bcs passives, 1.08 V and 0 C
       (``make crossings`` on the extracted biquad1)
   * - 6
     - tail segments 110 um
     - 59.2 at slow and 70 C on the extracted biquad1, tail margin 55.6 mV
       at ss with bcs passives
     - met

Attempt 6 is the design. Its pair gates load x1 with about 3.7 pF (cgg of the
op point times Gm/gm, which is the part the source does not follow), 9.2% of
the node. Its flicker is 13.4 uVrms at typical, over the 12 uVrms of the
plan's budget, because a larger pair pushes the gate load over its own budget
and smaller tails settle the bias lines too slowly. The load drop was not
raised further: a 12.5 mm load resistor gave 57.8 uVrms at the hot crossing
but left 44.7 mV of load margin at fast and 1.08 V.

Bias lines slowed by the larger tails
-------------------------------------

With 20/20 um tails the vbp line of the unit cells carries the gates of 24
tails and DDA tails, about 150 pF, charged by a reference current of about
100 nA. ``startup`` at slow then measured the line within 5 mV of its final
value 244 us after enable, against the 250 us of bias_startup (53 us in the
first cut). Tails of 14/14 um halve that load: 130 us at slow, at the cost of
0.4 uVrms of noise at the hot crossing. Tails of 10/10 um gave 77 us but
58.7 uVrms there, because the tails' flicker grows as their area shrinks.

Fingered load units with a resistor each
----------------------------------------

The first noise redesign gave every 3/80 um load finger its own 11.65 mm rppd
in parallel with the others, which set the right drop but needed about 233 mm
of rppd per transconductor. The fingers of one device share one source, so
one resistor of the parallel value gives the same drop and the same noise.
The load (four fingers), the CMFB load (one) and each DDA diode (five) now
have one rppd each, 34 mm per transconductor in all, and the bias lines follow.

Degeneration not scaled by the current ratio
--------------------------------------------

With the degeneration scaled by exactly 1/1.85 and 1/0.76, gm_2u33 came out at
1.745 times the unit cell instead of 1.85, because the pair's gm does not
follow its current exactly at these levels, so Q1 would have been 6% high.
The variants' scale factors were set from the cell testbench instead (0.4803
and 1.362), which puts the ratios within 1%. After the noise redesign they were
set again from the whole filter's shape, by sweeping both in the ``response``
deck at typical: 0.47 and 1.26 give 0.13 dB of shape error, where the old
factors gave 0.72 dB.

Operating point in a starved bias state
---------------------------------------

At slow, ngspice's DC solver hit singular matrices, fell back to gmin and
source stepping, and settled the bias core at a starved point (pcore 0.76 V
instead of 0.72 V, every line nearly off), so the AC benches at slow measured
a dead filter (``response`` gave 0.023 kHz). A transient started from that
point reaches the running state (pcore 0.72 V, bias_good high) within 300 us,
so the circuit does not stay there. A shunt of 1 TOhm from every node to
ground (``rshunt`` in the sign-off configuration) lets the solver converge
directly to the running point; it adds 1 pS to a node loss of nanosiemens.

Start-up armed only by events
-----------------------------

The first start-up circuit was armed in power-down and cleared by the core's
current, with nothing to restart a core that stopped while enabled: its kick
node then drifts low through leakage and the zero-current state holds. A weak
static pull-up (PMOS 0.15/100 um, off in power-down) now keeps the kick armed
whenever the core carries no current, and the sense mirror was made a full
copy of the core device. The pull-up was taken to carry about 20 nA and the
running core to override it at every corner; it carries 56 nA at tt, and the
note "Kick node stuck part-way" gives where the clear lost.

Shorted nodes far from vcm when the shorts opened
-------------------------------------------------

With 80% of each load fixed, a node that starts at vss and is driven by one
cell has only 20% of its tail current left to charge it once the fixed loads
conduct. In a copy of the netlist without the precharge switches, the
``wakeup`` bench at slow found x2 and x4 247 and 249 mV below vcm when the
shorts opened, and the output settled 862 us after enable, after ready. The
node short now also ties both halves to vcm while short and bias_en are both
high; the same run with the switches gave errors below 0.2 mV and 585 us.

Power-down operating point needs the transient fallback
-------------------------------------------------------

In power-down every integrating node pair is shorted but otherwise held only
by off devices and capacitors, so the DC solver finds no unique value for it
and ngspice falls back to a transient operating point in the ``wakeup`` and
``startup`` benches (the sign-off notes it). The nodes then sit where leakage
puts them, as on silicon; the precharge switches bring them to vcm once
bias_en rises, and ``wakeup`` checks that with the ``shorts_open_at_vcm`` row.

Inner nets unnamed in the extracted biquad1
-------------------------------------------

The first runs of the whole filter on the extracted biquad1 voided
``response`` and ``mismatch``: the benches probed the transconductors' inner
nets by their schematic names, and the sign-off keeps only the top cell's
labels and names a net only where LVS matches it to exactly one schematic net.
xgin and xgfb are identical cells, so their inner nets came out unnamed, and
the post script stopped on "no vector for net xdut.xbq1.xgin.xcore.lf_p". The
benches now save every node and ``benches/inner_nets.py`` finds each net under
its schematic name or its flat extracted name, and the layout labels every
probed inner net in the top cell (``xgin_xcore_lf_p`` and so on). The
saturation margins and load shares come from net voltages only, never from
device probes, which the extraction renumbers.

Mid code above the planned window after extraction
--------------------------------------------------

The plan places code 4 between 5.0 and 5.15 kHz at typical. The schematic puts
it at 5.26 kHz and the extracted biquad1 at 5.18 kHz (``response``, tt), 0.6%
above the window, because the fixed degeneration was set for the noise at the
slow and hot crossing (59.2 uVrms there on the extracted biquad1), and the
drawn wiring lowered the corner by 1.4%, less than the 3% allowed for. The trim
still lands every corner and crossing inside 4.7 to 5.3 kHz, but the fast
corner uses code 7 with no range left beyond it (5.17 kHz at fast and 1.08 V),
so no code is left for a process beyond the kit's fast corner.

Icarus reads a known concatenation as unknown
---------------------------------------------

The first run of the sequencer's testbench reported 152 failures of its
"outputs known" check. Icarus 13 returns 1 from ``$isunknown({a, b})`` even
when every bit of the concatenation is known. The bench now tests each output
on its own, and the bench and the reset test gave no failure and no unknown
output (``logic``, 787 checks and 2688 reset samples).

Unknown output at time zero in the reset test
---------------------------------------------

The reset test counted one unknown value of short at 0 ns, while rst_n was
already low. The value exists only before the output gates are first
evaluated. The test now samples each output 1 ps after a change, and no
unknown remained (``logic``).

Stock power grid needs a wider core
-----------------------------------

The first floorplan of the sequencer, an 80 x 80 um die, stopped the flow with
PDN-0185, because the stock grid's TopMetal1 straps need a core wider than
54 um. The die is now 95 x 95 um with a 60 x 60 um core, about 20% used by
43 cells (``flow``). Yosys also wrote a history file under HOME, so the flow
script points XDG_STATE_HOME and XDG_RUNTIME_DIR into its own work folder.

Model corner read high without the input loss and the coupling
--------------------------------------------------------------

The first model filter, with each cell's Gm, output conductance and
capacitances and with every extracted capacitance of biquad1 taken to
ground, put the -3 dB frequency 1.1%, 0.79% and 1.69% above the transistor
filter's at tt, slow and fast (``model``). Two effects were missing. The
pair's gate capacitance charges through the degenerated source, so each cell
input also draws a conductance (0.47 nS at slow to 2.2 nS at fast) and its
capacitive current lags. The extracted capacitance between signal nets
(212 fF from x1p to x1n) loads a node by the difference of the two halves, not
by their sum. The model now has the input conductance and the lagged gate
capacitance, and the couplings are capacitors between the nets, which gave
0.49%, 0.28% and 0.90% (``model``).

Model distortion reads low against the transistors
--------------------------------------------------

The model's law was first i = gm vlin tanh(u + cubic u^3), fitted to each
cell's DC transfer curve over +-400 mV. At typical it gave 0.207%, 1.01% and
6.14% THD at 80, 160 and 320 mVpp, where the transistor filter with both
biquads extracted gave 0.276%, 1.19% and 6.08% (``make sweeps`` on 8b2cf83).
The flat ends of the curve outweighed its bend in the fit, and two parameters
could not follow both, so the law bent too little below full scale. A 40 mV
peak sine through gm_1u26's DC transfer at typical has 0.221% THD, and only
0.178% through the fitted law (the transfer curve of the ``model`` bench at
tt on 15632d2, evaluated in Python).

The law now has a fifth-order term, i = gm vlin tanh(u + cubic u^3 +
quintic u^5), and is fitted over +-160 mV, twice the full-scale peak. Up to
the corner no cell input swings more than 4% above the filter input (an AC
run of the model filter with the parameters of the ``model`` bench at tt on
15632d2). The same sine gives 0.222% through the new law. The model
filter's THD is now 1% to 7% below the transistor filter's at every corner
and at 80, 160 and 320 mVpp, and at most 5% below it at 80 and 160 mVpp
(``make sweeps`` on 0a513f6, *Sweeps on the model*). The nonlinear gate and
junction capacitances and the CMFB loads, which the DC law leaves out, are
therefore a small part of the distortion at 1 kHz. THD from the model is
still quoted beside the transistor points, and no row depends on it.

Planted damping fault first described wrongly
---------------------------------------------

The first text of the damping-cell fault said that gm_0u96's Gm about doubles.
The model bench on the faulted copy showed 1.113 uS becoming 1.63 uS at
typical, about 1.5 times, with V_lin falling from 151 mV to 103 mV, and
response_shape missed by 7.15 to 7.37 dB at the three corners. The patch's
text now says about 1.5 times.

Transistor THD points found no devices
--------------------------------------

The first ``make sweeps`` with THD points on the transistor filter stopped on
"Unknown model type psp103va". The sweeps give ngspice their own start-up file,
which set only one thread, while the sign-off's start-up file also loads the
PDK's compiled devices. The sweeps' start-up file now loads them too, and
fails when one is missing. The next run gave 0.27%, 1.16% and 5.86% THD at 80,
160 and 320 mVpp (``make sweeps``, tt).

Pair sources left unmatched by the channel order
------------------------------------------------

Biquad1's first extraction matched its integrating nodes to 0.0018% but left
every cell's own net pairs 2 to 5% apart (3.25 fF at the pair sources), and
the block's CMRR at 5 kHz at 78.4 dB at slow. Each channel handed out its
tracks by sorted net name, so the two nets of a pair sat on different tracks
with different neighbours. Each pair now shares one track, split at the axis,
which gave 0.99 fF and 84.35 dB at slow (``signoff run
signoff/biquad1.toml``, extracted).

Port rails on tracks of their own
---------------------------------

With one track per pair and the quads drawn, the input cell's inp and inn
still differed by 1.45 fF and the block stopped at 84.3 dB at slow. ``make
couplings`` put the largest term on inp against x1n (11.4 fF) beside inn
against x1p (7.8 fF). Each port kept a track of its own, so in the gate
channel of xgin inp lay next to outn over 59 um and inn next to nothing of
the kind. The ports' first rails are now twisted pairs as well, each net on
its own side of one track and crossing to the other at the axis.

Trunk joint shorted x1p to x1n
------------------------------

The first build with twisted port rails failed LVS with one MIM, one NMOS and
one net missing. In biquads.tcl two stacks on the same trunk less than 2.5 um
apart are joined, and the joint was drawn on Metal3 as well as Metal4 and
Metal5. In xdamp, outp and inn both reach the x1n trunk, and their rails were
now 2 um apart with outn's rail, on x1p, between them. The joint's Metal3
shorted x1p to x1n. The joint is now drawn on Metal4 and Metal5 only, and LVS
matches.

Pair halves lowered the source-gate voltage
-------------------------------------------

Splitting each pair device into two 23.5/19 um halves for the quad moved the
pair sources of the whole filter (``response``, biquad1 extracted) by about
51 mV toward the gates at every corner. The least source-drain margin of the
pairs fell from 198.3, 257.8 and 131.1 mV to 146.9, 205.5 and 80.3 mV at tt,
slow and fast, and that of the tails rose by the same amount. A bare
operating point at tt, 130 nA per device, gave 0.380 V of source-gate voltage
for one 47/19 um PMOS and 0.328 V for two 23.5/19 um halves in parallel. At a
fixed current per width the PDK's model asks more source-gate voltage of a
wider finger above about 25 um (0.323 V at 10 um, 0.364 V at 40 um, 0.436 V
at 94 um). The halves stay in the design, because the quad needs them, and
every row stays met. Mid code at tt moved from 5.184 to 5.252 kHz.

Second GDS write in one Magic session
-------------------------------------

The first build of biquad2 drew both biquads in one Magic session and wrote
``biquad2.gds`` after ``biquad1.gds``. Biquad2 then failed DRC with 48
errors of EXTB.c (EXTBlock to pSD) and LVS with 18 rppd in the layout against
72 in the schematic (``signoff run signoff/biquad2.toml --only drc,lvs,pex``).
In the second file the four rppd cells that ``gm_1u26`` shares with biquad1
carried four small pSD shapes each in place of one rectangle over the body,
while the rppd cells of ``gm_0u96``, written there for the first time, were
whole. Each biquad is now drawn in a Magic run of its own, and the next run of
the same command passed DRC and LVS.

Damping fault hidden by the extracted biquad2
---------------------------------------------

The planted fault on ``gm_0u96`` changed only the schematic generator and was
built with ``make netlist``. Once the whole filter simulates the extracted
biquad2, the layout still draws ``gm_0u96`` with its own scale. On a copy
with that patch, ``signoff sim signoff/natsym.toml response --corner tt``
gave 5.170 kHz and 0.090 dB of shape error, exactly the figures without the
fault, so the fault check would have failed. The patch now changes the
layout's variant table as well, and the fault is built with ``make netlist
layout``. On a copy with the new patch, ``signoff run signoff/biquad2.toml
--only drc,lvs`` passed both, and ``response`` at tt gave 3.967 kHz and
6.95 dB of shape error, which misses ``response_shape``.

Fast corner at the last trim code
---------------------------------

The degeneration ladder is five fixed segments of 53 um and trim segments of
55.6 um (eight for bit 2, four for bit 1, two for bit 0), every length scaled
by rscale. On commit f58da66 the ``trim`` bench (biquad1 extracted) puts the
fast corner and two fast crossings on code 7 with no code beyond it:

.. list-table::
   :header-rows: 1

   * - Run
     - Code 4 (kHz)
     - Best code
     - At best code (kHz)
     - Range left (%)
     - Step beside it (%)
   * - tt
     - 5.252
     - 5
     - 4.857
     - 13.3
     - 8.1
   * - slow
     - 4.369
     - 3
     - 4.785
     - 26.6
     - 9.5
   * - slow_hot
     - 4.320
     - 2
     - 5.178
     - 23.2
     - 10.9
   * - fast
     - 6.574
     - 7
     - 5.232
     - 0
     - 7.3
   * - fast_hot_low_supply
     - 6.527
     - 7
     - 5.217
     - 0
     - 7.1
   * - ff_wcs
     - 4.530
     - 3
     - 4.972
     - 28.0
     - 10.5
   * - ss_bcs
     - 6.392
     - 7
     - 5.169
     - 0
     - 6.8

The corners ran as ``signoff sim signoff/natsym.toml trim --corner X`` and the
crossings with the arguments that ``crossings/crossings.py`` gives them
(``--at temp=70`` at slow, ``--at vdd=1.08 --at dvdd=1.08`` at fast, and
``crossings/passives.toml`` for ff_wcs and ss_bcs).

The reciprocal of the -3 dB frequency is linear in the code within 0.7% at
every run, as expected of a series ladder beside 2/gm. From that fit, the fast
corner and its crossings need 28 to 31% more series resistance than code 4 to
reach 5 kHz, and the slow corner and slow_hot 13 to 14% less. Code 4 cannot
move much. At tt it gives 5.252 kHz, 0.9% under the limit of function_typical,
and the noise at mid code rises faster than the resistance. Copies of the
``noise`` deck at slow and 70 C with the trim pins set to codes 3, 4, 5 and 6
gave 52.12, 58.43, 64.82 and 72.72 uVrms, about 1.3% of noise for 1% of
resistance. Lowering the fixed part to place code 4 higher makes every code
faster and takes fast further from 5 kHz.

A code to spare at fast therefore needs codes 5 and 6 to rise about 25% above
code 4 in two steps. A binary ladder repeats the same steps in ohms below code
4, where slow, slow_hot and ff_wcs land at 0.86 to 0.91 of code 4's
resistance, so there they grow past 12%. The fit found no ladder of three
binary segments that keeps code 4 within 1%, leaves fast, fast_hot_low_supply
and ss_bcs a code beyond the best one, and keeps every step beside a best code
below 14.2%. Two candidates were drawn and run on f58da66, each with the
generator and the drawn sizes changed together:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Ladder
     - Result
   * - A, code 4 kept
     - fixed 5 x 16.86 um, trim 9, 5 and 2 x 69.5 um
     - fast, fast_hot_low_supply and ss_bcs on code 6 with 7.8, 7.7 and 7.3%
       left, but steps of 14.7, 14.7 and 14.1% beside them, 14.3% at tt,
       13.7% at ff_wcs, 12.4% at slow and 12.3% at slow_hot. Code 4 at tt
       5.251 kHz, noise at slow and 70 C 58.45 uVrms.
   * - B, steps kept
     - fixed 5 x 78 um, trim 7, 4 and 2 x 61.5 um (code 4 8% higher)
     - fast on code 6 with 6.9% left and an 8.2% step, slow on code 1 with
       an 11.1% step, code 4 at tt 4.848 kHz, but noise at slow and 70 C
       65.28 uVrms against the noise row's 60. The other crossings were not
       run.

Neither holds, and the ladder is unchanged. A code to spare at fast needs
either about 10% less noise at mid code, so that code 4 can take the 8% of
candidate B, or a finer ladder than three binary bits. Every figure in this
note comes from the whole filter with biquad1 extracted from its layout and
biquad2 and the bias block from their schematics.

With both biquads extracted (``make crossings`` on a00dbd8) mid code is about
1.6% lower and the picture is the same: fast_hot_low_supply and ss_bcs stay
on code 7 at 5.133 and 5.085 kHz with no code beyond it, slow_hot uses code 2
at 5.105 kHz, and the noise at slow and 70 C reads 58.82 uVrms. The corners'
own figures are in the README's results.

CI over its time with both biquads extracted
--------------------------------------------

The first clean-clone CI with both biquads extracted (2548766) took 1526 s on
8 cores, over the 25 minutes that CI is held to. Biquad2's extracted netlist
roughly doubled the longest transients: the ``startup`` bench took 10 min
23 s at slow and ``wakeup`` about 6 min at each corner. The sign-off starts
benches in the order of the configuration, so ``startup`` began five minutes
into the whole filter's run, and the two drawn cells' configurations ran one
after the other. The whole filter now lists ``startup``, ``restart`` and
``wakeup`` first, and ``.ci/run`` runs ``signoff/biquad1.toml`` and
``signoff/biquad2.toml`` side by side before it. The next clean-clone CI
(65aa72e) took 1308 s with the same figures, and the last (7f77a23) 1206 s.

Front stage gain below 8 at first
---------------------------------

The first ``front_block`` run at tt (schematic) had R_d at 0.75 MOhm, 5% above
the lossless value, and gave a chopped gain of 7.29 and a static gain of 7.34.
The loss at the drain nodes and the pair's finite gm took more than those 5%.
R_d was re-centred from two gain runs to ten 161 um segments (about
0.81 MOhm), which gives a chopped gain of 7.98 at tt, 8.00 at slow and 8.08 at
fast in the final ``front_block`` runs. The output pole moved from 208 to
184 kHz at tt with it, which still moves the response at 5 kHz by less than
0.01 dB.

Front stage raw offset over its limit
-------------------------------------

With a pair of 640 um^2 per device, 1 um wide rppd in the tails and sinks, a
4/12 um sink unit and a 2/6 um cmfb unit, ten fixed-seed samples of
``front_block`` at tt gave a raw offset of 0.32 mV as one sigma, about 1 mV as
three, against 0.9 mV. Tail and sink currents refer to the input at about
85 mV per unit of relative mismatch, so they weigh as much as the pair. The
pair grew to 1000 um^2 per device at the same W/L, the rppd of the tails,
sinks and R_s went to 2 um width at the same resistance, the sink unit to
6/18 um and the cmfb unit to 3/9 um. Ten samples then gave 0.22 mV as one
sigma (|mean| plus three sigma 0.68 mV), and the edge loss rose from 0.69% to
0.96% with the larger drain nodes. After the power-down cuts below, ten
samples at each corner gave 0.11 mV as one sigma and 0.39 mV (tt), 0.38 mV
(slow) and 0.40 mV (fast) as |mean| plus three sigma. Ten samples fix sigma
only to about a quarter, and the two sets at tt differ by more than that.

Front stage leakage in power-down
---------------------------------

The first whole-filter ``powerdown`` run at fast with the front stage present
(direct mode, extracted biquads) drew 72.3 nA, 9.3 nA more than the same
bench without it (63.0 nA). A separate supply on the front stage in its
block bench, with bias_en low at fast, split this into 3.9 nA in the front
stage, of which 3.4 nA came through its two tails, and 5.4 nA in the bias
block (1.3 nA in the front line, 1.5 nA in the new logic, and about 1 nA of
gate current from vbp_front held at vdd into the tails). A PMOS cut above every
front tail unit, driven by fonb, and stacked pull-downs in the two receivers
whose outputs are high in power-down brought the bench to 69.5 nA, 6.5 nA
above the filter alone, against the front stage's 5 nA.

The remaining paths were found from each device's terminal currents in an
operating point of the bias block and the front stage alone at fast, with
bias_en low, short high and a separate supply on the front stage (a scratch
deck, schematic). The pull-up that held vbp_front at vdd carried 2.5 nA: 1.0 nA
through the line's off cut and its sinks, and the rest as gate current of the
tails, whose drains the off sinks pull to within 0.1 V of vss. In the logic,
every gate whose output is high in power-down with a single off NMOS below it
drew about 0.33 nA (chb_nand and hold_nand in direct mode, rx_fe2, fon_nand
and the hold inverter in front mode). The bypass NMOS, on in direct mode, took
0.33 nA each of gate current from byp.

Every NAND of the front logic got a third NMOS in its stack on the input that
is low in power-down, and rx_fe2 and the hold inverter became stacked
receivers. vbp_front is now pulled low when the stage is off, so the tails are
on behind their cuts and carry no gate current. Three pull-downs were tried,
each with the logic change, in ``powerdown`` at fast (extracted biquads) and
``front_block`` at fast (schematic):

.. list-table::
   :header-rows: 1

   * - Pull-down of vbp_front
     - Direct mode
     - Front mode
     - gain_chopped at fast
   * - none (pull-up to vdd, before)
     - 69.52 nA
     - not run
     - 8.0778
   * - one NMOS 0.15/0.13 um, gate fonb
     - 67.09 nA
     - not run
     - 8.0805
   * - two such NMOS stacked
     - 67.10 nA
     - 66.91 nA
     - 8.0792
   * - PMOS 0.15/1 um to vss, gate fon
     - 67.05 nA
     - 66.85 nA
     - 8.0785

The NMOS pull-downs leak into the line while the stage is on and raise the
tail current at fast. The PMOS has its gate above its source while the stage
is on and leaks far less. When off it leaves vbp_front at about 64 mV in the
scratch deck, 10 mV above the tails' drains. It is the design. The front stage
now adds 4.1 nA in direct mode and 3.9 nA in front mode to the 62.99 nA of the
filter alone. What is left is mostly in the stage
itself (about 1.9 nA in the scratch deck: 0.37 nA through each tail cut and
0.48 nA of junction current at each tail's drain and source), plus the bypass
gates in direct mode. The bypass could be opened in power-down with o_p and o_n
held at vcm in both modes, but that changes what the macro's input sees in
power-down and was not done.

``front_block`` after the change (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_chopped
     - gain_static
     - raw_offset_mv
     - power_uw
   * - tt
     - 7.985
     - 8.062
     - 0.000
     - 5.521
   * - slow
     - 8.003
     - 8.092
     - 0.000
     - 4.013
   * - fast
     - 8.079
     - 8.165
     - 0.000
     - 8.465

These match the figures before the change (the previous bias block, rerun at
tt and fast) to the third decimal, except power at fast, which rose from
8.460 uW. Most of that is in the bias
current with the front line off (direct mode), which the bench subtracts and
which fell by 2.7 nA with the leakage. The front stage's own supply rose by
1.6 nW (0.02%), and the raw offset is zero without mismatch. Noise and
offset over mismatch samples were not rerun.

Front stage common-mode loop
----------------------------

The front stage's CMFB loop was first checked only in a scratch deck with the
first sizes at tt, which gave 22.9 dB of loop gain, a 200 kHz crossover and
91 degrees. The ``stability`` bench now measures it in front mode in place, on
o_p and o_n with the choppers static at phase 0, in the same way as the
filter's loops. In place, with the final sizes and biquad1's extracted input
as its load, the crossover is about twice the scratch figure and the margin
well below it, though above the 45 degrees of the row. The cause of the
difference was not looked into. ``stability`` with ``--at front_mode=1``
(extracted biquads, schematic front stage and bias block) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at DC
     - Crossover
     - Phase margin
   * - tt
     - 24.1 dB
     - 402 kHz
     - 56.0 deg
   * - slow
     - 24.8 dB
     - 380 kHz
     - 55.6 deg
   * - fast
     - 23.3 dB
     - 439 kHz
     - 57.0 deg

The loop gain stays below -3 dB from its crossover to 100 MHz at tt, so the
first crossing is the only one. In front mode this loop sets the least margin
that the bench prints. The filter's loops at x1 to x4 keep 84 to 90 degrees
in front mode.

A parameter named like a subcircuit
-----------------------------------

ngspice refuses a parameter that has the name of a subcircuit in the same deck
("Undefined parameter [front]"), so the mode parameter of the benches is
``front_mode`` and not ``front``.

Chopped transients on the extracted filter
------------------------------------------

The first front-mode wake-up run at tt (reltol 1e-4, 1 us steps, 1.5 ms,
``signoff sim ... front_wakeup`` on 2b535a3) took 20 CPU minutes, and one
chopped offset sample (reltol 1e-4, 0.5 us steps, 700 us) took 5.4 CPU
minutes. The cost is the extracted biquads' matrix at every step. Each AC or
transient after ``reset`` also spends about 12 s on a fresh operating point
with gmin stepping, whatever the previous solution was. KLU made the offset
sample slower, not faster.

Both chopped benches now run at reltol 1e-3. The wake-up bench uses 5 us
steps and 1.1 ms: at tt it took 8.4 CPU minutes (at 1.2 ms), and gave a
wake-up of 517.46 us against 517.07 us, the same final output (77.905 mV) and
the same power (11.819 uW). Its steps do not resolve the chopping ripple, so
it prints none. The offset bench keeps 1 us steps, because at 5 us the ripple
read 28.7 against 32.8 uVpp. On its first sample it took 195 s against
324 s, with a residue of 0.107 against 0.069 uV and a ripple of 32.47 against
32.76 uVpp. The locked rows' benches keep reltol 1e-4.

Front-mode offset samples in CI
-------------------------------

One chopped offset sample takes about 195 s on one core (reltol 1e-3, 1 us
steps, a direct-mode operating point, a front-mode AC for the gain and a
700 us transient). Thirty of them would add about 100 CPU minutes to CI, so
the sign-off runs four (``front_offset`` and ``front_ripple``) and
``make front_offset`` runs thirty and writes every sample, failed ones
included, into the front-mode offset record.

The front stage's pole read low
-------------------------------

The model bench first took the front stage's output pole as the -3 dB point of
its gain, interpolated in dB over log frequency, as the filter's corner is
taken. On the front stage's sweep of 20 points per decade this reads a single
pole 0.36% low, which the fit turned into 8.5 fF too much output capacitance
at tt (0.311 pF against 0.303 pF). The unit test on a synthetic one-pole
response found it. The crossing is now interpolated in 1/|A|^2 over f^2,
which is exact for one pole and reads the -3 dB point of the same response
with a second pole at 2 MHz within 0.004%.

Floating pair gates in direct mode
----------------------------------

With the front stage in place, the model bench stopped at slow: the whole
filter's operating point in direct mode failed gmin and source stepping and
fell back to a transient solution, which the bench refuses (``signoff sim ...
model --corner slow`` on 25a6182). The response bench at slow took the same
fallback silently. In direct mode the input chopper is open, so the pair's
gates float. Tying them through 1 MOhm to vdd in a copy of the deck made the
operating point converge, while ties to vcm, on the drains, on the sources or
on the CMFB nodes did not. The gates are now parked at vdd by two small PMOS
(0.15/1 um, gate bypb) in direct mode, and the model bench at slow gives
model_agreement 0.076%.

A parked gate at vdd would leak about 2 nA at fast through each PMOS half of
the input chopper's transmission gates, so the input chopper is four NMOS
switches; at the input's common mode of 0.38 V they have 0.7 V of gate drive
at slow. The front_block figures are unchanged (gain_chopped 7.985, 8.003
and 8.079 at tt, slow and fast). Power-down current at fast reads 69.44 nA in
direct mode and 66.86 nA in front mode, so the off stage now adds 6.45 nA in
direct mode, over its budget of 5 nA.

The path was traced in a copy of the ``powerdown`` deck at fast in direct mode
(schematic front stage and bias block) with a 0 V source on every front stage
terminal that meets vdd or a pair node. It is not the n-wells. Each park
carried 1.44 nA from vdd into its gates, and each pair half drew 0.69 nA of
gate current, which left by its drain (0.74 nA) and its source. The sources
sat at 0.62 V, so about 0.7 V across the oxide of 2000 um^2 of pair gate. The
input chopper's NMOS switches carried 0.01 nA each.

The parks that were tried, with power-down current at fast in both modes:

.. list-table::
   :header-rows: 1

   * - Parking in direct mode
     - Direct mode
     - Front mode
     - Operating point at slow
   * - gates at vdd, PMOS 0.15/1 um on bypb (before)
     - 69.44 nA
     - 66.86 nA
     - converges
   * - gates on their own sources, PMOS 0.15/1 um in the pair's well on bypb
     - 67.01 nA
     - 66.81 nA
     - source stepping failed
   * - gates at vss, NMOS 0.15/1 um on byp
     - 69.20 nA
     - not run
     - not run
   * - gates at vdd and sources at vdd, PMOS 0.15/1 um on bypb
     - 181.6 nA
     - not run
     - not run
   * - gates and sources at vss, NMOS 0.15/0.13 um on byp
     - 67.07 nA
     - 66.81 nA
     - the whole filter converges, the front stage alone in the model bench
       does not (its tail nodes float at 0.42 V)
   * - gates and tail-cut drains (tc_a, tc_b) at vss, NMOS 0.15/0.13 um on byp
     - 67.19 nA
     - 66.82 nA
     - converges
   * - the same, with the input chopper's transmission gates restored
     - 67.25 nA
     - 66.87 nA
     - converges

The first, fifth and last rows are ``signoff sim ... powerdown --corner fast``
runs (build/signoff/pd2-base, pd2-allgnd-pd-fast and pd2-tc-pd-fast in the
helper's worktree). The others are the same deck with the front stage's
netlist edited by hand. The operating point at slow is the model bench's
whole-filter deck in direct mode, run as ``op`` alone on a copy, and for the
last two rows the full ``signoff sim ... model --corner slow`` as well. With
the gates alone at vss the pair turns on, its sources fall to near its
threshold and the gate current stays. With the sources at vdd as well, the
whole pair sees vdd on its well and its off current flows into the drains.

The gates and the tail cuts' drains are now parked at vss by four NMOS on byp
(Mpark_a, Mpark_b, Mpark_tc_a, Mpark_tc_b), at minimum length because a long
lv NMOS leaks more. In direct mode the pair's gates and its tails' upper ends
sit at vss, so the pair carries no gate current and the off tail cuts leak to
vss. In front mode the parks are off and leak equally on both sides.

With the gates at vss the PMOS halves of the input chopper are held off by
their whole gate drive, so the chopper is four transmission gates again. The
off stage now adds 4.26 nA in direct mode and 3.88 nA in front mode (67.25 and
66.87 nA at fast), within its 5 nA, and the model bench at slow gives
model_agreement 0.076%. The front_block figures are unchanged: gain_chopped
7.985, 8.003 and 8.079 and gain_static 8.062, 8.092 and 8.165 at tt, slow and
fast. In direct mode the parked gates draw the off switches' leakage, a few
nA at fast, from the input source as common-mode current, not from vdd.

CI over its time with the front-mode rows
-----------------------------------------

The clean-clone CI on d980c21 (``bash .ci/run`` with an empty HOME, 8 cores)
ended green with all three sign-offs at SIGNOFF PASS, but took 2675 s
(44.6 min) against the aim of 25 min; the run on 7f77a23, before the front
stage, took 1206 s. The whole filter's rows took 2315 s and its faults 334 s.
The sign-off starts the benches in the order of the rows, so the locked rows'
benches run first and the front-mode benches last. The mismatch bench now
runs four more AC analyses per sample (the front-mode CMRR in both chopper
phases), each with a fresh operating point of about 12 s, and its 30 samples
took 13 min beside the trim and CMRR benches and the two biquads' sign-offs.
The front-mode wake-up (about 7 min per corner), the four chopped offset
samples (about 3.2 min each), nine front-mode noise runs, the front-mode trim
search and the front CMFB margin followed from minute 28 to minute 38.

Not yet done: each of these costs one fresh operating point or more per
analysis, so the next step is fewer resets (the front-mode CMRR's
differential gain taken once per sample instead of once per phase, and the
wake-up bench shortened to the 0.95 ms that the slowest crossing needs), and
ordering the front-mode rows so that their long transients start beside the
start-up bench. At 44.6 min on 8 cores, a machine with 2 cores would need well
over 120 min.

Kick node stuck part-way
------------------------

At ff, 1.32 V and 0 C (bcs passives) the bias core ran but bias_good never
rose, so the sequencer never released the shorts and the filter never woke
(``wakeup`` at fast with 0 C, both biquads extracted). The kick node settled at
0.25 V instead of near vss. The clear was a mirror of minimum devices (diode
0.15/0.13 um, output 0.3/0.13 um, twice the sense current) whose output sat in
strong inversion against the static pull-up, which carries 56 nA at tt and
89 nA at ff and 0 C. At the strongest pull-up, and wherever the two short
devices mismatched, the clear stopped part-way. A kick node at 0.2 to 0.4 V
lets Mkick_clear sink more than the 1 nA that charges the bias-good delay, and
keeps Mstart_pull drawing current from pcore, which raises the core current
and every gm. The three sign-off corners had passed because fast sits at 70 C.

The bias block alone (``bias_sample``, schematic, enable after a settled
power-down) showed it over 30 fixed-seed mismatch samples: bias_good never
rose in 7 samples at tt, 8 at fast and 2 at slow, and the kick node read 9.9
to 405 mV at tt and 12.9 to 296 mV at fast, 280 to 300 us after enable.

The clear is now four units of 1/2 um against a diode of the same unit, four
times the sense current, so a running core pulls the kick node to a few mV.
The long units leak about 5 nA each at ff and 70 C (NMOS at Vgs = 0, measured
per um: 1.1 nA at L = 0.13 um, 5.1 nA at L = 2 um), so a short NMOS on
bias_en cuts them off in power-down. The bias-good delay is cleared by the kick
through two inverters, so a kick node left part-way cannot hold it low. The
analog kick into pcore and the pull-up are kept. Over 180 runs of
``bias_sample`` (30 samples at tt, slow and fast, each at 0 and 70 C) bias_good
rose 13 to 45 us after enable and the kick node settled at 2.7 to 9.3 mV. On
the whole filter with both biquads extracted, the wake-up at fast and 0 C
takes 457.5 us, bias_startup at slow 143.1 us (135.4 before), bias_restart
27.6, 44.3 and 15.4 us at tt, slow and fast, and the power-down current at
fast 66.27 nA (67.25 before), each from ``signoff sim`` of its bench at that
corner.

Three other cuts were tried on the bias block alone before it:

.. list-table::
   :header-rows: 1

   * - Change
     - What stopped it
   * - Eight clear units, four pull-ups in series (14 nA), and the kick to
       both the core and the delay through two inverters
     - The kick node cleared below 1 mV, but each kick ended within 0.1 us,
       before the core's NMOS side had charged, so bias_good took 31 us at tt
       and 62 us at slow against 23 and 36 before. The restart bench's
       operating point then failed at tt, and the eight long units would leak
       about 41 nA at ff and 70 C in power-down.
   * - The kick pushing current into ncore instead of pulling pcore
     - The cascode bias is fed from pcore, so a core restarted by the push
       stayed off for 150 to 170 us at ss and 0 C.
   * - The logic kick stretched to about 3 us by a slow first inverter, and
       then a single pull-up with a cut
     - ngspice stopped with "timestep too small" in about 2 to 5% of the
       mismatch runs, at the edges where the logic kick and the clear retry the kick
       within microseconds.

The restart bench solved its operating point with the core and the kick node
set by ``.ic``, which already needed ngspice's transient fallback at tt and
failed there with the first cut above. It now starts from power-down with the
core's gate lines and the kick node held by switches, raises enable at 10 us
and lets go at 50 us.

Wake-up runs over the default time-out
--------------------------------------

The clean-clone CI on 9d3349d stopped the three direct-mode ``wakeup`` runs
at signoff's default limit of 30 minutes, and the start-up run at slow ended
after 27. A 0.6 ms cut of the wake-up deck at tt took 565 s on both the
shipped and the mended bias block beside the same load, so the start-up change
does not slow the run; the 2.5 ms transient with the sequencer simply runs
close to 30 minutes on this machine. ``wakeup``, ``startup``,
``front_wakeup`` and ``front_offset`` now have 60 minutes each.

Noise integrated to 4.47 kHz
----------------------------

The ``noise`` deck swept ``dec 20 1 5k``. An ngspice decade sweep ends at
its last point at or below the stop, which for 20 points a decade from 1 Hz
is 4.467 kHz, so every noise figure left out the band from 4.47 to 5 kHz,
where the input-referred density is highest because the filter's gain falls
there (1.12 uV/rtHz at 4.47 kHz and 1.27 at 5 kHz at slow and 70 C). The
noise row at slow and 70 C read 59.00 uVrms and was called met; integrated to
5 kHz it is 63.57 at 1.08 V and 62.83 at 1.32 V.

The deck now runs four sweeps that meet end to end (20 points a decade to
1 kHz, then 50 Hz steps to 3 kHz and 10 Hz steps to 5 kHz) and adds their
squares. ngspice refers each step's output noise to the input with the gain
at the step's upper end; with these steps the sum at slow and 70 C is 63.57
uVrms against 63.50 from a power-law integration of the same run's density,
0.1% high. The first cut of the deck (two sweeps of 462 points in all,
their plots kept) held every device's density at every point, 2.5 GB a run,
and 9 of 24 such runs from three ``signoff sim`` calls side by side
were killed for memory; each sweep's plots are now dropped once printed, and
a run peaks at 1.3 GB
and takes about 100 s alone on one core. ``benches/noise_shares.py`` adds
each name's powers over the sweeps. The row ``noise_slow_hot`` now holds the
worst crossing at both supply ends in the project's own configuration.

Noise at slow and 70 C over the limit
-------------------------------------

Integrated to 5 kHz, the noise at ss MOS with wcs passives and 70 C was
63.57 uVrms at 1.08 V and 62.83 at 1.32 V against 60 (``signoff sim
signoff/natsym.toml noise --corner slow`` on e095fe8, both biquads
extracted), while the shares had not moved: pairs 32% of the power,
degeneration 28%, loads 21%, tails 11%, flicker 8%. A scratch copy of the
model bench's cell deck (``gm_1u26`` alone with the bias block, outputs held
at vcm, not committed) gave the cell's input-referred density at 1 kHz and
the same corner as 1.85 times the floor of a degeneration resistor alone
(4kT times 2/Gm). The loads and tails made 0.65 of that floor's power, and
the pair's channel noise (idid and igig) about 1.2 times that of a resistor
of its 2/gm. Doubling the pair's W or L, or halving both, moved the cell's
noise by 2% at most.

A tail or load resistor passes a noise current of 4kT/R, which at a fixed
drop is 4kT I/V, so at a fixed Gm the loads' and tails' noise falls with the
cell current while the pair's 2/gm takes more of the series resistance. The
trim segments keep their ohms, so only the fixed degeneration gives way, and
the current can fall until it is used up. The drops themselves were not
raised: the loads' is held by the margin at fast and 1.08 V, and the tails'
by the margin at ss with bcs passives at 0 C. Two attempts, each with the
bias core's R_b and the tail, load and DDA-diode resistors lengthened by
4/3 so that every current falls to three quarters and every drop stays:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - fixed segment 14.7 um and the variants' scales 0.438 and 1.241, set
       in the cell deck at tt for the unit Gm of before and its ratios
     - 59.79 uVrms at slow and 70 C at 1.08 V and 59.02 at 1.32 V, but mid
       code at tt 1.2% lower (5.263 kHz against 5.325 on the schematic
       biquads, ``response --schematic``): with less degeneration the source
       follows the gate less, so more of the pair's gate capacitance loads
       the node
   * - 2
     - fixed segment 11.45 um, scales 0.435 and 1.24, set for a unit Gm
       1.2% higher
     - 58.97 uVrms at 1.08 V and 58.20 at 1.32 V, 52.16 at slow; mid code
       at tt 5.161 kHz, best codes 2 at slow (5.155 kHz) and 7 at fast
       (5.204 kHz), both biquads extracted. Met.

Attempt 2 is the design. The figures of the whole sign-off are in the
README's results. In the clean-clone CI on d3406bd the rows that moved most
were the ones that the current sets: active power 4.71 uW at tt (6.30 before),
wake-up 641.5 / 794.0 / 452.5 us at tt / slow / fast (515.6 / 593.2 / 408.8),
the fast-cold wake-up 576.4 us (457.5) and bias_startup 143.6 / 177.7 /
110.3 us (116.7 / 143.1 / 91.4), each within its limit.

The passives crossings were run for noise alone by hand on 40458a9 (the
cells of d3406bd), ``signoff sim crossings/passives.toml noise --corner
ff_wcs`` and ``--corner ss_bcs``, at 0 and 70 C and at both supply ends at
70 C: at most 54.96 uVrms at ff_wcs (70 C, 1.08 V) and 47.75 at ss_bcs (70 C,
1.08 V), and front-mode estimates of at most 7.71 and 7.30 uVrms. The rest of
``make crossings`` was not run again. The two fault patches keyed on the variants' scales were cut
again for the new values. ``benches/noise_shares.py`` lower-cased the paths
of included files and failed its own tests in a clone under a path with
capitals (``/tmp/w/tryA``); an included path now keeps its case.

On the schematic biquads (``--schematic``) the new deck's totals come out as
NaN for some CMFB devices of biquad2 in the sweeps above 3 kHz (``noise``
at slow and 70 C, on e095fe8 and on attempt 1 alike), where a perfectly
symmetric cell's common-mode devices give no differential output, so the
noise row can only be taken on the extracted biquads, as the sign-off
does.

CI of 149 minutes on the lower-current cells
--------------------------------------------

The clean-clone CI on d3406bd exited 0 in 8932 s on 8 cores: the whole
filter's spec stage took 7847 s and its faults 1048 s. It is not a clean
measure, because ``make sweeps`` ran beside it, its three transistor THD
transients at an equal share of the machine for the first 70 minutes (each
in its own session, so nice did not lower them), and again during the
faults. The sign-off starts runs in row order, locked rows first. The 30
mismatch samples of ``cmrr_50hz`` held the cores from 22:50 to 23:36, so the
three wake-up runs began 39 minutes in and took 55 to 57 minutes each. The
fast-cold wake-up (``wakeup_fast_cold``, 38 minutes) and the front-mode
wake-ups (17 to 22 minutes) began 92 and 97 minutes in, because their rows
came near the end of the project's list, and the fast-cold run ended the
spec stage. Those two rows now head the project's rows, so their runs start
as soon as the locked rows' runs are under way. With that order and nothing
else running, the clean-clone CI on 3000c37 exited 0 in 4374 s on 8 cores
(spec stage 3739 s, faults 603 s). Each ``noise`` run now takes about 100 s alone on one
core and peaks at 1.3 GB (four sweeps, 304 points, against 75 before), and
the sign-off runs it 19 times. On 2 cores this CI stays far over 120
minutes.

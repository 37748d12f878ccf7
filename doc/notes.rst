Design notes
============

Each note records a failure met while building the first cut, its cause and
its fix. Figures are from the schematic unless a note says otherwise, and name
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
themselves add up to ``onoise_total`` exactly. ``tools/noise_shares.py``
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
is not high. ngspice lower-cases the path in ``sim_args``, so the project must
sit in a folder whose path is lower case.

Transconductor noise above its budget
-------------------------------------

The first cut of the transconductor gives 1.56 times the ideal floor of one
cell at 1 kHz (cell testbench at tt, ideal bias), against the 1.3 of the
budget, and the whole filter gives 66.8 uVrms at typical (``noise``, tt)
against the specification's 60 uVrms. Flicker is 31% of the noise power, about
37 uVrms against a flicker budget of 15 uVrms; the pairs (160 um^2 each) give
most of it, then the tails and the loads. The row stays on the pending list
with its figure; the next step is larger pair and load gates and more tail
degeneration, within the headroom that ``response`` reports.

Degeneration not scaled by the current ratio
--------------------------------------------

With the degeneration scaled by exactly 1/1.85 and 1/0.76, gm_2u33 came out at
1.745 times the unit cell instead of 1.85, because the pair's gm does not
follow its current exactly at these levels, so Q1 would have been 6% high.
The variants' scale factors were set from the cell testbench instead (0.4803
and 1.362), which puts the ratios within 1%.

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
static pull-up (PMOS 0.15/100 um, about 20 nA, off in power-down) now keeps
the kick armed whenever the core carries no current, and the sense mirror was
made a full copy of the core device so that a running core overrides the
pull-up by several times at every corner.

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

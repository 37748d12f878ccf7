Layout of the biquads
=====================

Both biquads are drawn by ``layout/biquads.tcl`` in Magic with the PDK's
device generators and via procedures, and ``make layout`` writes
``build/layout/biquad1.gds`` and ``build/layout/biquad2.gds``. One procedure
draws each biquad from its own entry of a table in the script, and biquad1 is
described first. ``layout/extblock.py`` then adds EXTBlock over every rppd,
because Magic's GDS output leaves that layer out and the extraction would
otherwise see no resistor. ``make plot`` redraws ``doc/biquad1.png`` and
``doc/biquad2.png`` from the GDS with ``layout/plot.py``.

Floorplan
---------

The capacitor array sits at the top, the two node shorts under it, and the
four transconductors (xgin, xdamp, xgint, xgfb from the top) under those.
Every block is centred on one vertical axis. The static lines (vdd, vss, vcm,
the bias lines, the trim lines, shorten and precharge) run down the axis on
Metal4, mirror-symmetric about it. The node trunks run beside them on
TopMetal1, x1 at 8 um and x2 at 12 um on either side, p halves on the left.

The cell is 597 x 1812 um (1,082,650 um2, ``biquad1.area_um2`` of
``signoff run signoff/biquad1.toml``). Each ``gm_1u26`` is 597 x 400 um and
``gm_2u33`` is 597 x 298 um. The NMOS row with its 80 um load
fingers sets the width, and the load resistor bank and the two rows of the
pair's quad set most of the height of each transconductor.

.. image:: biquad1.png
   :width: 300

Capacitor array
---------------

The array holds the 128 units of x1 and x2, each a cap_cmim of exactly
28.8 x 28.8 um as in ``integrator_cap``, in 8 rows of 16. The p and n halves
alternate along every row and column, and the rows run x1, x1, x2, x2, x2,
x2, x1, x1 from the bottom, so both nodes have their centroid at the centre of
the array. Each pair of rows shares a channel that carries the bus pair of its
node on TopMetal2, and every unit reaches its bus through one TopMetal1 stub
and one TopVia2. A stub either ends on the nearer bus or passes under the
other bus to the farther one, and in every channel each half has 8 stubs of
each kind from each row, so both halves carry the same set of stubs. The pair
crosses over at the axis, where it meets the trunks, and one bus passes the
crossing on TopMetal1. The bus that takes TopMetal1 is p in one channel of a
node and n in the other. The bottom plates sit on one Metal5 plane on vss,
narrower than 30 um wherever no MIM covers it so that no slit is needed.

A ring of 3 um wide MIM strips with both plates on vss surrounds the array.
The PDK recommends at most 174,800 um2 of MIM per chip (MIM.gR). Biquad1 uses
63% of that. Biquad2 holds the same array and ring, so the two biquads
together hold 220,703 um2 and exceed the recommendation by 26%. MIM.gR is
not met for the whole filter. The areas below are the merged MIM layer of
each GDS.

======================= ========== ============
MIM                      um2        of MIM.gR
======================= ========== ============
128 units of biquad1     106,168    61%
dummy ring of biquad1    4,183      2%
biquad1                  110,352    63%
biquad2                  110,352    63%
both biquads             220,703    126%
======================= ========== ============

Transconductors
---------------

``gm_1u26`` and ``gm_2u33`` are each drawn once as a cell and placed four
times in biquad1, and ``gm_1u26`` and ``gm_0u96`` four times in biquad2. Every size comes from one table at the top of the script
(``gm_sizes``), which follows the schematic typed out by
``xschem/gen_gm_cell.py`` and ``xschem/gm_units.py``. The ``variants`` table
gives each cell's scales: the degeneration bars are multiplied by ``rscale``
and the tail and load bars are divided by ``iscale`` (1 and 1 for
``gm_1u26``, 0.435 and 1.84 for ``gm_2u33``, 1.24 and 0.76 for ``gm_0u96``).

================================== ========================= ==================================
Device                             Schematic (um)            Drawn
================================== ========================= ==================================
Mpair_p1/p2, Mpair_n1/n2           PMOS 23.5/19, 1 finger    cross-coupled quad, own wells
Mtail, Mdda_bias                   PMOS 14/14                one device each
tail and DDA tail resistors        10 x 110 / iscale         10 bars in one bank
Mdda_inp, Mdda_refp and siblings   PMOS 4/4                  one device each, in the DDA's well
fixed degeneration                 5 x 53 x rscale           5 bars
trim degeneration (b2, b1, b0)     8, 4, 2 x 55.6 x rscale   14 bars in one bank
trim switches                      PMOS 4/0.5, NMOS 2/0.5    one device each
Mload                              NMOS 4 x 3/80             4 stacked single-finger devices
Rload                              2912.5 / iscale           25 bars of 116.5 / iscale
Mloadc                             NMOS 1 x 3/80             1 device
Rloadc                             11650 / iscale            100 bars of 116.5 / iscale
Mdda_dio_c, Mdda_dio_s             NMOS 5 x 3/80             5 stacked single-finger devices
Rdda_dio_c, Rdda_dio_s             2330 / iscale             20 bars of 116.5 / iscale
================================== ========================= ==================================

Every rppd is 0.5 um wide. Each cell is mirror-symmetric about the axis, with
the p half on the left and the n half mirrored on the right. The rows from
the top are the PMOS on vdd (tails, DDA tails, trim switches), the rppd row
(the tail chains in one bank and the load resistors in another), the first
row of the pair's quad with the DDA pair, the second row of the quad, the
degeneration banks, and the NMOS (trim switches and the load fingers stacked
in columns). Every rppd bank ends in a shorted dummy bar on
vss at each side. Each device terminal drops on Metal2 to a Metal3 rail in
the channel next to its row, and a net that uses several channels is joined
by a Metal4 spine beside the axis. The two nets of a differential pair (sp and
sn, ds1_p and ds1_n, da and db and the rest) share one track of a channel, the
p net left of the axis and the n net right of it, so that each half has the
same neighbours and the same drop lengths as its mirror image. A net that is
its own mirror image (dmid, cmc, cms and the bias lines) keeps a track of its
own. The ports (inp, inn, outp, outn) are paired like the inner nets. Their
first rails must reach both trunks of the biquad, 13.5 um past the axis on
either side, so in its first channel each port pair takes two tracks that
cross at the axis, each net on its own side of one track and on the far side
of the other.

The input pair is drawn as a cross-coupled quad of 23.5/19 um halves. Device A
is Mpair_p1 and Mpair_p2 (sp, inn, outp) and device B is Mpair_n1 and
Mpair_n2 (sn, inp, outn). The first pair row holds A on the left and B
on the right, and the row below holds B on the left and A on the right, so
each row is still a mirrored item and the mirror maps A onto B. The quad is
centred on the axis, and both devices have their centroid at its centre. A
one-row A B B A quad would map each device onto itself and give A and B
different wiring (R5.1 of the design review).

In the second row every net of the pair lies on the side opposite to its
spine and to the rest of the net. Wherever a channel holds such a reversed
pair, a link track with the two nets swapped is placed next to the pair's
own track, and the two tracks cross at the axis, which takes each net back to
its own side. The link tracks are ordered by pair: the sources (sp, sn) and
the well ties of the second row share one crossing in the channel below it,
the drains (outp, outn) cross next to them, and the gates (inp, inn) cross in
the channel above the second row. The links cross three times, once per net
pair. The ports' first rails, in the first row's channel, add one crossing of
the gates and one of the drains, so inp and inn, and outp and outn, cross
twice and sp and sn once. At a crossing one net jogs across on Metal3 and its
partner passes under it on Metal2, and a pair that crosses a second time
swaps the two layers.

Only the pair is free of a linear gradient. The tails and the loads keep
their mirrored placement, so a gradient across the axis still offsets the
cell through them (R5.4 of the design review).

The well of the PMOS row, the well of each pair half (on its source) and
the well of each DDA pair (on its tail node) are each closed by a ring of n
ties. Strips above and below alone left the middle of the pair (then one
47 um device) and the lower edge of the tails (then 20 um wide) more than
20 um from a tie, which the PDK's deck flags as LU.a. The ties of the first
pair row leave upward and those of the second row downward, into the channel
of that row's sources. The NMOS row carries a substrate tie row under it for
LU.b.

A long resistor is drawn as a chain of equal bars in series. The sign-off's
LVS merges series resistors and parallel devices before it compares sizes,
so each chain matches the schematic's single rppd, and the stacked fingers
match the schematic's fingered device. Bars are rounded to the 5 nm grid. In
``gm_1u26`` every chain has exactly its schematic length. In ``gm_2u33`` the
scaled bars are rounded, and the chains come out short by at most 0.016%:

=========================== =============== ========================
Resistor of gm_2u33          Schematic (um)  Drawn (um)
=========================== =============== ========================
tail, each chain             798.913        10 x 79.89 = 798.9
Rload                        2111.41        25 x 84.455 = 2111.375
Rloadc                       8445.65        100 x 84.455 = 8445.5
Rdda_dio_c, Rdda_dio_s       1689.13        20 x 84.455 = 1689.1
fixed degeneration           24.904         5 x 4.98 = 24.9
trim bit 2                   193.488        8 x 24.185 = 193.48
trim bit 1                   96.744         4 x 24.185 = 96.74
trim bit 0                   48.372         2 x 24.185 = 48.37
=========================== =============== ========================

Probed inner nets
-----------------

The ``response`` and ``mismatch`` benches read the inner nets sp, sn, ts_p,
ts_n, lf_p, lf_n, lc_p and lc_n of every transconductor by name, through
``benches/inner_nets.py``. The sign-off names an extracted net after its
schematic net only where LVS matches it to exactly one, and xgin and xgfb are
identical cells, so their inner nets came out unnamed. Each of these nets of
each cell therefore carries a label in the top cell, on its first Metal3
rail, with the name that the flat extracted netlist uses (``xgin_xcore_lf_p``
for ``xgin.xcore.lf_p``). Labels inside the transconductor cells would not
help, because the sign-off keeps only the labels of the top cell. LVS does not
check these labels. In the extraction of this layout, every labelled net
connects to the devices of its own cell (each lf net to four load fingers, each
lc net to the CMFB finger, each s net to its pair and each ts net to its tail,
with the drains on that cell's own outputs).

Results
-------

``signoff run signoff/biquad1.toml`` in the final ``bash .ci/run`` on a fresh
clone of commit 7f77a23 finds no DRC error in the PDK's KLayout
deck, LVS matched, every row met and both planted faults caught. Its figures
equal those of the CI run on 26c1143, before biquad2 was drawn. Every figure
in this section comes from the extracted layout, except those of the rules
and centroid benches, which are measured on the GDS.

=========================== ============ ========== ========== ==========
Row                          Limit        tt         slow       fast
=========================== ============ ========== ========== ==========
cmrr_5khz_block (dB)         at least 50  97.66      97.30      98.13
cmrr_5khz_symmetric (dB)     at least 90  97.66      97.30      98.13
imbalance_block (%)          at most 0.2  0.00077
inner_pair_block (fF)        at most 0.1  0.089
centroid_distance (um)       at most 0.1  0
half_area_deviation (%)      at most 1    0
lub_margin (um)              at least 0   0.22
lub_violations               at most 0    0
metal_space_margin (um)      at least 0   0.16
metal_space_violations       at most 0    0
=========================== ============ ========== ========== ==========

``imbalance_block`` comes from the ``capsym`` bench, which runs
``layout/capsym.py`` on the extracted netlist. The worst node is x1
(0.00077%) and x2 reads 0.00006%. The worst inner pair is inp/inn (0.089 fF),
followed by the pair sources of every cell (0.061 fF). The rules figures come from the ``rules`` bench, which
runs ``layout/rules.py`` on the GDS. The closest N+ area lies 19.78 um from its
nearest substrate tie, and the closest space beside a wide line is on Metal4
(M4.e), 0.16 um above the rule. ``capsym`` and ``rules`` do not depend on the
corner, and neither does ``centroid``, so they are given once.

``layout/rules.py`` measures LU.b on every part of each N+ area, which is
stricter than the PDK's deck, where one part within reach clears the area.
On this layout both find no violation, and the deck and the script disagree on
no shape. The script does not measure LU.a, which only the deck checks.

The extracted wiring capacitance is the same at every corner, and the MIM
follows its own corner (cap_cmim typical at tt, wcs at slow, bcs at fast).
The node capacitances below are those that ``layout/capsym.py`` printed from
the extracted netlist of the same run, with the MIM at its typical value.

======= ============ ==============
Half     wiring (fF)  total (pF)
======= ============ ==============
x1p      1286.96      41.2475
x1n      1287.25      41.2478
outp     998.61       40.9592
outn     998.59       40.9592
======= ============ ==============

The halves of x1 differ by 0.29 fF and those of x2 by 0.02 fF. Part of the
wiring lies between the two halves of a node and between x1 and x2 of the
same side, mostly along the trunks.

Biquad2
-------

Biquad2 is drawn by the same procedure as biquad1, ``draw_biquad`` in
``layout/biquads.tcl``, from its own entry of the ``biquads`` table: its two
nodes with their p and n nets, their trunks, the node of each pair of array
rows, and its cells with their port-to-net maps. Its nodes x3 and x4 carry the
net names of biquad1's x1 and x2 (x1p and x1n, outp and outn), so the array,
the dummy ring, the node shorts, the trunks (x3 at 8 um and x4 at 12 um) and
the ports are drawn exactly as in biquad1, and the MIM is the same.

The cells differ. The damping cell is ``gm_0u96`` on the output node, with its
inputs on the outp and outn trunks and its outputs crossed back onto them, and
the cells run xgin, xgint, xdamp, xgfb from the top, in the schematic's order.
Two ports of xdamp land on each out trunk, so their stacks are joined on
Metal4 and Metal5 as in biquad1's xdamp. The schematic holds no dummy gate on
x3, so none is drawn. LVS compares the layout with that schematic.

The cell is 597 x 1977 um (``biquad2.area_um2`` 1.1811e6 um2). ``gm_0u96`` is
597 x 463 um, taller than ``gm_1u26`` because its load and tail resistors are
divided by its iscale of 0.76 and its degeneration is multiplied by its rscale
of 1.24.

.. image:: biquad2.png
   :width: 300

Each biquad is drawn in a Magic run of its own, with the biquad named in the
environment (``BIQUAD``) and its cells in a folder of its own under
``build/layout``. Biquad1's GDS did not change when its drawing became a
procedure: every layer XORs empty against the GDS built before, and the top
cell's labels are identical.

``signoff run signoff/biquad2.toml --out build/signoff/bq2-run`` on commit
9fba4f5 finds no DRC error, LVS matched and every row met (SIGNOFF PASS), and
the final ``bash .ci/run`` on a fresh clone of 7f77a23 gives the same
figures, with the planted strap fault caught. The
figures below come from the extracted layout, except those of the rules and
centroid benches, which are measured on the GDS.

=========================== ============ ========== ========== ==========
Row                          Limit        tt         slow       fast
=========================== ============ ========== ========== ==========
cmrr_5khz_block (dB)         at least 50  117.36     116.57     118.29
cmrr_5khz_symmetric (dB)     at least 90  117.36     116.57     118.29
imbalance_block (%)          at most 0.2  0.00043
inner_pair_block (fF)        at most 0.1  0.089
centroid_distance (um)       at most 0.1  0
half_area_deviation (%)      at most 1    0
lub_margin (um)              at least 0   0.22
lub_violations               at most 0    0
metal_space_margin (um)      at least 0   0.16
metal_space_violations       at most 0    0
=========================== ============ ========== ========== ==========

The block bench (``benches/block2.sp``) drives biquad2 alone through the bias
block, with 1 kOhm per half at the input, vcm through 10 kOhm and 100 pF, and
the macro's output load of 0.5 pF per half. The worst integrating node is x4
(0.00043%), and x3 reads 0.00026%. The worst inner pair is inp/inn
(0.089 fF), followed by the pair sources of every cell (0.061 fF), the same
as in biquad1. The halves of x3 differ by 0.097 fF and those of x4 by
0.160 fF. The centroid bench finds the four quads, ``gm_0u96`` among them,
with both centroids of each quad 0 um apart. The LU.b and metal-space margins
equal biquad1's.

======= ============ ==============
Half     wiring (fF)  total (pF)
======= ============ ==============
x1p      1122.50      41.0831
x1n      1122.60      41.0832
outp     1205.38      41.1660
outn     1205.54      41.1661
======= ============ ==============

``layout/mirror_xor.py build/layout/biquad2.gds gm_1u26 gm_0u96`` leaves
693 um2 without a mirror partner in each cell, as in ``gm_1u26`` of biquad1.

Whole filter with the extracted biquad1
---------------------------------------

These runs of ``signoff/natsym.toml`` simulate the whole filter with the
extracted biquad1 in place of its SPICE, and biquad2 and the bias block from
their schematics. ``signoff sim`` labels their rows "met on the schematic"
because of the schematic blocks, although each run's netlist holds the
extracted biquad1.

================================ ========== ========== ==========
``response``                      tt         slow       fast
================================ ========== ========== ==========
f3db_mid_khz (kHz)                5.252      4.368      6.573
shape_error_db (dB)               0.138      0.155      0.160
pair_saturation_margin_mv (mV)    146.9      205.5      80.3
load_saturation_margin_mv (mV)    90.9       103.1      54.6
tail_saturation_margin_mv (mV)    284.4      115.4      447.2
================================ ========== ========== ==========

These come from the ``response`` bench of the CI run on a fresh clone of
commit 26c1143, the last with biquad2's schematic. Before the
quad, on the landed layout, the same bench gave 5.184, 4.325 and 6.489 kHz at
mid code and pair margins of 198.3, 257.8 and 131.1 mV. The pair halves need
about 51 mV less source-gate voltage than the single 47 um devices in the
PDK's model, which moves the margins between the pairs and the tails (see the
design notes). The whole filter's rows with both biquads extracted are in
the next section and in the README's results table.

The split of the pair into halves can move the rows below. They come from
``signoff sim signoff/natsym.toml mismatch`` and ``noise`` at tt, once on
cf0f57f, before the split, and once on the quad (the extracted biquad1 and
biquad2's schematic, both with the halves), and from the final CI run with
the ports' first rails twisted. Each half has its own mismatch draw, and the
extracted devices are numbered anew with each layout, so the 30 samples of
each run are different draws.

=============================== ============= ================ ================ ================
Row at tt                        Limit         before the quad  quad             ports twisted
=============================== ============= ================ ================ ================
cmrr_50hz (dB), worst sample     at least 60   111.39           108.52           110.94
offset (mV), 3 sigma of 30       -10 to 10     -1.746 to 1.903  -1.883 to 1.820  -1.275 to 1.165
noise (uVrms)                    at most 60    48.54            47.91            47.91
pair share of the noise (%)                    10.8             10.4             10.40
=============================== ============= ================ ================ ================

The pair shares above were read before the noise bench gave the devices of
an extracted block a role, so where biquad1 was extracted they count
biquad2's pairs only. With every extracted device assigned by its model and
nets, the pair share at tt is
32.07% (``signoff sim signoff/natsym.toml noise --corner tt`` on 353270c,
the extracted biquad1 beside biquad2's schematic, noise 47.91 uVrms).

Whole filter with both biquads extracted
----------------------------------------

With biquad2's layout in ``signoff/natsym.toml``, every bench of the whole
filter simulates both extracted biquads, and only the bias block stays
schematic. The figures below come from ``signoff run signoff/natsym.toml`` in
the final ``bash .ci/run`` on a fresh clone of commit 7f77a23 (the same
figures as the run on 65aa72e), which the
README's results name, beside the CI run on 26c1143 with biquad2's schematic.

=================================== ================= ========== ========== ==========
Figure                               biquad2 schematic  tt         slow       fast
                                     (tt, 26c1143)
=================================== ================= ========== ========== ==========
f3db_mid_khz (kHz)                   5.252             5.170      4.306      6.461
best trim code                       4                 4          2          7
f3db at the best code (kHz)          5.252             5.170      5.152      5.146
trim range left beyond it (%)                          19.7       23.1       0
shape_error_db (dB)                  0.138             0.090      0.058      0.109
pair_saturation_margin_mv (mV)       146.9             146.2      204.8      79.4
load_saturation_margin_mv (mV)       90.9              90.9       102.6      53.7
tail_saturation_margin_mv (mV)       284.4             284.4      115.4      447.2
cmrr_5khz_db (dB)                    97.7              97.80      97.54      98.22
noise (uVrms)                        47.91             48.04      51.77      46.46
wakeup (us)                          506.5             515.7      593.1      408.3
active_power (uW)                    6.297             6.297      4.610      9.606
=================================== ================= ========== ========== ==========

The extracted wiring adds 1.12 to 1.21 pF to each node of biquad2, where the
estimated wire loads held 25 to 30 fF, and mid code is 1.6% lower at tt. The
whole filter's CMRR at 5 kHz follows biquad1, whose block alone reads 97.3 dB
at slow, while biquad2 alone reads 116.6 dB. Biquad2's 20 dB over biquad1 has
not been traced to a term; both biquads have the same inner-pair figures and
the same shapes without a mirror partner in their cells, and they differ in
the damping cell and its place. The noise bench's shares now come from both
extracted blocks, assigned by device model and nets, with nothing unassigned
(at tt: pairs 32.1%, degeneration 27.0%, load resistors 18.0%, flicker
8.4%, tail resistors 6.7%, tail MOS 4.4%, load MOS 3.5%).

With both biquads extracted, one ``wakeup`` run at tt took 4 min 36 s
(``signoff sim signoff/natsym.toml wakeup --corner tt`` on a96b498, one
ngspice thread beside one other job), and one sample of the ``mismatch``
bench took 37.6 s when its deck was rerun alone by ngspice from the run
folder of ``signoff sim signoff/natsym.toml mismatch --corner tt`` on
a96b498. The ``startup`` bench became the longest of the sign-off, 10 min
23 s at slow in the CI run on 2548766, so the whole filter's configuration
now starts the long transients first.

Symmetry inside the cells
-------------------------

Every device of a transconductor is mirrored exactly about the cell's axis,
but in the layout as landed at feccc12 each channel stacked its nets sorted by
name, so sp and sn, ds1_p and ds1_n and every other pair sat on different
tracks, with different neighbours and drop lengths (R5.2 of the design
review). The block CMRR at 5 kHz follows each step below, from
``signoff run signoff/biquad1.toml`` on the extracted layout. The worst inner
pair is capsym's ``inner_pair_worst_fF``, the largest half-to-half difference
of the extracted capacitance of a net pair other than the integrating nodes,
read from the same run's extracted netlist.

=============================== ======== ======== ======== ===============================
Step                             tt (dB)  slow     fast     worst inner pair
=============================== ======== ======== ======== ===============================
landed (feccc12)                 79.20    78.42    80.33    sp/sn, 3.25 fF
one track per pair (cf0f57f)     85.12    84.35    86.35    inp/inn, 1.27 fF
cross-coupled quad               85.15    84.33    86.44    inp/inn, 1.45 fF
ports' first rails twisted       97.66    97.30    98.13    inp/inn, 0.089 fF
=============================== ======== ======== ======== ===============================

The landed figures are those of the Results section as it stood at feccc12,
and the worst pair at feccc12 was read from ``signoff run
signoff/biquad1.toml --only pex`` on that commit. The quads were drawn before
the remaining terms, because they change the channels that hold them.

With one track per pair, sp/sn differ by 0.99 fF, lf by 0.75 fF, lc by
0.48 fF, da/db by 0.08 fF and ds1 to ds3, ts and tda/tdb by at most 0.005 fF.
Outside the cells, inp/inn differ by 1.27 fF, x1 by 1.66 fF and x2 by
1.38 fF. A variant that also paired the port rails outside their first
channel brought sp/sn to 0.67 fF but moved x1 to 3.03 fF and the block to
83.70 dB at slow.

With the quad (``signoff run signoff/biquad1.toml`` on the merge of the quad,
at the commit before the ports were twisted), sp/sn differ by 1.00 fF, lf by
0.78 fF, inp/inn by 1.45 fF, x1 by 1.48 fF and x2 by 1.31 fF. Two variants
of the quad's links were extracted and run through the block bench at the
same time. Ports of the second row on tracks of their own gave 90.65, 89.92
and 91.62 dB at tt, slow and fast, with x1 at 4.49 fF, which points to terms
that cancel rather than to smaller differences. Pairing outp and outn in the
first row's drain channel gave 84.31 dB at tt.

``make couplings`` on the quad put the largest term on the input cell's
gates: inp coupled 11.4 fF to x1n and inn only 7.8 fF to x1p, because each
port still kept a track of its own in the first row's gate channel, with inp
next to outn over 59 um and inn next to nothing of the kind. With the ports'
first rails twisted as well, every pair of the cell is drawn as a mirror
image except at its crossings. The pair sources then differ by 0.061 fF, the
inputs by 0.089 fF, x1 by 0.29 fF and every other pair by at most 0.011 fF.
The largest term left is the CMFB diode net cmc of xgin against dmid
(-90.6 dB against the unit cell's gm), where cmc has no electrical mirror
image (its place mirror cms is not its partner), and the terms summed per
net pair stay below -113 dB for every true differential pair.

Each cell's GDS, XORed per layer with its own mirror image about the axis by
``layout/mirror_xor.py build/layout/biquad1.gds``, leaves shapes without a
mirror partner of 1,159 um2 with one track per pair, 1,173 um2 with the quad
and 693 um2 with the ports twisted, in ``gm_1u26`` and ``gm_2u33`` alike. Of
the last, 684 um2 is Metal3, mostly the rails of cmc and cms and the crossings,
and 7.7 um2 Metal2.

``capsym`` prints the half-to-half difference of every differential net pair
of biquad1 in fF (``pair_fF_xgin_sp`` for sp/sn of xgin, ``pair_fF_inp`` for
the inputs, ``pair_fF_x1p`` and ``pair_fF_outp`` for the integrating nodes).
Each half's total is its capacitance to every other net, split pieces
included, and the capacitance between the two halves of a pair is left out
because it loads both alike. The pairs are listed in the script, and one that
is missing from the netlist fails the bench. ``inner_pair_worst_fF`` is the
worst pair other than the integrating nodes, and the line after it names that
pair. ``inner_pair_block`` holds it to 0.1 fF. It reads 1.27 fF (inp/inn) on the
extracted layout with one track per pair, so the row is pending.

Equal totals do not make a pair symmetric, because the couplings of one half
can go to other nets than those of its image. ``make couplings`` finds them
outside the sign-off. It runs the block bench at tt with ``signoff sim``,
reruns that deck's common-mode AC run at 5 kHz with every node voltage saved,
and maps each extracted net to its mirror image (p to n, sp to sn, da to db,
tda to tdb, cmc to cms, dc_c to dc_s, x1p to x1n, outp to outn, inp to inn,
and an unnamed net to the net on its row at the mirrored position). Each
coupling that differs from its image contributes the difference times the
mean common-mode voltage across the two, and the terms are ranked by the
differential current they inject, in dB against 1 V on the 1.26 uS of a unit
cell. A second table sums the terms per net pair. Note that cmc and cms are
mirrored in place but are not a differential pair (cmc drives the loads of
both sides), so their terms partly reflect the circuit, and the script's
device check reports the 24 CMFB devices on cmc or cms as having no mirror
image. The target takes about 30 s (21 s of it the bench).

=============================== ========= ========= ======== ==========
Largest term at tt (cf0f57f)     C (fF)    image     I (pA)   dB re gm
=============================== ========= ========= ======== ==========
inn to x1p (inp to x1n)          4.13      7.64      110.8    -81.1
xgin cmc to dmid (cms to dmid)   0.47      1.64      36.9     -90.7
inn to xgin da (inp to xgin db)  2.11      0.94      36.9     -90.7
x1n to xgin sn (x1p to xgin sp)  6.69      7.84      36.1     -90.9
inn to vss (inp to vss)          3.12      2.25      27.1     -93.3
=============================== ========= ========= ======== ==========

Summed per net pair, x1p/x1n receives 75 pA (-84.5 dB), inp/inn 41 pA, da/db
of xgin 36 pA and sp/sn of xgin 32 pA, and every other pair less than 5 pA.
These figures come from ``make couplings`` on the extracted layout. The
largest terms sit on the input cell's port rails. Each port keeps a track of
its own, so inp and inn, and the drains on x1p and x1n, have different
neighbours in the channels of xgin.

Centroid of the input pairs
---------------------------

Each input pair is to be drawn as a cross-coupled quad, and its centroid is
measured on the GDS by ``layout/centroid.py``. LVS merges each device's
halves before it compares sizes, and the extracted netlist carries no
coordinates, so neither LVS nor any bench would see a quad drawn without
cross-coupling (R5.3 of the design review). The script takes the PMOS gates
as GatPoly over Activ inside NWell and gives each gate the net of its poly.
The nets come from KLayout's connectivity through poly, Cont and every metal
up to TopMetal2 with their vias. As in the PDK's LVS deck, poly under PolyRes
or RES is a resistor body and joins nothing, and TopVia1 over MIM lands on the
capacitor's top plate, not on Metal5.

Four gates form a quad when all of the following hold:

* They stand in two rows and two columns with two gates in each. Two gates
  share a row when their vertical extents overlap and a column when their
  horizontal extents overlap.
* They have one channel length in one direction. Their widths may differ.
* They sit on exactly two gate nets, two gates on each.
* No other transistor gate, PMOS or NMOS, lies inside their bounding box.

The rule does not ask which net sits where, so a quad drawn A B over A B or
A A over B B is found and measured like a cross-coupled one. Gates of a
single net (the DDA pairs), a one-row A B B A, an unsplit pair and the trim
switches of two stacked transconductors (with the NMOS load fingers between
them) form no quad. The rows and columns may be any distance apart, since a
quad centred on the cell's axis has its columns on either side of the axis.
A gate that belongs to two quads stops the script.

For each quad the script reports the distance between the area-weighted gate
centroids of its two devices, and for each device the area of its larger half
over that of its smaller half, less one. It prints the figures below, then
names the worst quad of each by the cell that holds it, its centre and its
gate nets.

=================================== ====================================================
Figure                               Meaning
=================================== ====================================================
``quads``                            quads found
``quadN_centroid_distance_um``       centroid distance of quad N, numbered from the top
``quadN_half_area_deviation_pct``    larger half-area deviation of quad N's two devices
``centroid_distance_um``             worst centroid distance
``half_area_deviation_pct``          worst half-area deviation
=================================== ====================================================

The script fails, and prints no figure, when Activ, GatPoly, NWell, Cont or
Metal1 is missing or empty, when it finds no quad, when the number of quads
differs from ``--quads``, and, given ``--netlist``, when a port of the
netlist has no label in the top cell (the check of ``layout/rules.py``).
The tests in ``tests/test_centroid.py`` draw small layouts with known
answers.

The ``centroid`` bench of ``signoff/biquad1.toml`` runs the script with
``--quads 4``. On biquad1 it finds the four quads, one in each
transconductor, with the two devices' centroids 0 um apart and the halves of
each device equal in area. The gates of each quad sit 45.65 um either side of
the axis, in two rows 39.5 um apart. The script takes under a second.

Planted faults
--------------

``tests/faults/quad_not_crossed.patch`` draws the quad of ``gm_2u33`` (the
damping cell xdamp) with its second row A B, as the first, instead of B A.
The cell is still a mirror image with the same devices, wells and ties, and
on a copy with the patch applied ``signoff run signoff/biquad1.toml --only
drc,lvs`` passes both. ``layout/centroid.py`` puts that quad's centroids
91.3 um apart, which fails ``centroid_distance``, and the fault check of
``signoff run signoff/biquad1.toml`` reports the fault caught.

``tests/faults/x1n_trunk_strap.patch`` draws a Metal4 strap under the x1n
trunk alone, from the bottom transconductor up to the node shorts, in both
biquads, since both are drawn by one procedure. The strap
is on the trunk's own net, so DRC and LVS still pass, but x1n carries
more wiring than x1p (about 0.25 pF). On a copy with the patch applied and the tails still
20/20 um, ``signoff sim signoff/biquad1.toml block`` gave cmrr_5khz_block
72.3 dB at slow, which still meets its row. In the fault check of
``signoff run signoff/biquad1.toml`` on the present layout, ``capsym`` read
0.62% on the patched copy, which fails ``imbalance_block``, and the run
reports the fault caught. With the patch carried to the procedure,
``signoff sim signoff/biquad1.toml capsym`` on a patched copy read 0.6036%.
``signoff/biquad2.toml`` plants the same patch. In its fault check
(``signoff run signoff/biquad2.toml`` on a96b498) ``capsym`` read 0.6636% on
x3 of the patched biquad2, which fails its ``imbalance_block``, and the run
reports the fault caught. The quad fault is planted in biquad1 only, since
both biquads draw their quads with the same procedure.

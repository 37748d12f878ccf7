# Natsym

Natsym is a fully differential fourth-order Butterworth gm-C low-pass filter
with a 5 kHz corner, trimmed within 6%. It is the anti-alias filter of a
wearable ECG and bio-acoustic patch chip in IHP SG13G2, built from sg13_lv MOS,
rppd and cap_cmim and simulated in ngspice 45. It powers down between bursts
and wakes within 1 ms. Its distinguishing feature is matching: at mains
frequency the CMRR rests on the transconductors' matching, and near and above
the corner it rests on an interleaved, fully symmetric capacitor array in which
both differential halves carry identical parasitics.

```
            +------------ biquad1, Q 0.541 ------------+   +------------ biquad2, Q 1.307 ------------+
inp/inn --->| gm_1u26 -> x1 -> gm_1u26 -> x2 -----------|-->| gm_1u26 -> x3 -> gm_1u26 -> x4 -----------|--> outp/outn
            |          x1 <- gm_2u33 (damping)          |   |          x3 <- gm_0u96 (damping)          |
            |          x1 <- gm_1u26 (from x2, crossed) |   |          x3 <- gm_1u26 (from x4, crossed) |
            +-------------------------------------------+   +-------------------------------------------+
 every node half: integrator_cap (40 pF of cap_cmim to vss); every node pair: node_short
 bias: constant-gm reference, start-up, bias_good, lines per cell variant    natsym_wake: bias_en, short, ready
```

## Results

RESULTS-TABLE

## Use

Both commands set up what they need on a fresh machine (Python's pytest; the
EDA tools and the PDK come with the machine image, and their absence stops the
set-up with a message).

| Command | What it does |
|---|---|
| `make typical` | netlists the leaves, compiles the sequencer, runs every bench once at the typical corner and prints the results |
| `make test` | the same build, then the tests of the project's own measurement code |
| `make signoff` | the whole sign-off: every bench at every corner and the mismatch samples |

The sign-off uses `signoff`, a tool that the project needs and does not
contain (`signoff help` describes it). Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols; `gen_gm_cell.py` and `gen_bias.py` type out the two large schematics |
| `spice/` | hand-written SPICE above the leaves: `biquad1`, `biquad2`, `natsym` |
| `rtl/` | `natsym_wake`, the wake-up sequencer |
| `benches/` | ngspice testbenches, one per bench of the sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/`, `tests/` | measurement code and its tests |
| `doc/` | design review and design notes |

"""Device units that the transconductor and the bias lines share.

The bias lines copy these units, so a size changed here moves both schematics.
Lengths and widths in um.
"""

RES_W = 0.5

# bias current of each variant over the unit cell's; the tail and load
# resistors of a variant are shortened by it so that every variant keeps the
# same drops
CURRENT_RATIO = {"1u26": 1, "2u33": 1.84, "0u96": 0.76}

# tail drop near 0.09 V, which leaves 50 mV of saturation margin at slow with fast passives,
# at a unit current of about 82 nA at typical: a tail or load resistor's noise current is
# 4kT/R, so at a fixed drop it falls with the current; 14/14 keeps the bias lines'
# gate load small and the tail flicker small
TAIL_SEGMENTS, TAIL_SEG_L = 10, 147
TAIL = (14, 14)

# load drop about 0.17 V at 70 C, the most that fast at 1.08 V leaves room for
LOAD_UNIT = (3, 80)
LOAD_RES_L = 15540


def junction(width, fingers):
    # the kit's own diffusion estimate for a fingered device (z1 outer, z2 shared)
    z1, z2 = 0.34, 0.38
    n = fingers
    if n % 2:
        area_s = area_d = width * (z1 + (n - 1) / 2 * z2)
        per_s = per_d = 2 * (width * ((n - 1) / 2 + 1) + z1 + (n - 1) / 2 * z2)
    else:
        area_s = width * (2 * z1 + (n - 2) / 2 * z2)
        area_d = width * z2 / 2 * n
        per_s = 2 * (width * (2 + (n - 2) / 2) + 2 * z1 + (n - 2) / 2 * z2)
        per_d = (width + z2) * n
    return (f"as={area_s:.4g}p ad={area_d:.4g}p ps={per_s:.4g}u pd={per_d:.4g}u")

# front stage, in units of a 57-unit bias line (57/25 of the unit cell's
# current, about 188 nA at typical); the rppd is 2 um wide because its
# mismatch in the tails and sinks is offset before chopping
FRONT_LINE_UNITS = 57
FRONT_TAIL_UNIT = (12, 7)
FRONT_TAIL_SEGMENTS, FRONT_TAIL_SEG_L = 10, 253
FRONT_SINK_UNIT = (6, 18)
FRONT_SINK_SEGMENTS, FRONT_SINK_SEG_L = 8, 673
FRONT_RES_W = 2

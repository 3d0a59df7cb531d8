#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_pga_ladder.py     writes cells/pga_ladder.spice
# ----------------------------------------------------------------------------

import pathlib

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

UNIT_W = 1.41    # um; 224 units in series average their mismatch
UNIT_L = 3.135   # um, 1.000 kOhm with head at tt, 27 C

SERIES_W  = 28.0   # um, pair near 200 Ohm at ss_hot with the summing node at 0.6 V
SERIES_NF = 6
TAP_L     = 0.15   # um, tap side, its leakage goes to vss
SUM_L     = 0.18   # um, summing side, longer to cut Vgs = 0 leakage
SHUNT_W   = 1.0    # um, holds an off midpoint within mV of vss
SHUNT_L   = 0.15

# At gain 1 a pin at -0.4 V takes taps t8 and t4 to -0.2 V, so their off
# tap-side device sees its gate 0.2 V above its source. An lvt device of
# W 28 um conducts 0.7 uA there at ff, 125 C, and the string turns it into
# third harmonic. Those two taps get a narrow standard-vt device, about
# 3 nA there and 2.6 kOhm on, which only gains 8 and 4 pass through.
LOW_TAPS  = ("8", "4")
LOW_MODEL = "nfet_01v8"
LOW_W     = 1.0    # um, leakage and gate charge scale with W
LOW_L     = 0.5    # um

DIFF = 0.29        # um, diffusion length beside a gate

# String segments from the pin, in 1 kOhm units. A segment is a chain of
# groups, and a group is a count of units in parallel. The gain counts the
# external 1 kOhm source as 2 units of 0.5 kOhm. Of the 448 half units of
# the 224 kOhm string, the taps sit 48, 88, 148 and 223 from the pin, for
# Rf / (Rin + 1 kOhm) of 8, 4, 2 and 1. The string is long so that the
# source's share of the input resistance, which res_high_po's corners do
# not track, stays below 1/24.
#
# The last field is the segment's MIM in pF. The RC rises from the pin
# to the output so that the feedback side leads the input side by enough
# to cancel the summing node's pole against the string. That pole comes
# from about 0.5 pF a side (input pair and switches) together with the
# string's own poly capacitance and the MIM bottom plates. With equal RC
# it left a doublet at 2 to 3.5 MHz, which peaked and gave a slow tail.
# The last step of the tune was made with the drawn core extracted: the
# 0.9 to 1.3 V step at ss_hot overshot the 0.1% band below these values.
# The last segment's MIM was then raised on the drawn ladder's extraction,
# whose head and wiring capacitance along the string delays the feedback
# side. At 0.6 pF and below the loop peaked at the fast corners and the
# steps overshot at ss_hot, and at 0.8 pF they crept into the band. With
# the drawn core's larger input pair, the step to 1.3 V at ss_hot
# overshoots the band near 0.74 pF, and at ss, 1.98 V, 125 C every step
# creeps in past 400 ns near 0.75 pF (flat extracted top). The value sits
# between the two.
SEGMENTS = [
    ("t8", [1] * 24,            "24 kOhm",    1.489),   # 36 ns, input side at every gain
    ("t4", [1] * 20,            "20 kOhm",    1.743),   # 35 ns, feedback side at gain 8 only
    ("t2", [1] * 30,            "30 kOhm",    1.640),   # 49 ns, feedback side at gains 8 and 4
    ("t1", [1] * 37 + [2],      "37.5 kOhm",  1.577),   # 59 ns, input side at gain 1 only
    (None, [1] * 112 + [2],     "112.5 kOhm", 0.745),   # 83 ns, feedback side at every gain
]

GAINS = ["8", "4", "2", "1"]


def fet_geometry(width, fingers):
    finger = width / fingers
    drain_stripes = fingers // 2
    source_stripes = fingers // 2 + 1
    return (
        f"ad={drain_stripes * finger * DIFF:.4g} as={source_stripes * finger * DIFF:.4g} "
        f"pd={drain_stripes * 2 * (finger + DIFF):.4g} ps={source_stripes * 2 * (finger + DIFF):.4g}"
    )


def single_geometry(width):
    return f"ad={width * DIFF:.4g} as={width * DIFF:.4g} pd={2 * (width + DIFF):.4g} ps={2 * (width + DIFF):.4g}"


def unit(name, a, b):
    return f"XR{name:<4} {a:<5} {b:<5} vss sky130_fd_pr__res_high_po W={UNIT_W} L={UNIT_L}  $ 1 kOhm unit"


def string(side, pin, out):
    lines = []
    node = pin
    count = 0
    for tap, groups, note, _ in SEGMENTS:
        end = f"{tap}{side}" if tap else out
        lines.append(f"* {note}")
        for index, group in enumerate(groups):
            nxt = end if index == len(groups) - 1 else f"s{count}{side}"
            for _ in range(group):
                lines.append(unit(f"{count}{side}", node, nxt))
                count += 1
            node = nxt
    return lines


def segment_kohm(groups):
    return sum(1.0 / group for group in groups)


def ladder_caps(side, pin, out):
    caps = []
    node = pin
    for index, (tap, groups, note, capacitance_pf) in enumerate(SEGMENTS):
        end = f"{tap}{side}" if tap else out
        edge = (capacitance_pf * 1e3 / 2.0) ** 0.5 - 0.15
        top, bottom = (end, node) if index < len(SEGMENTS) - 1 else (node, end)
        caps.append(
            f"XCL{index}{side}  {top:<5} {bottom:<5} sky130_fd_pr__cap_mim_m3_1 W={edge:.2f} L={edge:.2f}"
            f"  $ {capacitance_pf:.3g} pF across {note}, {capacitance_pf * segment_kohm(groups):.0f} ns"
        )
        node = end
    return caps


def switches(side, amp):
    lines = []
    series = fet_geometry(SERIES_W, SERIES_NF)
    shunt = single_geometry(SHUNT_W)
    narrow = single_geometry(LOW_W)
    for gain in GAINS:
        tap, mid, gate = f"t{gain}{side}", f"m{gain}{side}", f"en{gain}"
        lines.append(f"* gain {gain}, {side} side")
        if gain in LOW_TAPS:
            lines.append(
                f"XMT{gain}{side} {tap:<5} {gate:<4} {mid:<5} vss sky130_fd_pr__{LOW_MODEL} "
                f"L={LOW_L} W={LOW_W:g} nf=1 {narrow}  $ tap below vss at gain 1"
            )
        else:
            lines.append(
                f"XMT{gain}{side} {tap:<5} {gate:<4} {mid:<5} vss sky130_fd_pr__nfet_01v8_lvt "
                f"L={TAP_L} W={SERIES_W:g} nf={SERIES_NF} {series}  $ Ron half of the pair"
            )
        lines.append(
            f"XMS{gain}{side} {amp:<5} {gate:<4} {mid:<5} vss sky130_fd_pr__nfet_01v8_lvt "
            f"L={SUM_L} W={SERIES_W:g} nf={SERIES_NF} {series}  $ drain stripes at the summing node"
        )
        for other in GAINS:
            if other == gain:
                continue
            lines.append(
                f"XMG{gain}{other}{side} {mid:<5} en{other:<2} vss   vss sky130_fd_pr__nfet_01v8_lvt "
                f"L={SHUNT_L} W={SHUNT_W:g} nf=1 {shunt}  $ holds off-midpoint at vss"
            )
    return lines


def netlist():
    rule = "* " + "-" * 76
    out = [
        rule,
        "* pga_ladder.spice     PGA feedback strings and gain switches",
        "* generated by cells/gen_pga_ladder.py",
        rule,
        "",
        ".subckt pga_ladder vss inp inn outp outn ampp ampn en1 en2 en4 en8",
        "",
        rule,
        "* String, inp to outn, 224 kOhm",
        rule,
        "",
    ]
    lines = string("p", "inp", "outn")
    out += lines
    out += ["", rule, "* String, inn to outp", rule, ""]
    lines = string("n", "inn", "outp")
    out += lines
    out += [""]
    out += [
        rule,
        "* Capacitor ladder",
        rule,
        "",
        "* Each segment has a MIM across it. The RC is near 36 ns on the pin side",
        "* and 49 to 83 ns toward the output, which cancels the pole of the summing",
        "* node (input pair and switches), the strings' poly capacitance and the",
        "* bottom plates. The response from the source EMF then neither peaks nor",
        "* settles with a slow tail at any gain.",
        "",
        "* The met3 bottom plate of every MIM goes to the end of its segment",
        "* nearer the pin, where the source and the larger capacitors give the",
        "* lower impedance. The top segment's plate goes to the output.",
    ]
    for side, pin, output in (("p", "inp", "outn"), ("n", "inn", "outp")):
        out += ladder_caps(side, pin, output)
    out += [
        "",
        rule,
        "* Gain switches",
        rule,
        "",
        "* An off tap near a pin can sit near -0.3 V, where a single lvt switch",
        "* conducts. Two switches in series are used, and the midpoint of every",
        "* off pair is pulled to vss by the other three one-hot enables, so the",
        "* summing-side device sees Vgs = 0. The decoder must break before make.",
        "",
    ]
    out += switches("p", "ampp")
    out += [""]
    out += switches("n", "ampn")
    out += ["", ".ends pga_ladder", ""]
    return "\n".join(out)


def main():
    path = pathlib.Path(__file__).with_name("pga_ladder.spice")
    path.write_text(netlist())


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write spice/chm_level.spice, the interpolator with a 7-bit level ladder, and its bench."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# RESISTOR MODEL
# res_high_po as the kit models it at tt and 27 C: 325 ohm/sq of body with its tc, one head
# of 345.8 ohm.um, and a narrower body under 0.69 um. It matches an .op of the kit's device
# within 0.05 %.
BODY_OHMS_SQ = 325.0 * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)
HEAD_OHMS_UM = 345.8312


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def resistance(width, length):
    weff = effective_width(width)
    return BODY_OHMS_SQ * (length + 0.247) / weff + HEAD_OHMS_UM / (weff + 0.1558)


def length_for(width, ohms):
    weff = effective_width(width)
    return (ohms - HEAD_OHMS_UM / (weff + 0.1558)) * weff / BODY_OHMS_SQ - 0.247


def width_for(length, ohms):
    low, high = 0.35, 50.0
    for _ in range(100):
        middle = (low + high) / 2
        if resistance(middle, length) > ohms:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# LADDER VALUES
# The output resistance is today's (35/17 of the w=5.73 l=7.1 unit). Behind the 50 ohm phase
# drivers the odd phases, which carry two side segments, droop about 1 % more than the even
# ones at the top code, and less at lower codes. Each bit's centre to side ratio is sqrt2
# less a share of DROOP, all of it in bit 6 (1.398, a little under today's 7:5). The share
# halves every DROOP_HALVING_BITS bits down from bit 6, because a small bit is on at high
# codes too, where the droop is large, and because at ff the narrow resistors' width bias
# raises their ratio.
UNIT_OHMS = resistance(5.73, 7.1)
OUTPUT_OHMS = UNIT_OHMS * 35 / 17
DROOP = 0.0115
DROOP_HALVING_BITS = 1.75


def shares(bit):
    ratio = 2 ** 0.5 / (1 + DROOP * 2.0 ** (((bit if bit is not None else 0) - 6) / DROOP_HALVING_BITS))
    return {"side": 1 / (2 + ratio), "centre": ratio / (2 + ratio)}


BITS = 7
PARALLEL_BITS = (6, 5, 4, 3)   # segments on the output node, conductance 2**(bit - 7) of it
LADDER_BITS = (2, 1, 0)        # legs of the R-2R tail, 1/16 of the output's conductance each
OUTPUTS = [("lip", 7, 0, 1), ("lqp", 1, 2, 3), ("lin", 3, 4, 5), ("lqn", 5, 6, 7)]

# Side width a segment, narrower for the smaller ones so that no segment's own RC passes
# about 0.1 ns. The centre has the same length, so its RC is the side's.
SIDE_WIDTH_UM = {6: 1.41, 5: 1.0, 4: 0.69, "leg": 0.35}
SERIES_WIDTH_UM = 0.5

# SWITCHES
# Each switch is 5 % of the segments it drives at tt, from either device, and is taken off
# their resistors. Larger switches hang more junction on the phases, which the 50 ohm drivers
# turn into HD3 (-54 dBc at 4 %). The tables give triode resistance times width for one
# finger 0.15 um long at vdd drive, from an .op at tt (finger width in um, ohm.um).
SWITCH_SHARE = 0.05
NFET_OHM_UM = ((0.42, 976.1), (0.5, 978.7), (0.6, 950.1), (0.75, 880.3), (0.9, 839.0), (1.0, 819.5),
               (1.2, 807.2), (1.5, 795.4), (2.0, 784.0))
PFET_OHM_UM = ((0.42, 3882.4), (0.6, 3827.8), (0.8, 3719.6), (1.0, 3673.3), (1.5, 3562.7), (2.0, 3518.5),
               (2.5, 3494.4), (3.0, 3479.3), (3.4, 3447.9), (4.0, 3412.7), (5.0, 3373.0))
NFET_FINGER_UM = 0.9
PFET_FINGER_UM = 3.4
MINIMUM_WIDTH_UM = 0.42


def ohm_um(table, finger):
    if finger >= table[-1][0]:
        return table[-1][1]
    for (low, low_value), (high, high_value) in zip(table, table[1:]):
        if finger <= high:
            return low_value + (high_value - low_value) * (max(finger, low) - low) / (high - low)


def device(table, finger_target, ohms):
    """Fingers and width that give ohms, or the narrowest finger if even that is too strong."""
    if ohm_um(table, MINIMUM_WIDTH_UM) / MINIMUM_WIDTH_UM <= ohms:
        return 1, MINIMUM_WIDTH_UM, ohm_um(table, MINIMUM_WIDTH_UM) / MINIMUM_WIDTH_UM
    fingers = max(1, round(ohm_um(table, finger_target) / ohms / finger_target))
    low, high = MINIMUM_WIDTH_UM, 50.0
    for _ in range(100):
        finger = (low + high) / 2
        if ohm_um(table, finger) / (finger * fingers) > ohms:
            low = finger
        else:
            high = finger
    return fingers, fingers * finger, ohm_um(table, finger) / (finger * fingers)


# WIRE ESTIMATES (fF)
WIRE_OUTPUT_FF = 10
WIRE_NODE_FF = 4
WIRE_PHASE_FF = 20


def mos(name, drain, gate, source, body, kind, width, fingers, note=""):
    area = 0.29 * width
    perimeter = 2 * (width + fingers * 0.29)
    line = (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width:.4g} l=0.15 "
            f"nf={fingers} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return line + (f" ; {note}" if note else "")


def resistor(name, one, two, width, length, note=""):
    line = f"{name} {one} {two} vss sky130_fd_pr__res_high_po w={width:.4g} l={length:.4g}"
    return line + (f" ; {note}" if note else "")


def segment_ohms(kind, bit):
    return OUTPUT_OHMS / (shares(bit)[kind] * conductance(bit))


def switch(segment):
    """nfet and pfet (fingers, width) for a segment, and the mean resistance of the two."""
    target = segment * SWITCH_SHARE
    nfet = device(NFET_OHM_UM, NFET_FINGER_UM, target)
    pfet = device(PFET_OHM_UM, PFET_FINGER_UM, target)
    return nfet[:2], pfet[:2], (nfet[2] + pfet[2]) / 2


def trio(bit, switched):
    """Side and centre resistors of one length, less the switch resistance each one sees."""
    side_width = SIDE_WIDTH_UM.get(bit, SIDE_WIDTH_UM["leg"])
    values = {kind: segment_ohms(kind, bit) - switched[kind] for kind in ("side", "centre")}
    length = length_for(side_width, values["side"])
    centre_width = width_for(length, values["centre"])
    return {"side": (side_width, length, values["side"]), "centre": (centre_width, length, values["centre"])}


def conductance(bit):
    """A segment's conductance against the output's, before the R-2R tail divides it."""
    return 2.0 ** (bit - BITS) if bit in PARALLEL_BITS else 1 / 16


def switches():
    """Every switch: phase, bit, the output it serves alone (or None) and what it drives."""
    for phase in range(8):
        kind = "side" if phase % 2 else "centre"
        users = [out for out, before, centre, after in OUTPUTS if phase in (before, centre, after)]
        for k in PARALLEL_BITS + LADDER_BITS:
            if k in PARALLEL_BITS or len(users) == 1:
                yield phase, k, None, kind, len(users)
            else:
                for out in users:
                    yield phase, k, out, kind, 1


def end_node(phase, bit, owner):
    return f"end{phase}_{bit}" if owner is None else f"{owner}_end{phase}_{bit}"


def netlist():
    ports = (" ".join(f"ph{p}" for p in range(8)) + " " + " ".join(f"b{k}" for k in range(BITS))
             + " lip lin lqp lqn vdd vss")
    series_length = length_for(SERIES_WIDTH_UM, OUTPUT_OHMS * 8)
    lines = [
        "* generated by spice/level.py; edit the script, not this file",
        f".subckt chm_level {ports}",
        "",
        "* CODE COMPLEMENTS",
    ]
    for k in range(BITS):
        lines.append(mos(f"xmbarn{k}", f"b{k}_bar", f"b{k}", "vss", "vss", "nfet", 1.0, 1,
                         "static, so minimum drive will do" if k == 0 else ""))
        lines.append(mos(f"xmbarp{k}", f"b{k}_bar", f"b{k}", "vdd", "vdd", "pfet", 2.0, 1))
    lines.append("")

    lines += [
        "* PHASE SWITCHES",
        "* An odd phase's switch serves the side segments of two outputs, except in the R-2R tail:",
        "* there a shared switch makes a leg look stronger from its ladder node than from its",
        "* phase, which spoils the division by about 0.3 LSB at every eighth code.",
    ]
    switch_ohms = {}
    owners = {}
    for phase, k, owner, kind, count in switches():
        nfet, pfet, ohms = switch(segment_ohms(kind, k) / count)
        switch_ohms[phase, k, owner] = count * ohms
        owners[phase, k] = owner is not None
        end = end_node(phase, k, owner)
        name = f"{phase}_{k}" if owner is None else f"{phase}_{k}_{owner}"
        note = phase in (0, 1) and k == 6
        what = "two side segments" if count == 2 else "one centre segment"
        lines.append(mos(f"xmn{name}", end, f"b{k}", f"ph{phase}", "vss", "nfet", nfet[1], nfet[0],
                         f"{ohms:.0f} ohm with the phase low, {SWITCH_SHARE:.0%} of {what}" if note else ""))
        lines.append(mos(f"xmp{name}", end, f"b{k}_bar", f"ph{phase}", "vdd", "pfet", pfet[1], pfet[0],
                         f"{ohms:.0f} ohm with the phase high" if note else ""))
        lines.append(mos(f"xmd{name}", end, f"b{k}_bar", "vss", "vss", "nfet", nfet[1], nfet[0],
                         "as the nfet above, so an off segment looks like an on one" if note else ""))
    lines.append("")

    for out, before, centre, after in OUTPUTS:
        arms = ((before, "side"), (centre, "centre"), (after, "side"))
        first_output = out == "lip"
        lines.append(f"* {out.upper()}")
        for k in PARALLEL_BITS + LADDER_BITS:
            node = out if k in PARALLEL_BITS else f"{out}_node{k}"
            if k == LADDER_BITS[0]:
                lines.append(resistor(f"xr{out}_series3", out, f"{out}_node2", SERIES_WIDTH_UM, series_length,
                                      f"{OUTPUT_OHMS * 8:.0f} ohm, half a leg, so the tail is R-2R"
                                      if first_output else ""))
            elif k in LADDER_BITS:
                lines.append(resistor(f"xr{out}_series{k + 1}", f"{out}_node{k + 1}", node, SERIES_WIDTH_UM,
                                      series_length))
            ends = {phase: end_node(phase, k, out if owners[phase, k] else None) for phase, _ in arms}
            geometry = trio(k, {kind: switch_ohms[phase, k, out if owners[phase, k] else None]
                                for phase, kind in arms})
            for phase, kind in arms:
                width, length, ohms = geometry[kind]
                note = first_output and phase in (before, centre) and k in (6, 5, 4, 3)
                lines.append(resistor(f"xr{out}_{phase}_{k}", ends[phase], node, width, length,
                                      f"{ohms:.0f} ohm, the segment less its share of the switch" if note else ""))
        geometry = trio(None, {"side": 0, "centre": 0})
        for phase, kind in arms:
            width, length, _ = geometry[kind]
            lines.append(resistor(f"xr{out}_{phase}_end", f"ph{phase}", f"{out}_node0", width, length,
                                  "no switch, so the top code loses nothing" if first_output and phase == before
                                  else ""))
        lines.append("")

    lines.append("* WIRE ESTIMATES")
    for phase in range(8):
        lines.append(f"cwph{phase} ph{phase} vss {WIRE_PHASE_FF}f")
    for out, _, _, _ in OUTPUTS:
        lines.append(f"cw{out} {out} vss {WIRE_OUTPUT_FF}f")
        for k in LADDER_BITS:
            lines.append(f"cw{out}_node{k} {out}_node{k} vss {WIRE_NODE_FF}f")
    lines += ["", ".ends chm_level"]
    return lines


# BENCH
LO_HZ = 200e6
HARMONICS = (1, 3, 5, 7)
TRANSIENT_CODES = (127, 64, 63, 32, 17)
PHASES = " ".join(f"ph{p}" for p in range(8))
CODE_PORTS = " ".join(f"b{k}" for k in range(BITS))


def set_code(indent, code):
    lines = []
    for k in range(BITS):
        lines.append(f"{indent}let bit = {code} - 2 * floor({code} / 2)" if k == 0 else
                     f"{indent}let bit = floor({code} / {2 ** k}) - 2 * floor({code} / {2 ** (k + 1)})")
        lines.append(f"{indent}let value = bit * supply")
        lines.append(f"{indent}alter @vb{k}[dc] = $&value")
    return lines


def phasors(indent, harmonic, on=True):
    lines = []
    for p in range(8):
        magnitude = f"{0.6366 / harmonic:.6g} * supply" if on else "0"
        lines.append(f"{indent}let value = {magnitude}")
        lines.append(f"{indent}alter @vph{p}[acmag] = $&value")
        lines.append(f"{indent}alter @vph{p}[acphase] = {-45 * harmonic * p}")
    return lines


def loads(indent, ohms):
    return [f"{indent}alter {name} = {ohms}" for name in ("rloadi", "rloadq", "rtodayi", "rtodayq")]


def projection(indent, name, signal, harmonic):
    w = f"{2 * harmonic} * pi * {LO_HZ:g}"
    return (f"{indent}let {name} = 2 * sqrt(mean({signal} * cos({w} * time))^2"
            f" + mean({signal} * sin({w} * time))^2)")


def keep(indent, name, expression, larger=True):
    sense = ">" if larger else "<"
    return [f"{indent}let candidate = {expression}", f"{indent}if candidate {sense} {name}",
            f"{indent}  let {name} = candidate", f"{indent}end"]


def bench():
    lines = [
        "level: the 7-bit level ladder in the interpolator against today's interpolator",
        "* generated by spice/level.py; edit the script, not this file",
        "* Both blocks drive 2 kohm differential loads, so the top-code level also tests their",
        "* output resistance, and no capacitor filters the harmonics.",
        "",
        ".include $ROOT/spice/chm_level.spice",
        ".include $ROOT/spice/chm_interp.spice",
        ".include $ROOT/benches/include/phases.inc",
        "",
        "* SUPPLY",
        "vsup vdd 0 {vdd}",
        "",
        "* CODE",
    ]
    lines += [f"vb{k} b{k} 0 {{vdd}}" for k in range(BITS)]
    lines += [
        "",
        "* LEVEL LADDER",
        f"xlevel {PHASES} {CODE_PORTS} lip lin lqp lqn vdd 0 chm_level",
        "rloadi lip lin 2k",
        "rloadq lqp lqn 2k",
        "iprobe 0 lip dc 0 ac 0",
        "",
        "* TODAY'S INTERPOLATOR",
        "* Copies of the ideal phase sources behind their own 50 ohm, so neither block loads the",
        "* other's phases.",
    ]
    for p in range(8):
        lines.append(f"ecopy{p} copy{p} 0 s{p} 0 1")
        lines.append(f"rcopy{p} copy{p} today{p} 50")
    lines += [
        "xtoday " + " ".join(f"today{p}" for p in range(8)) + " tip tin tqp tqn 0 chm_interp",
        "rtodayi tip tin 2k",
        "rtodayq tqp tqn 2k",
        "itoday 0 tip dc 0 ac 0",
        "",
        ".control",
        "set noaskquit",
        "save v(lip) v(lin) v(tip) v(tin) " + " ".join(f"v(s{p}) v(ph{p}) v(today{p})" for p in range(8)),
        "let supply = @vsup[dc]",
        "let half = supply / 2",
    ]
    stores = ([f"{name}_{state}" for state in ("low", "high") for name in ("rout", "today_rout")]
              + [f"{prefix}h{n}_low" for prefix in ("", "today_") for n in HARMONICS])
    lines += [f"let {name} = vector(128)" for name in stores]
    lines.append("")
    for state, level in (("low", "0"), ("high", "$&supply")):
        lines += [
            f"* PHASES HELD {state.upper()}",
            "* Every switch then sits where it is for half of each LO period. Levels and harmonics",
            "* come from the phases held low, where no switch carries a bias current.",
            f"alterparam ph_mid = {level}",
            "reset",
            "",
            "* output resistance at 1 MHz, loads off, phases ideal and still",
        ]
        lines += [f"alter rph{p} = 1m" for p in range(8)] + [f"alter rcopy{p} = 1m" for p in range(8)]
        lines += loads("", "1e12")
        lines += phasors("", 1, on=False)
        lines += [
            "alter @iprobe[acmag] = 1",
            "alter @itoday[acmag] = 1",
            "let code = 0",
            "while code < 128",
        ]
        lines += set_code("  ", "code")
        lines += [
            "  ac lin 1 1e6 1e6",
            f"  let rout_{state}[$&code] = abs(v(lip))",
            f"  let today_rout_{state}[$&code] = abs(v(tip))",
            "  destroy all",
            "  let code = code + 1",
            "end",
        ]
        lines += [f"alter rph{p} = 50" for p in range(8)] + [f"alter rcopy{p} = 50" for p in range(8)]
        lines += loads("", "2k")
        lines += ["alter @iprobe[acmag] = 0", "alter @itoday[acmag] = 0", ""]
        for n in HARMONICS if state == "low" else ():
            frequency = n * LO_HZ
            lines.append(f"* harmonic {n}, from the phases' own phasors at {frequency / 1e6:g} MHz")
            lines += phasors("", n)
            lines += ["let code = 0", "while code < 128"]
            lines += set_code("  ", "code")
            lines += [
                f"  ac lin 1 {frequency:g} {frequency:g}",
                f"  let h{n}_{state}[$&code] = abs(v(lip) - v(lin))",
                f"  let today_h{n}_{state}[$&code] = abs(v(tip) - v(tin))",
                "  destroy all",
                "  let code = code + 1",
                "end",
            ]
        lines.append("")
    lines += [
        "* FIGURES FROM THE AC SWEEPS",
        "* one row a code for later study, with no '=' so that it is no figure",
        "let code = 0",
        "while code < 128",
    ]
    lines += [f"  let value{i} = {name}[$&code]" for i, name in enumerate(stores)]
    lines += [
        "  echo \"code_row $&code " + " ".join(f"$&value{i}" for i in range(len(stores))) + "\"",
        "  let code = code + 1",
        "end",
        "echo \"code_columns code " + " ".join(stores) + "\"",
        "let spread = 0",
        "foreach state low high",
        "  let rout = rout_$state",
    ]
    lines += keep("  ", "spread", "100 * (vecmax(rout) - vecmin(rout)) / mean(rout)")
    lines += [
        "  let top = rout[127]",
        "  let reference = today_rout_$state",
        "  let reference = reference[127]",
        "  echo \"rout_{$state}_ohm = $&top\"",
        "  echo \"rout_today_{$state}_ohm = $&reference\"",
        "end",
        "let level = h1_low",
        "let today = today_h1_low",
        "let steps = 20 * log10(level[1,127] / level[0,126])",
        "let monotonic = 1",
        "if vecmin(steps) <= 0",
        "  let monotonic = 0",
        "end",
        "let step_max = vecmax(steps[17,126])",
        "let lsb = (level[127] - level[0]) / 127",
        "let dnl = (level[1,127] - level[0,126]) / lsb - 1",
        "let dnl_max = vecmax(abs(dnl))",
        "let dnl8 = dnl[7]",
        "let dnl16 = dnl[15]",
        "let dnl32 = dnl[31]",
        "let dnl64 = dnl[63]",
        "echo \"dnl_8_lsb = $&dnl8\"",
        "echo \"dnl_16_lsb = $&dnl16\"",
        "echo \"dnl_32_lsb = $&dnl32\"",
        "echo \"dnl_64_lsb = $&dnl64\"",
        "* lowest code from which every step to the top is within 0.5 dB",
        "let lowest = 127",
        "let below = 126",
        "while lowest > 0",
        "  if steps[$&below] > 0.5",
        "    break",
        "  end",
        "  let lowest = lowest - 1",
        "  let below = below - 1",
        "end",
        "let span = 20 * log10(level[127] / level[$&lowest])",
        "echo \"lowest_code = $&lowest\"",
        "echo \"range_db = $&span\"",
        "let ratio = level[127] / today[127]",
        "echo \"full_scale_ratio_ac = $&ratio\"",
        "let hd = 20 * log10(h3_low / level)",
        "let hd3 = vecmax(hd[17,127])",
        "let hd3_all = vecmax(hd)",
        "let hd = 20 * log10(h5_low / level)",
        "let hd5 = vecmax(hd[17,127])",
        "let hd = 20 * log10(h7_low / level)",
        "let hd7 = vecmax(hd[17,127])",
        "let hd = 20 * log10(today_h3_low / today)",
        "let hd = hd[127]",
        "echo \"hd3_today_dbc = $&hd\"",
        "let hd = 20 * log10(today_h5_low / today)",
        "let hd = hd[127]",
        "echo \"hd5_today_dbc = $&hd\"",
        "let hd = 20 * log10(today_h7_low / today)",
        "let hd = hd[127]",
        "echo \"hd7_today_dbc = $&hd\"",
        "echo \"step_max_db = $&step_max\"",
        "echo \"dnl_max_lsb = $&dnl_max\"",
        "echo \"monotonic = $&monotonic\"",
        "echo \"rout_spread_pct = $&spread\"",
        "echo \"hd3_dbc = $&hd3\"",
        "echo \"hd3_all_codes_dbc = $&hd3_all\"",
        "echo \"hd5_dbc = $&hd5\"",
        "echo \"hd7_dbc = $&hd7\"",
        "",
        "* TRANSIENT AT A FEW CODES",
        "* Phases from vdd/2 as in every bench, window 10 to 110 ns (20 periods).",
        f"let tran_h1 = vector({len(TRANSIENT_CODES)})",
        f"let tran_h3 = vector({len(TRANSIENT_CODES)})",
        f"let tran_h5 = vector({len(TRANSIENT_CODES)})",
        f"let tran_h7 = vector({len(TRANSIENT_CODES)})",
        "let tran_today = vector(3)",
        f"let tran_power = vector({len(TRANSIENT_CODES)})",
        "alterparam ph_mid = $&half",
        "reset",
        "let index = 0",
        "foreach code " + " ".join(str(c) for c in TRANSIENT_CODES),
    ]
    lines += set_code("  ", "$code")
    lines += [
        "  tran 5p 110n 10n 20p",
        "  linearize v(lip) v(lin) v(tip) v(tin) " + " ".join(f"v(s{p}) v(ph{p}) v(today{p})" for p in range(8)),
        "  let drive = " + " + ".join(f"v(s{p}) * (v(s{p}) - v(ph{p}))" for p in range(8)),
        "  let tran_power[$&index] = mean(drive) / 50",
        "  let drive = " + " + ".join(f"v(s{p}) * (v(s{p}) - v(today{p}))" for p in range(8)),
        "  let tran_today[2] = mean(drive) / 50",
        "  let out = v(lip) - v(lin)",
        "  let today = v(tip) - v(tin)",
    ]
    for n in HARMONICS:
        lines.append(projection("  ", "amplitude", "out", n))
        lines.append(f"  let tran_h{n}[$&index] = amplitude")
    lines += [
        projection("  ", "amplitude", "today", 1),
        "  let tran_today[0] = amplitude",
        projection("  ", "amplitude", "today", 3),
        "  let tran_today[1] = amplitude",
        "  destroy all",
        "  let index = index + 1",
        "end",
        "",
        "* FIGURES FROM THE TRANSIENTS",
        "let hd3_tran = -200",
        "let agree = 0",
        "let index = 0",
        "foreach code " + " ".join(str(c) for c in TRANSIENT_CODES),
        "  let level_mvpp = 2e3 * tran_h1[$&index]",
        "  let hd3_code = 20 * log10(tran_h3[$&index] / tran_h1[$&index])",
        "  let hd5_code = 20 * log10(tran_h5[$&index] / tran_h1[$&index])",
        "  let hd7_code = 20 * log10(tran_h7[$&index] / tran_h1[$&index])",
        "  echo \"tran_level_{$code}_mvpp = $&level_mvpp\"",
        "  echo \"tran_hd3_{$code}_dbc = $&hd3_code\"",
        "  echo \"tran_hd5_{$code}_dbc = $&hd5_code\"",
        "  echo \"tran_hd7_{$code}_dbc = $&hd7_code\"",
        "  let power_mw = 1e3 * tran_power[$&index]",
        "  echo \"tran_phase_power_{$code}_mw = $&power_mw\"",
    ]
    lines += keep("  ", "hd3_tran", "hd3_code")
    lines += [
        "  * against the sweep with the phases held low",
        "  let expected = h1_low[$code] / h1_low[127]",
    ]
    lines += keep("  ", "agree", "100 * abs(tran_h1[$&index] / tran_h1[0] / expected - 1)")

    lines += [
        "  let index = index + 1",
        "end",
        "let today_mvpp = 2e3 * tran_today[0]",
        "let hd3_today = 20 * log10(tran_today[1] / tran_today[0])",
        "let ratio = tran_h1[0] / tran_today[0]",
        "let power_mw = 1e3 * tran_today[2]",
        "echo \"tran_today_phase_power_mw = $&power_mw\"",
        "echo \"tran_today_level_mvpp = $&today_mvpp\"",
        "echo \"tran_hd3_today_dbc = $&hd3_today\"",
        "echo \"full_scale_ratio = $&ratio\"",
        "echo \"tran_hd3_dbc = $&hd3_tran\"",
        "echo \"ac_tran_agree_pct = $&agree\"",
        "",
        "* RUN TIME",
        "* The same 20-period transient of each block alone at the top code, as circuits of their",
        "* own behind this run's models, twice each in turn. benches/runtime.py writes them and",
        "* reads the times.",
        "shell python3 $ROOT/benches/runtime.py decks $ROOT",
        "foreach turn 1 2",
        "  foreach block ladder today",
        "    source runtime_{$block}.sp",
        "    echo \"runtime $block start\"",
        "    rusage trantime",
        "    tran 20p 105n 0 20p",
        "    echo \"runtime $block end\"",
        "    rusage trantime",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return lines


def write(path, lines):
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    write("spice/chm_level.spice", netlist())
    write("benches/level.sp", bench())


if __name__ == "__main__":
    main()

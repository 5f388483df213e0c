# ----------------------------------------------------------------------------
# bench.py -- model bench: block runs, then the loop model
# ----------------------------------------------------------------------------
"""Command bench of the loop model at one corner.

Every block parameter comes from a run of this bench at the corner, except
the comparator offset: that is the worst of the 20 fixed-seed trip points of
the comparator's own record, 5.25 mV referred to x, because a DC offset
ahead of two integrators is suppressed by the loop. The sample instant comes
from the clock generator alone, in the run of the first integrator.

sndr_db is the mean, in dB, over eight coherent records of 2^17 periods at
-6 dBFS (tones on the odd bins 19 to 33, 742 to 1289 Hz), taken at the load.
psrr_217_db takes eight more records with the tone on bin 25 (977 Hz) and
100 mV peak of 217 Hz on the bridge supply, with the tone playing: the
products at 217 Hz and at f0 -+ 217 Hz are averaged as phasors over the
records, and the largest of them is held against the ripple. psrr_floor_db
is what the spread of that average alone would read. The modulator supply
moves only common-mode nodes, which the differential model does not hold,
so its ripple is not applied. deadtime_residual_dbc is defined in loop.py.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                   re.IGNORECASE)

POINTS = 2 ** 17
WARMUP = 4096
TONE_BINS = (19, 21, 23, 25, 27, 29, 31, 33)
RIPPLE_BIN = 25
RIPPLE_V = 0.1
RIPPLE_HZ = 217.0
LEVEL_DBFS = -6.0
FULL_SCALE = 0.8
OFFSET_X = 5.25e-3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Figures and decks
# ----------------------------------------------------------------------------

def parse_figures(text, names, source):
    """Values of the named 'name = number' lines; every one must be there,
    once, and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError("%s: %s is not a number: %r" % (source, name, match.group(2)))
            if not math.isfinite(value):
                raise BenchError("%s: %s is not finite" % (source, name))
            if name in found and found[name] != value:
                raise BenchError("%s: %s printed twice" % (source, name))
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("%s: no figure %s" % (source, ", ".join(missing)))
    return found


def check_log(text, source):
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError("%s: simulator reports: %s" % (source, line.strip()))


def deck_text(name, body, header, netlist, parents=()):
    """A deck of the bench: title, corner header, cells, parents, body."""
    lines = ["* model bench block run: %s" % name,
             ".include %s" % header,
             ".include %s" % netlist]
    lines += [".include %s" % (ROOT / "circuits" / parent) for parent in parents]
    lines.append(body)
    return "\n".join(lines) + "\n"


def tree_deck(path):
    """Body of a deck of benches/, includes made absolute, title dropped."""
    text = (ROOT / "benches" / path).read_text()
    body = text.split("\n", 1)[1]

    def absolute(match):
        target = (ROOT / "benches" / match.group(1)).resolve()
        if not target.is_file():
            raise BenchError("%s includes %s, which is missing" % (path, target))
        return ".include %s" % target

    return re.sub(r"^\.include\s+(\S+)\s*$", absolute, body, flags=re.MULTILINE)


def run_deck(folder, name, text, figures):
    deck = folder / ("model_%s.sp" % name)
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + "\n" + result.stderr
    (folder / ("model_%s.log" % name)).write_text(log)
    if result.returncode != 0:
        raise BenchError("%s: ngspice exit status %d" % (name, result.returncode))
    check_log(log, name)
    return parse_figures(result.stdout, figures, name)


# ----------------------------------------------------------------------------
# Capacitors from the netlist
# ----------------------------------------------------------------------------

def cap_parameters(header_text):
    """MIM capacitance per area and edge growth of the corner's cap file."""
    match = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", header_text,
                      re.MULTILINE)
    if not match:
        raise BenchError("header: no cap parameter file")
    text = pathlib.Path(match.group(1)).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(r"\.param\s+%s\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}"
                          % name, text)
        if not found:
            raise BenchError("cap parameter file: %s not read" % name)
        values[name] = float(found.group(1)) + float(found.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def subcircuits(netlist_text):
    """Lines of each subcircuit, continuation lines joined."""
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("*"):
            cells[current].append(words)
    return cells


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise BenchError("not a number: %r" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def capacitances(words_list, ca, dw):
    """Capacitance between each unordered pair of nodes: MIM instances by
    area and count (m), plain C elements by value."""
    pairs = {}
    for words in words_list:
        name = words[0].lower()
        if name.startswith("x") and len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            keys = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                width, length = number(keys["w"]), number(keys["l"])
                count = number(keys.get("m", "1"))
            except KeyError:
                raise BenchError("capacitor %s has no w or l" % words[0])
            value = ca * (width + dw) * (length + dw) * count
        elif name.startswith("c") and len(words) > 3:
            value = number(words[3])
        else:
            continue
        key = frozenset(words[1:3])
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def capacitor_set(netlist_text, header_text):
    ca, dw = cap_parameters(header_text)
    cells = subcircuits(netlist_text)
    for cell in ("sc1", "sc2", "ffcomp_side"):
        if cell not in cells:
            raise BenchError("netlist: no subcircuit %s" % cell)
    sc1 = capacitances(cells["sc1"], ca, dw)
    sc2 = capacitances(cells["sc2"], ca, dw)
    side = capacitances(cells["ffcomp_side"], ca, dw)

    def pair(table, cell, *nodes_sides):
        values = []
        for nodes in nodes_sides:
            value = table.get(frozenset(nodes), 0.0)
            if value <= 0:
                raise BenchError("netlist: %s has no capacitor %s-%s" % (cell, *nodes))
            values.append(value)
        return float(np.mean(values))

    tee = []
    for g, m, h in (("ga", "ma", "ha"), ("gb", "mb", "hb")):
        first = pair(sc1, "sc1", (g, m))
        second = pair(sc1, "sc1", (m, h))
        shunt = pair(sc1, "sc1", (m, "vss"))
        tee.append(first * second / (first + second + shunt))
    top = sum(value for key, value in side.items()
              if "top" in key and not key & {"bx", "b1", "b2", "bp"})
    return {
        "cs": pair(sc1, "sc1", ("sa", "ta"), ("sb", "tb")),
        "cfb": pair(sc1, "sc1", ("fa", "ua"), ("fb", "ub")),
        "ci1": pair(sc1, "sc1", ("vgp", "i1p"), ("vgn", "i1n")),
        "cg": float(np.mean(tee)),
        "cs2": pair(sc2, "sc2", ("sa", "ta"), ("sb", "tb")),
        "ci2": pair(sc2, "sc2", ("vgp", "i2p"), ("vgn", "i2n")),
        "cx": pair(side, "ffcomp", ("top", "bx")),
        "c1": pair(side, "ffcomp", ("top", "b1")),
        "c2": pair(side, "ffcomp", ("top", "b2")),
        "cp": pair(side, "ffcomp", ("top", "bp")),
        "csum_extra": top,
    }


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

PREFILTER_DECK = """.option num_threads=1
vop    outp   0     dc {vdd/2} ac 1
vpp    pp     0     dc {vdd/2}
von    outn   0     dc {vdd/2}
vpn    pn     0     dc {vdd/2} ac 1
xpf    outp   outn  pp    pn    0     prefilt
.control
set num_threads=1
ac lin 1 1e3 1e3
let r_ohm = 1/abs(real(i(vpp)))
echo "r_prefilter_ohm = $&r_ohm"
ac lin 1 1e5 1e5
let c_f = abs(imag(i(vpn)))/(2*pi*1e5)
echo "c_prefilter_f = $&c_f"
.endc
.end
"""

SWEEP_NAMES = ["node_%s_%s%dma_ns" % (kind, sign, current)
               for kind in loop.EDGE_KINDS
               for sign in ("m", "p") for current in (2, 5, 10, 20, 40)]


def sweep_table(figures):
    """Edge table of each kind over loop.SWEEP_MA from the sweep figures."""
    table = {}
    for kind in loop.EDGE_KINDS:
        values = []
        for current in loop.SWEEP_MA:
            sign = "p" if current > 0 else "m"
            values.append(figures["node_%s_%s%dma_ns" % (kind, sign, abs(current))])
        table[kind] = np.array(values)
    return table


# One deck of bias, clock generator and the first integrator at 50% duty.
# The input (0.8 V differential) and the prefilter inputs (2.7 V per side,
# through the prefilter's own resistor) flip at every clock rise so that their
# steps add in i1, then both by a quarter, for two sizes of the p4 move.
PERIOD = 195.3125e-9
EN_AT = 300e-9
# The lock flag holds run low for 11 or 12 periods from the first clock, so
# the moves and measures below start LOCK_WAIT periods after the first clock.
LOCK_WAIT = 12
LARGE = (6, 7)
SMALL = (12, 13)
SWITCH_AT = 9
LAST = 15


def alternating(middle, large, small):
    """PWL points of a level that flips at every clock rise about middle,
    by large until SWITCH_AT and by small after."""
    points = []
    previous = 0.0
    for k in range(LAST + LOCK_WAIT + 1):
        start = k * PERIOD + 0.5e-9
        level = (large if k < SWITCH_AT + LOCK_WAIT else small) * (1 if k % 2 == 0 else -1)
        points.append("%.4fn {%s%+.4f}" % ((start - 0.5e-9) * 1e9, middle, previous))
        points.append("%.4fn {%s%+.4f}" % ((start + 0.5e-9) * 1e9, middle, level))
        previous = level
    return " ".join(points)


# Supply, clock and enable, and the first integrator with its bias, clock
# generator and loads, shared by the decks of the first integrator
SUPPLY = """vsup   vsups  0     {vdd}
rsup   vsups  vsupl 50m
lsup   vsupl  vdd   1n
vclk   clks   0     pulse(0 {vdd} 0.5n 1n 1n %(high)s %(period)s)
rclk   clks   clk   50
ven    ens    0     pwl(0 0 %(en)s 0 %(en1)s {vdd})
ren    ens    en    50"""

HARNESS = """vi2p   vi2ps  0     {vdd/2}
ri2p   vi2ps  i2p   100
vi2n   vi2ns  0     {vdd/2}
ri2n   vi2ns  i2n   100
xbias  vdd 0 ib1 ib2 ib3 vcm vcmi rdy bias
xlb2   ib2    ib2   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xclk   clk en rdy ib3 vdd 0 p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db
+      strb lnch run rst rstb clkgen
xint1  inp inn pp pn i2p i2n i1p i1n vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db
+      p3 p3d p3db p4 p4d p4db rst rstb vdd 0 integ1
cp1    p1     0     1.5p
cp1b   p1b    0     1.5p
cp1d   p1d    0     1.5p
cp1db  p1db   0     1.5p
cp2    p2     0     1.5p
cp2b   p2b    0     1.5p
cp2d   p2d    0     1.5p
cp2db  p2db   0     1.5p
cstrb  strb   0     150f
clnch  lnch   0     50f
xls1   i1p    vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xls2   i1n    vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlc1   i1p    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlc2   i1n    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06"""


def harness_values():
    return {"high": "%.4fn" % (0.5 * PERIOD * 1e9 - 1), "period": "%.4fn" % (PERIOD * 1e9),
            "en": "%.1fn" % (EN_AT * 1e9), "en1": "%.1fn" % (EN_AT * 1e9 + 1)}


def integrator_deck():
    stop = EN_AT + (LAST + LOCK_WAIT + 1) * PERIOD

    measures = []
    for label, periods in (("large", LARGE), ("small", SMALL)):
        for index, k in enumerate(periods):
            start = EN_AT + (k + LOCK_WAIT) * PERIOD
            measures.append("""
let t_rise = -1
let t_fall = -1
let t_next = -1
let y_start = 1e3
let y_seen = 1e3
let y_final = 1e3
meas tran t_rise when v(p4)=$&vhalf rise=1 td=%.6e
if t_rise gt 0
  meas tran t_fall when v(p4)=$&vhalf fall=1 td=$&t_rise
end
if t_fall gt 0
  meas tran t_next when v(p4)=$&vhalf rise=1 td=$&t_fall
end
if (t_rise lt 0) | (t_fall lt t_rise) | (t_next lt t_fall)
  let bad = bad + 1
else
  let t_hold = t_next - 1e-9
  meas tran y_start find vi1 at=$&t_rise
  meas tran y_seen find vi1 at=$&t_fall
  meas tran y_final find vi1 at=$&t_hold
  if (abs(y_start) gt 100) | (abs(y_seen) gt 100) | (abs(y_final) gt 100)
    let bad = bad + 1
  else
    let move_v = abs(y_final - y_start)
    let missing = (y_final - y_seen)/(y_final - y_start)
    echo "move_%s%d_v = $&move_v"
    echo "missing_%s%d = $&missing"
  end
end""" % (start, label, index, label, index))

    timing = []
    for index, k in enumerate((10, 11)):
        start = EN_AT + (k + LOCK_WAIT) * PERIOD - 20e-9
        timing.append("""
let t_clk = -1
let t_p2f = -1
let t_p3r = -1
let t_lnch = -1
let t_p2r = -1
let t_p3f = -1
meas tran t_clk when v(clk)=$&vhalf rise=1 td=%.6e
if t_clk gt 0
  meas tran t_p2f  when v(p2)=$&vhalf fall=1 td=$&t_clk
  meas tran t_p3r  when v(p3)=$&vhalf rise=1 td=$&t_clk
  meas tran t_lnch when v(lnch)=$&vhalf rise=1 td=$&t_clk
  let t_late = t_clk + 40e-9
  meas tran t_p2r  when v(p2)=$&vhalf rise=1 td=$&t_late
  meas tran t_p3f  when v(p3)=$&vhalf fall=1 td=$&t_late
end
if (t_clk lt 0) | (t_p2f lt 0) | (t_p3r lt 0) | (t_lnch lt 0) | (t_p2r lt 0) | (t_p3f lt 0)
  let bad = bad + 1
else
  let d_b = (t_p2f - t_clk)*1e9
  let d_p3 = (t_p3r - t_clk)*1e9
  let d_l = (t_lnch - t_clk)*1e9
  let d_p2 = (t_p2r - t_clk)*1e9
  let d_a = (t_p3f - t_clk)*1e9
  echo "t_b%d_ns = $&d_b"
  echo "t_p3%d_ns = $&d_p3"
  echo "t_launch%d_ns = $&d_l"
  echo "t_p2%d_ns = $&d_p2"
  echo "t_a%d_ns = $&d_a"
end""" % (start, index, index, index, index, index))

    return """.option num_threads=1
%(supply)s
vinp   vinps  0     pwl(%(pwl_xp)s)
rinp   vinps  inp   100
vinn   vinns  0     pwl(%(pwl_xn)s)
rinn   vinns  inn   100
vpp    vpps   0     pwl(%(pwl_p)s)
rpp    vpps   pp    4.7k
vpn    vpns   0     pwl(%(pwl_n)s)
rpn    vpns   pn    4.7k
xcpp   pp     0     sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3 mult=4 m=4
xcpn   pn     0     sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3 mult=4 m=4
%(harness)s
.tran 0.2n %(stop)s 0 1n
.save v(i1p) v(i1n) v(p2) v(p3) v(p4) v(clk) v(lnch) v(vdd)
.control
set num_threads=1
run
let vi1 = v(i1p) - v(i1n)
let vdd_avg = -1
meas tran vdd_avg avg v(vdd) from=1u to=2u
let vhalf = vdd_avg/2
let bad = 0
%(measures)s
%(timing)s
if bad gt 0
  echo "integrator: $&bad measures failed"
end
.endc
.end
""" % {"supply": SUPPLY % harness_values(), "harness": HARNESS,
       "pwl_p": alternating("vdd/2", -1.35, -0.3375),
       "pwl_n": alternating("vdd/2", 1.35, 0.3375),
       "pwl_xp": alternating("1.65", 0.4, 0.1),
       "pwl_xn": alternating("1.65", -0.4, -0.1),
       "stop": "%.4fn" % (stop * 1e9), "measures": "".join(measures),
       "timing": "".join(timing)}


# One deck of the first integrator with its clock generator at 50% duty and
# both inputs held: x at +0.4 V and the prefilter nodes, through zero-volt
# sources, at Cs/Cfb times that. The charge that integ1 draws from the
# prefilter nodes in a period, over their difference when p3 opens, is the
# capacitance that each side charges (Cfb with the parasitics of its plate
# and switches), and its first moment in time is the instant at which that
# charge leaves the prefilter.
FEEDBACK_X = 0.4
FEEDBACK_PERIODS = (10, 11)


def feedback_deck():
    stop = EN_AT + (FEEDBACK_PERIODS[-1] + LOCK_WAIT + 2) * PERIOD
    level = 0.5 * 51 / 18 * FEEDBACK_X
    measures = []
    for index, k in enumerate(FEEDBACK_PERIODS):
        measures.append("""
let t_clk = -1
let t_next = -1
let t_open = -1
let q_draw = 0
let qt_draw = 0
let v_p = 0
let v_n = 0
meas tran t_clk when v(clk)=$&vhalf rise=1 td=%(td).6e
if t_clk gt 0
  let t_late = t_clk + 40e-9
  meas tran t_next when v(clk)=$&vhalf rise=1 td=$&t_late
  meas tran t_open when v(p3)=$&vhalf fall=1 td=$&t_late
end
if (t_clk lt 0) | (t_next lt t_clk) | (t_open lt t_clk) | (t_open gt t_next)
  let bad = bad + 1
else
  let draw_t = (time - t_clk)*draw
  meas tran q_draw integ draw from=$&t_clk to=$&t_next
  meas tran qt_draw integ draw_t from=$&t_clk to=$&t_next
  meas tran v_p find v(pp) at=$&t_open
  meas tran v_n find v(pn) at=$&t_open
  if (q_draw le 0) | (v_p - v_n lt 0.5)
    let bad = bad + 1
  else
    let c_f = q_draw/(v_p - v_n)
    let t_ns = qt_draw/q_draw*1e9
    echo "cfb_load%(index)d_f = $&c_f"
    echo "t_fb%(index)d_ns = $&t_ns"
  end
end""" % {"td": EN_AT + (k + LOCK_WAIT) * PERIOD - 20e-9, "index": index})

    return """.option num_threads=1
%(supply)s
vinp   vinps  0     {1.65%(half_x)+.4f}
rinp   vinps  inp   100
vinn   vinns  0     {1.65%(minus_half_x)+.4f}
rinn   vinns  inn   100
vpp    vpps   0     {vdd/2%(level)+.4f}
vqp    vpps   pp    0
vpn    vpns   0     {vdd/2%(minus_level)+.4f}
vqn    vpns   pn    0
%(harness)s
.tran 0.2n %(stop)s 0 1n
.save v(pp) v(pn) v(p3) v(clk) v(vdd) i(vqp) i(vqn)
.control
set num_threads=1
run
let vdd_avg = -1
meas tran vdd_avg avg v(vdd) from=1u to=2u
let vhalf = vdd_avg/2
let draw = i(vqp) - i(vqn)
let bad = 0
%(measures)s
if bad gt 0
  echo "feedback: $&bad measures failed"
end
.endc
.end
""" % {"supply": SUPPLY % harness_values(), "harness": HARNESS,
       "half_x": 0.5 * FEEDBACK_X, "minus_half_x": -0.5 * FEEDBACK_X,
       "level": level, "minus_level": -level,
       "stop": "%.4fn" % (stop * 1e9), "measures": "".join(measures)}


FEEDBACK_FIGURES = ["%s%d_%s" % (name, i, unit) for name, unit in (("cfb_load", "f"),
                                                                    ("t_fb", "ns"))
                    for i in range(len(FEEDBACK_PERIODS))]


INTEGRATOR_FIGURES = (["move_large%d_v" % i for i in (0, 1)]
                      + ["missing_large%d" % i for i in (0, 1)]
                      + ["move_small%d_v" % i for i in (0, 1)]
                      + ["missing_small%d" % i for i in (0, 1)]
                      + ["t_%s%d_ns" % (name, i) for name in ("b", "p3", "launch", "p2", "a")
                         for i in (0, 1)])


# ----------------------------------------------------------------------------
# Block runs to parameters
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment: %s not set" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


BLOCK_RUNS = {
    "prefilter": ["r_prefilter_ohm", "c_prefilter_f"],
    "ota1_ac": ["dc_gain_p2_db", "ugf_p2_mhz"],
    "noise": ["inband_uvrms", "folded_uvrms", "cgate_pf"],
    "deadtime": SWEEP_NAMES + ["ron_p_ohm", "ron_n_ohm"],
    "integrator": INTEGRATOR_FIGURES,
    "feedback": FEEDBACK_FIGURES,
}


def block_parameters(env):
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    (folder / ".spiceinit").write_text(SPICEINIT)

    caps = capacitor_set(pathlib.Path(netlist).read_text(),
                         pathlib.Path(header).read_text())

    bodies = {
        "prefilter": (PREFILTER_DECK, ()),
        "ota1_ac": (tree_deck("ota1_ac.sp"), ()),
        "noise": (tree_deck("noise.sp"), ()),
        "deadtime": (tree_deck("deadtime.sp"), ()),
        "integrator": (integrator_deck(), ("integ1.spice",)),
        "feedback": (feedback_deck(), ("integ1.spice",)),
    }
    runs = {}
    for name, figures in BLOCK_RUNS.items():
        body, parents = bodies[name]
        runs[name] = run_deck(folder, name,
                              deck_text(name, body, header, netlist, parents=parents),
                              figures)
    return assemble(float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), caps, runs)


def recorded_parameters(folder, vdd, temp):
    """Parameters of a finished run folder of this bench, read back from its
    block logs, corner header and cell netlist."""
    folder = pathlib.Path(folder)
    caps = capacitor_set((folder / "cells.spice").read_text(),
                         (folder / "header.spice").read_text())
    runs = {}
    for name, figures in BLOCK_RUNS.items():
        log = folder / ("model_%s.log" % name)
        text = log.read_text()
        check_log(text, name)
        runs[name] = parse_figures(text, figures, name)
    return assemble(vdd, temp, caps, runs)


def assemble(vdd, temp, caps, runs):
    """Loop parameters and block figures from the block runs."""
    prefilter, ota, noise = runs["prefilter"], runs["ota1_ac"], runs["noise"]
    bridge, integrator, feedback = runs["deadtime"], runs["integrator"], runs["feedback"]
    figures = {}

    def mean(name, run=integrator):
        return 0.5 * (run[name % 0] + run[name % 1])

    for name, value in (("r_prefilter_ohm", prefilter["r_prefilter_ohm"]),
                        ("c_prefilter_f", prefilter["c_prefilter_f"]),
                        ("ron_p_ohm", bridge["ron_p_ohm"]),
                        ("ron_n_ohm", bridge["ron_n_ohm"])):
        if not value > 0:
            raise BenchError("%s must be positive, got %g" % (name, value))

    moves = (mean("move_small%d_v"), mean("move_large%d_v"))
    missing = (mean("missing_small%d"), mean("missing_large%d"))
    if not 0 < moves[0] < moves[1]:
        raise BenchError("integrator: p4 moves %g and %g V not in rising order" % moves)
    params = loop.Parameters(
        vdd=vdd, temp=temp,
        ota1_gain=10 ** (ota["dc_gain_p2_db"] / 20), ota1_cin=noise["cgate_pf"] * 1e-12,
        # an overshoot of the transfer counts as settled
        settle_moves=moves, settle_missing=tuple(max(0.0, x) for x in missing),
        noise_inband=noise["inband_uvrms"] * 1e-6,
        noise_folded=noise["folded_uvrms"] * 1e-6,
        offset_x=OFFSET_X,
        r_prefilter=prefilter["r_prefilter_ohm"], c_prefilter=prefilter["c_prefilter_f"],
        ron_p=bridge["ron_p_ohm"], ron_n=bridge["ron_n_ohm"],
        edges=sweep_table(bridge),
        t_b=mean("t_b%d_ns") * 1e-9, t_p3=mean("t_p3%d_ns") * 1e-9,
        t_launch=mean("t_launch%d_ns") * 1e-9, t_p2=mean("t_p2%d_ns") * 1e-9,
        t_a=mean("t_a%d_ns") * 1e-9,
        cfb_load=mean("cfb_load%d_f", feedback), t_fb=mean("t_fb%d_ns", feedback) * 1e-9,
        **caps)
    figures.update({
        "ota1_gain_db": ota["dc_gain_p2_db"],
        "ota1_ugf_mhz": ota["ugf_p2_mhz"],
        "alpha_p4": 1.0 - params.settle_missing[1],
        "alpha_p4_small": 1.0 - params.settle_missing[0],
        "p4_move_mv": moves[1] * 1e3,
        "p4_move_small_mv": moves[0] * 1e3,
        "cfb_load_pf": params.cfb_load * 1e12,
        "t_fb_ns": params.t_fb * 1e9,
    })
    return params, figures


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_figures(params):
    amplitude = 0.5 * FULL_SCALE * 10 ** ((LEVEL_DBFS + 6.0206) / 20)
    count = len(TONE_BINS)
    seeds = list(range(1, count + 1))
    tones = list(TONE_BINS) * 2 + [RIPPLE_BIN] * count
    ripple = [0.0] * (2 * count) + [RIPPLE_V] * count
    fixed = [False] * count + [True] * count + [False] * count
    records = loop.Records(tones, amplitude, POINTS, ripple=ripple, ripple_hz=RIPPLE_HZ,
                           fixed_edges=fixed, seeds=seeds * 3, warmup=WARMUP)
    result = loop.simulate(params, records)
    load = result["load"]
    if not np.all(np.isfinite(load)):
        raise BenchError("model: load record is not finite")

    # SNDR and the paired loss against fixed edges
    powers = np.array([loop.band_powers(load[row], tones[row]) for row in range(2 * count)])
    sndr = 10 * np.log10(powers[:, 0] / powers[:, 1])
    signal = powers[:count, 0].mean()
    added = powers[:count, 1] - powers[count:, 1]
    resolution = 2 * added.std(ddof=1) / math.sqrt(count)
    residual = 10 * math.log10(max(added.mean(), resolution) / signal)

    # ripple products, averaged as phasors over the rippled records
    f0 = RIPPLE_BIN * loop.FS / POINTS
    harmonics = range(RIPPLE_BIN, 10 * RIPPLE_BIN, RIPPLE_BIN)
    products, floors = [], []
    for frequency in (RIPPLE_HZ, f0 - RIPPLE_HZ, f0 + RIPPLE_HZ):
        phasors = np.array([loop.tone_phasor(load[row], frequency, harmonics)
                            for row in range(2 * count, 3 * count)])
        products.append(abs(phasors.mean()))
        floors.append(np.sqrt(np.mean(np.abs(phasors - phasors.mean()) ** 2) / (count - 1)))

    bits_sndr = [loop.sndr_db(result["v"][row], tones[row]) for row in range(count)]
    return {
        "sndr_db": float(sndr[:count].mean()),
        "sndr_min_db": float(sndr[:count].min()),
        "sndr_max_db": float(sndr[:count].max()),
        "sndr_fixed_edges_db": float(sndr[count:].mean()),
        "sndr_bits_db": float(np.mean(bits_sndr)),
        "deadtime_residual_dbc": residual,
        "deadtime_resolution_dbc": 10 * math.log10(resolution / signal),
        "psrr_217_db": 20 * math.log10(RIPPLE_V / max(products)),
        "psrr_floor_db": 20 * math.log10(RIPPLE_V / max(floors)),
        "load_peak_v": float(np.abs(load[:count]).max()),
        "i1_peak": float(np.abs(result["i1"][:count]).max()),
        "i2_peak": float(np.abs(result["i2"][:count]).max()),
    }


def main():
    started = time.process_time()
    try:
        env = environment()
        params, figures = block_parameters(env)
        coefficients = params.coefficients()
        hard = params.t_launch + params.edge_delay("outp_rise", 40e-3)
        figures.update({
            "cs_cfb": params.gain(),
            "tau_prefilter_t": params.tau_prefilter() / loop.T,
            "r_prefilter_kohm": params.r_prefilter * 1e-3,
            "c_prefilter_pf": params.c_prefilter * 1e12,
            "ron_p_ohm": params.ron_p,
            "ron_n_ohm": params.ron_n,
            "t_b_ns": params.t_b * 1e9,
            "t_p3_ns": params.t_p3 * 1e9,
            "t_launch_ns": params.t_launch * 1e9,
            "t_p2_ns": params.t_p2 * 1e9,
            "t_a_ns": params.t_a * 1e9,
            "edge_to_sample_ns": (params.t_a - hard) * 1e9,
            "edge_spread_ns": float(max(np.ptp(params.edges[k]) for k in loop.EDGE_KINDS)),
            "noise_input_uvrms": params.noise_x() / math.sqrt(loop.OSR) * 1e6,
            "comparator_offset_mv": params.offset_x * 1e3,
        })
        for name in ("c1", "c2", "g", "kd", "k1", "k2", "kp"):
            figures["coef_" + name] = coefficients[name]
        figures["ota1_leak_ppm"] = (1.0 - coefficients["lam1"]) * 1e6
        figures.update(model_figures(params))
    except (BenchError, ValueError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        return 1
    figures["python_cpu_s"] = time.process_time() - started
    figures["ngspice_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

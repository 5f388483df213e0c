# ----------------------------------------------------------------------------
# loop.py -- loop model with prefilter, bridge and filter
# ----------------------------------------------------------------------------
"""Loop model of calmloop, from the clock edge to the load.

The sampled part follows the loop of the architecture, in units of VDD:

    i1[n+1] = lam1 i1[n] + gam1 (c1 (u[n] + w[n] - pa[n]) - g i2[n])
    i2[n+1] = i2[n] + c2 i1[n]
    v[n+1]  = sgn(kd ub[n] + k1 i1c[n] + k2 i2[n+1] - kp pb[n] + off)
    i1c[n]  = i1[n] + alpha (i1[n+1] - i1[n])

with u = (Cs/Cfb) x/VDD sampled when Cs and Cfb open (t_a), ub the same
input when the summing capacitors open (t_b, the end of p2), w the
input-referred white noise (kT/C of Cs and Cfb, ota1 in band and folded),
lam1 and gam1 the leak and gain of the first integrator for a finite OTA
gain, and alpha the settled part of the p4 transfer when the comparator
decides, which falls as the move grows when ota1 slews (two block points,
interpolated and held beyond them). c1 = Cfb/(s1 Ci1), g = s2 Cg/(s1 Ci1), c2 = s1 Cs2/(s2 Ci2) with the
integrator scales s1, s2 of the behavioural loop. kd, k1, k2 and kp are the
summing capacitors over their total, so the decision is the voltage of the
comparator input over VDD.

Everything after the comparator is continuous. Each half-bridge drives,
through its on-resistance, its prefilter (R into Cpf, with Cl, Cfb and the
parasitics of its plate and switches, joined from the charge of its last
sample at t_fb, the mean instant of its charge, until t_a, and the ffcomp
Cp joined in p2 from its reset at vcm) and its external filter (L with its resistance, C to
ground, the shared C and the load across). The
bridge edge of each side falls at the VDD/2 crossing that the load current
of that side gives, from the bridge's own current sweep. The linear
network is integrated exactly between events, and an edge inside the
launch window is placed to 1 ps. A record may add a random error of its own
rms to every edge time, drawn for each side from a stream of its own seed.

deadtime_residual_dbc is the in-band noise and distortion that the
current-dependent edges add at the load: the mean, over the records, of the
in-band noise and distortion power less that of the same record (same tone,
same noise) with every edge at one fixed delay (the mean of the sweep),
over the mean tone power. Twice the standard error of that mean is printed
as deadtime_resolution_dbc, and a residual below it reads as that bound.
"""

import math

import numpy as np

import coefficients as behavioural

FS = behavioural.FS
T = behavioural.T
OSR = behavioural.OSR
BAND = behavioural.BAND
BOLTZMANN = 1.380649e-23

SWEEP_MA = np.array([-40.0, -20.0, -10.0, -5.0, -2.0, 2.0, 5.0, 10.0, 20.0, 40.0])
EDGE_KINDS = ("outp_rise", "outp_fall", "outn_rise", "outn_fall")

# launch window: edges up to 20 ns after lnch, placed on a 1 ps grid
EDGE_SPAN = 20e-9
EDGE_STEP = 1e-12


# ----------------------------------------------------------------------------
# Matrix exponential
# ----------------------------------------------------------------------------

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 24):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discretise(a, b, h):
    """Phi = exp(A h) and Gamma = integral of exp(A s) B over [0, h]."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a * h
    block[:n, n:] = b * h
    full = expm(block)
    return full[:n, :n], full[:n, n:]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

class Parameters:
    """Block parameters of one corner, in SI units, per side."""

    def __init__(self, **values):
        defaults = {
            "vdd": 3.3, "temp": 27.0,
            # capacitors of sc1, sc2 and ffcomp, per side
            "cs": 10.2e-12, "cfb": 3.6e-12, "ci1": 45.35e-12, "cg": 54e-15,
            # capacitance that each prefilter side charges in p3: Cfb with the
            # parasitics of its plate and switches (None: Cfb alone)
            "cfb_load": None,
            "cs2": 0.5e-12, "ci2": 3.0e-12,
            "cx": 367e-15, "c1": 889e-15, "c2": 2361e-15, "cp": 50e-15,
            "csum_extra": 20e-15,
            # ota1 in its network
            "ota1_gain": 1e4, "ota1_cin": 2e-12,
            "settle_moves": (0.1, 0.3), "settle_missing": (0.0, 0.0),
            "noise_inband": 0.0, "noise_folded": 0.0, "ktc": True,
            # comparator offset referred to x (V, differential)
            "offset_x": 0.0,
            # prefilter, per side
            "r_prefilter": 4.7e3, "c_prefilter": 42e-12,
            # bridge
            "ron_p": 0.9, "ron_n": 0.9, "vddp": None,
            "edges": None,
            # timing from the clock rise, in s
            "t_b": 2e-9, "t_p3": 10e-9, "t_launch": 12e-9, "t_p2": 109e-9,
            "t_a": 108e-9,
            # mean instant of the charge that Cfb draws from the prefilter
            # (None: the rise of p3)
            "t_fb": None,
            # external filter
            "l_filter": 90e-6, "r_filter": 0.5, "c_ground": 80e-9,
            "c_across": 15e-9, "r_load": 32.0,
        }
        unknown = set(values) - set(defaults)
        if unknown:
            raise ValueError("unknown parameters: %s" % ", ".join(sorted(unknown)))
        defaults.update(values)
        self.__dict__.update(defaults)
        if self.vddp is None:
            self.vddp = self.vdd
        if self.cfb_load is None:
            self.cfb_load = self.cfb
        if self.t_fb is None:
            self.t_fb = self.t_p3
        if self.edges is None:
            self.edges = {kind: np.full(SWEEP_MA.size, 4.0) for kind in EDGE_KINDS}
        self.check()

    def check(self):
        positive = ("vdd", "cs", "cfb", "cfb_load", "ci1", "cs2", "ci2", "cx", "c1", "c2", "cp",
                    "ota1_gain", "r_prefilter", "c_prefilter", "l_filter",
                    "c_ground", "r_load")
        for name in positive:
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError("%s must be positive and finite, got %r" % (name, value))
        if not 0 < self.t_b < self.t_p3 < self.t_launch:
            raise ValueError("need 0 < t_b < t_p3 < t_launch")
        if not self.t_b < self.t_fb < self.t_a:
            raise ValueError("the Cfb charge must leave the prefilter between t_b and t_a")
        if not self.t_launch + EDGE_SPAN <= min(self.t_p2, self.t_a) <= max(self.t_p2, self.t_a) < T:
            raise ValueError("the launch window must end before p2 and the Cfb sample, "
                             "and both must fall inside the period")
        for kind in EDGE_KINDS:
            table = np.asarray(self.edges[kind], dtype=float)
            if table.shape != SWEEP_MA.shape or not np.all(np.isfinite(table)):
                raise ValueError("edge table %s must hold %d finite values"
                                 % (kind, SWEEP_MA.size))
            if table.min() < 0 or table.max() > EDGE_SPAN * 1e9:
                raise ValueError("edge table %s outside 0 to %.0f ns"
                                 % (kind, EDGE_SPAN * 1e9))
        moves, missing = (np.asarray(x, dtype=float) for x in
                          (self.settle_moves, self.settle_missing))
        if moves.shape != (2,) or missing.shape != (2,) or not moves[0] < moves[1]:
            raise ValueError("settling needs two moves in rising order")
        if np.any(missing < 0) or np.any(missing >= 1):
            raise ValueError("the missing part of the p4 move must lie in [0, 1)")

    # ------------------------------------------------------------------------
    # Derived figures
    # ------------------------------------------------------------------------

    def gain(self):
        return self.cs / self.cfb

    def coefficients(self):
        """Loop coefficients of the module docstring from the capacitors."""
        s1, s2 = behavioural.SCALE_I1, behavioural.SCALE_I2
        total = self.cx + self.c1 + self.c2 + self.cp + self.csum_extra
        load = self.cs + self.cfb + self.cg + self.ota1_cin
        denominator = self.ci1 * (1 + 1 / self.ota1_gain) + load / self.ota1_gain
        return {
            "c1": self.cfb / (s1 * self.ci1),
            "c2": s1 * self.cs2 / (s2 * self.ci2),
            "g": s2 * self.cg / (s1 * self.ci1),
            "kd": self.cx / (self.gain() * total),
            "k1": s1 * self.c1 / total,
            "k2": s2 * self.c2 / total,
            "kp": self.cp / total,
            "lam1": (self.ci1 * (1 + 1 / self.ota1_gain)
                     + self.ota1_cin / self.ota1_gain) / denominator,
            "gam1": self.ci1 / denominator,
            "koff": self.cx / (total * self.vdd),
        }

    def tau_prefilter(self):
        return self.r_prefilter * self.c_prefilter

    def noise_x(self):
        """Input-referred white noise per sample, V rms differential."""
        ktc = 0.0
        if self.ktc:
            kt = BOLTZMANN * (273.15 + self.temp)
            ktc = 4 * kt * (1 + self.cfb / self.cs) / self.cs
        ota = OSR * (self.noise_inband ** 2 + self.noise_folded ** 2)
        return math.sqrt(ktc + ota)

    def missing(self, move):
        """Part of the p4 move still missing at the decision, by the size of
        the move of i1 in loop units; settle_moves are differential volts."""
        volts = np.abs(move) * behavioural.SCALE_I1 * self.vdd
        return np.interp(volts, self.settle_moves, self.settle_missing)

    def edge_delay(self, kind, current):
        """VDD/2 crossing after lnch, in s, at the load current (A) of the
        label's sign: out of outp and into outn is positive."""
        return 1e-9 * np.interp(np.asarray(current) * 1e3, SWEEP_MA,
                                np.asarray(self.edges[kind], dtype=float))

    def mean_edge(self):
        return 1e-9 * float(np.mean([np.mean(self.edges[k]) for k in EDGE_KINDS]))


# ----------------------------------------------------------------------------
# Network between the bridge and the load
# ----------------------------------------------------------------------------

class Plant:
    """Prefilter and external filter of both sides as one linear network.

    The inputs are the source voltages behind the switches of outp and outn.
    """

    def __init__(self, params):
        self.params = params
        self.ron = 0.5 * (params.ron_p + params.ron_n)
        self.matrices = {
            "open": self.network(params.c_prefilter),
            "p3": self.network(params.c_prefilter + params.cfb_load),
        }
        self.steps = {}
        # Cfb joining: each prefilter node moves by share (shorted - v)
        share = params.cfb_load / (params.c_prefilter + params.cfb_load)
        self.join_matrix = np.eye(7)
        self.join_matrix[4, 4] = self.join_matrix[5, 5] = 1.0 - share
        self.join_vector = np.zeros(7)
        self.join_vector[4:6] = share

    def network(self, c_node):
        p = self.params
        r, ron = p.r_prefilter, self.ron
        a = np.zeros((7, 7))
        b = np.zeros((7, 2))
        # bridge node: v_b = (v_s - ron i_L + (ron/r) v_pf)/(1 + ron/r)
        share = 1.0 / (1.0 + ron / r)
        cap = np.array([[p.c_ground + p.c_across, -p.c_across],
                        [-p.c_across, p.c_ground + p.c_across]])
        cap_inv = np.linalg.inv(cap)
        for side in (0, 1):
            il, vf, vpf = side, 2 + side, 4 + side
            # inductor
            a[il, il] = (-ron * share - p.r_filter) / p.l_filter
            a[il, vf] = -1.0 / p.l_filter
            a[il, vpf] = (ron / r) * share / p.l_filter
            b[il, side] = share / p.l_filter
            # prefilter
            a[vpf, il] = -ron * share / (r * c_node)
            a[vpf, vpf] = ((ron / r) * share - 1.0) / (r * c_node)
            b[vpf, side] = share / (r * c_node)
        # filter capacitors and load
        currents = np.zeros((2, 7))
        currents[0, 0] = 1.0
        currents[1, 1] = 1.0
        currents[0, 2] += -1.0 / p.r_load
        currents[0, 3] += 1.0 / p.r_load
        currents[1, 2] += 1.0 / p.r_load
        currents[1, 3] += -1.0 / p.r_load
        a[2:4, :] = cap_inv @ currents
        # load integral
        a[6, 2] = 1.0
        a[6, 3] = -1.0
        return a, b

    def step(self, phase, h):
        """Transposed (Phi, Gamma) for rows of states."""
        key = (phase, round(h * 1e15))
        if key not in self.steps:
            phi, gamma = discretise(*self.matrices[phase], h)
            self.steps[key] = (phi.T.copy(), gamma.T.copy())
        return self.steps[key]

    def advance(self, state, source, phase, h):
        phi_t, gamma_t = self.step(phase, h)
        return state @ phi_t + source @ gamma_t

    def join(self, state, shorted):
        """Cfb joins both prefilter nodes from its shorted voltage."""
        return state @ self.join_matrix.T + shorted[:, None] * self.join_vector


class LaunchWindow:
    """Exact response over [start, end] to one switching instant per side,
    anywhere in [start, start + EDGE_SPAN], on a 1 ps grid.

    With join inside the window, Cfb joins the prefilter there (on the
    grid): the network is open before the join and phase after it.
    """

    def __init__(self, plant, phase, start, end, join=None):
        count = int(round(EDGE_SPAN / EDGE_STEP)) + 1
        self.start, self.end = start, end
        self.join_k = None
        if join is not None and start < join < end:
            self.join_k = int(round((join - start) / EDGE_STEP))
            join = start + self.join_k * EDGE_STEP
        else:
            join = end
        after = plant.matrices[phase]
        before = plant.matrices["open"] if self.join_k is not None else after

        # whole window: open to the join, the join, phase to the end
        phi_a, gamma_a = discretise(*before, join - start)
        phi_b, gamma_b = discretise(*after, end - join)
        joined = plant.join_matrix if self.join_k is not None else np.eye(7)
        through = phi_b @ joined
        self.phi_t = (through @ phi_a).T.copy()
        self.gamma_t = (through @ gamma_a + gamma_b).T.copy()
        self.shorted_t = phi_b @ plant.join_vector if self.join_k is not None else None

        # table[k]: response at the end to a unit step at start + k step;
        # Gamma(tau + h) = Gamma(h) + Phi(h) Gamma(tau) on each side of the join
        table = np.empty((count, 7, 2))
        last_after = min(count, self.join_k if self.join_k is not None else count)
        step_a = discretise(*before, EDGE_STEP)
        step_b = discretise(*after, EDGE_STEP)
        if last_after < count:
            # steps at or after the join
            table[count - 1] = discretise(*after, end - start - (count - 1) * EDGE_STEP)[1]
            for k in range(count - 2, last_after - 1, -1):
                table[k] = step_b[1] + step_b[0] @ table[k + 1]
        if last_after > 0:
            # steps before the join: open up to it, then through the join
            k = last_after - 1
            to_join = discretise(*before, join - start - k * EDGE_STEP)[1]
            for k in range(last_after - 1, -1, -1):
                if k < last_after - 1:
                    to_join = step_a[1] + step_a[0] @ to_join
                table[k] = through @ to_join + gamma_b
        self.table = table

    def joined(self, shorted):
        """Part of the end state that the shorted Cfb voltage brings in."""
        if self.shorted_t is None:
            return 0.0
        return shorted[:, None] * self.shorted_t

    def index(self, times):
        k = np.rint((np.asarray(times) - self.start) / EDGE_STEP).astype(int)
        return np.clip(k, 0, self.table.shape[0] - 1)

    def advance(self, state, before, after, times):
        """before, after: (records, 2) sources; times: (records, 2) instants."""
        result = state @ self.phi_t + before @ self.gamma_t
        k = self.index(times)
        for side in (0, 1):
            jump = after[:, side] - before[:, side]
            result += self.table[k[:, side], :, side] * jump[:, None]
        return result


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

class Records:
    """One row per record: tone, ripple and edge model."""

    def __init__(self, tone_bins, amplitude, points, ripple=None, ripple_hz=217.0,
                 fixed_edges=None, seeds=None, warmup=2048, dc=None, edge_jitter=None):
        self.tone_bins = np.asarray(tone_bins, dtype=int)
        count = self.tone_bins.size
        self.amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), (count,)).copy()
        self.dc = (np.zeros(count) if dc is None
                   else np.broadcast_to(np.asarray(dc, float), (count,)).copy())
        self.points = int(points)
        self.warmup = int(warmup)
        self.ripple = (np.zeros(count) if ripple is None
                       else np.broadcast_to(np.asarray(ripple, float), (count,)).copy())
        self.ripple_hz = np.broadcast_to(np.asarray(ripple_hz, float), (count,)).copy()
        self.fixed_edges = (np.zeros(count, bool) if fixed_edges is None
                            else np.broadcast_to(np.asarray(fixed_edges, bool), (count,)).copy())
        self.seeds = (np.arange(count) + 1 if seeds is None
                      else np.broadcast_to(np.asarray(seeds, int), (count,)).copy())
        self.edge_jitter = (np.zeros(count) if edge_jitter is None
                            else np.broadcast_to(np.asarray(edge_jitter, float),
                                                 (count,)).copy())
        if self.points < 64 or self.warmup < 0:
            raise ValueError("need at least 64 points and a warm-up of 0 or more")
        if np.any(self.edge_jitter < 0) or np.any(self.edge_jitter > 2e-9):
            raise ValueError("edge jitter must lie in 0 to 2 ns rms")

    @property
    def count(self):
        return self.tone_bins.size

    def frequencies(self):
        return self.tone_bins * FS / self.points


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(params, records, keep_states=False):
    """Run the loop over the records; return the load and loop sequences.

    The returned load is the mean differential load voltage of each period
    (V), after the warm-up.
    """
    p = params
    k = p.coefficients()
    plant = Plant(p)
    events = sorted([(p.t_p2, "p2"), (p.t_a, "a")])
    end = events[0][0]
    # Cfb joins before lnch, inside the launch window or after it
    if p.t_fb <= p.t_launch:
        window = LaunchWindow(plant, "p3", p.t_launch, end)
    elif p.t_fb < end:
        window = LaunchWindow(plant, "p3", p.t_launch, end, join=p.t_fb)
    else:
        window = LaunchWindow(plant, "open", p.t_launch, end)
        events = sorted(events + [(p.t_fb, "join")])
    count = records.count
    total = records.points + records.warmup
    frequency = records.frequencies()
    omega = 2 * np.pi * frequency
    gain = p.gain()
    sigma_u = gain * p.noise_x() / p.vdd
    mean_edge = p.mean_edge()
    vcm = 0.5 * p.vdd
    ron_step = 0.5 * (p.ron_p - p.ron_n)

    # noise of each record from its own seed
    noise = np.empty((count, total))
    for row, seed in enumerate(records.seeds):
        noise[row] = np.random.default_rng(int(seed)).standard_normal(total)
    noise *= sigma_u

    # edge timing error of each side, a stream of its own per record
    jitter = None
    if np.any(records.edge_jitter > 0):
        jitter = np.empty((count, total, 2))
        for row, seed in enumerate(records.seeds):
            jitter[row] = np.random.default_rng([int(seed), 1]).standard_normal((total, 2))
        jitter *= records.edge_jitter[:, None, None]

    # state: filter at VDD/2, no current, bridge low on outp
    state = np.zeros((count, 7))
    state[:, 2:6] = vcm
    side_high = np.zeros((count, 2))
    side_high[:, 1] = 1.0
    bridge = -np.ones(count)
    sample_held = np.full((count, 2), vcm)
    i1 = np.zeros(count)
    i2 = np.zeros(count)
    i1_last = np.zeros(count)

    load = np.empty((count, records.points))
    bits = np.empty((count, records.points))
    decision_out = np.empty((count, records.points))
    i1_out = np.empty((count, records.points))
    i2_out = np.empty((count, records.points))
    pa_out = np.empty((count, records.points))
    states_out = np.empty((count, records.points, 7)) if keep_states else None

    def sources(high, vddp, currents):
        # switch drop beyond the mean on-resistance, from the current at the
        # start of the interval
        ron_extra = np.where(high > 0.5, ron_step, -ron_step)
        return high * vddp[:, None] - ron_extra * currents

    share_cp = {"p3": p.cp / (p.c_prefilter + p.cfb_load + p.cp),
                "open": p.cp / (p.c_prefilter + p.cp)}

    for n in range(total):
        start = (n - records.warmup) * T
        vddp = p.vddp + records.ripple * np.sin(2 * np.pi * records.ripple_hz * start)
        state[:, 6] = 0.0

        # end of p2: summing capacitors open, comparator decides
        source = sources(side_high, vddp, state[:, 0:2])
        state = plant.advance(state, source, "open", p.t_b)
        pb = (state[:, 4] - state[:, 5]) / p.vdd
        ub = gain * (records.dc + records.amplitude * np.sin(omega * (start + p.t_b))) / p.vdd
        i1_seen = i1_last + (1.0 - p.missing(i1 - i1_last)) * (i1 - i1_last)
        decision = (k["kd"] * ub + k["k1"] * i1_seen + k["k2"] * i2 - k["kp"] * pb
                    + k["koff"] * p.offset_x)
        new_bridge = np.where(decision >= 0, 1.0, -1.0)

        # Cfb joins the prefilter with the charge of its last sample, shorted
        shorted = sample_held.mean(axis=1)
        if p.t_fb <= p.t_launch:
            source = sources(side_high, vddp, state[:, 0:2])
            state = plant.advance(state, source, "open", p.t_fb - p.t_b)
            state = plant.join(state, shorted)
            source = sources(side_high, vddp, state[:, 0:2])
            state = plant.advance(state, source, "p3", p.t_launch - p.t_fb)
        else:
            source = sources(side_high, vddp, state[:, 0:2])
            state = plant.advance(state, source, "open", p.t_launch - p.t_b)

        # launch: each side switches at the crossing its load current gives
        currents = state[:, 0:2]
        rising = new_bridge > bridge
        falling = new_bridge < bridge
        label = currents[:, 0]
        delay_p = np.where(rising, p.edge_delay("outp_rise", label),
                           p.edge_delay("outp_fall", label))
        label_n = -currents[:, 1]
        delay_n = np.where(rising, p.edge_delay("outn_fall", label_n),
                           p.edge_delay("outn_rise", label_n))
        delay_p = np.where(records.fixed_edges, mean_edge, delay_p)
        delay_n = np.where(records.fixed_edges, mean_edge, delay_n)
        times = p.t_launch + np.stack([delay_p, delay_n], axis=1)
        if jitter is not None:
            times = times + jitter[:, n]
        new_high = side_high.copy()
        new_high[rising] = (1.0, 0.0)
        new_high[falling] = (0.0, 1.0)
        before = sources(side_high, vddp, currents)
        after = sources(new_high, vddp, currents)
        state = window.advance(state, before, after, times) + window.joined(shorted)
        side_high = new_high
        bridge = new_bridge

        now, phase = end, ("p3" if p.t_fb < end else "open")
        for time, event in events:
            if time > now:
                source = sources(side_high, vddp, state[:, 0:2])
                state = plant.advance(state, source, phase, time - now)
                now = time
            if event == "join":
                state = plant.join(state, shorted)
                phase = "p3"
            elif event == "p2":
                # the ffcomp Cp joins from its reset at vcm
                state[:, 4:6] += share_cp[phase] * (vcm - state[:, 4:6])
            else:
                # Cs and Cfb open: the p4 transfer and the p2 transfer of int2
                sample_held = state[:, 4:6].copy()
                pa = (state[:, 4] - state[:, 5]) / p.vdd
                ua = gain * (records.dc + records.amplitude
                             * np.sin(omega * (start + p.t_a))) / p.vdd
                i1_last = i1
                i1_next = k["lam1"] * i1 + k["gam1"] * (
                    k["c1"] * (ua + noise[:, n] - pa) - k["g"] * i2)
                i2 = i2 + k["c2"] * i1
                i1 = i1_next
                phase = "open"

        source = sources(side_high, vddp, state[:, 0:2])
        state = plant.advance(state, source, "open", T - now)

        m = n - records.warmup
        if m >= 0:
            load[:, m] = state[:, 6] / T
            bits[:, m] = bridge
            decision_out[:, m] = decision
            i1_out[:, m] = i1
            i2_out[:, m] = i2
            pa_out[:, m] = pa
            if keep_states:
                states_out[:, m] = state
    result = {"load": load, "v": bits, "d": decision_out, "i1": i1_out,
              "i2": i2_out, "pa": pa_out}
    if keep_states:
        result["states"] = states_out
    return result


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def band_powers(record, tone_bin, band=BAND, fs=FS):
    """Tone and in-band rest power of a coherent record, Hann window."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise ValueError("need a finite record of at least 64 points")
    count = record.size
    tone_bin = int(tone_bin)
    bins = np.arange(count // 2 + 1) * fs / count
    if not (band[0] <= bins[min(tone_bin, bins.size - 1)] <= band[1]) or tone_bin < 4:
        raise ValueError("tone must lie in the band")
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    in_band = (bins >= band[0]) & (bins <= band[1])
    tone = slice(tone_bin - 3, tone_bin + 4)
    signal = spectrum[tone].sum()
    rest = spectrum[in_band].sum() - signal
    if rest <= 0:
        raise ValueError("no noise in the band")
    return signal, rest


def sndr_db(record, tone_bin, band=BAND, fs=FS):
    signal, rest = band_powers(record, tone_bin, band, fs)
    return 10.0 * math.log10(signal / rest)


def tone_phasor(record, frequency, remove_bins=(), fs=FS):
    """Complex amplitude at one frequency (need not be a bin) after the
    coherent tones of remove_bins are taken out, four-term Blackman-Harris
    window."""
    record = np.asarray(record, dtype=float)
    count = record.size
    n = np.arange(count)
    residual = record - record.mean()
    for tone in remove_bins:
        phase = 2 * np.pi * tone * n / count
        residual = residual - (2.0 / count) * (
            np.cos(phase) * (residual @ np.cos(phase))
            + np.sin(phase) * (residual @ np.sin(phase)))
    x = 2 * np.pi * n / (count - 1)
    window = 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)
    phasor = np.exp(-2j * np.pi * frequency * n / fs)
    return 2.0 * ((residual * window) @ phasor) / window.sum()


def tone_amplitude(record, frequency, remove_bins=(), fs=FS):
    return abs(tone_phasor(record, frequency, remove_bins, fs))


def weight(x, tau, period=T):
    """In-band weight of a narrow pulse a time x before one RC sample."""
    return (period / tau) * math.exp(-x / tau) / (1.0 - math.exp(-period / tau))

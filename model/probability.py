# ----------------------------------------------------------------------------
# probability.py    Read failure probability by numerical integration
# ----------------------------------------------------------------------------
"""Failure probability of one bit of one read.

The normal variables of a read are the cell's current deviation dc, the
replica group's dr, the sense trip's offset ds and the detector trip's
offset dd (and, for a held bitline, the relative deviation dl of the 15
leaking cells' summed current).  The bit is sampled at

    D = t_replica_wordline - t_row + T_rep(dr, Vdet + dd) + t_trip_to_lclk

after its own row's wordline.  A discharging bitline fails when it has
not fallen to the level at which the output register resolves by then,
T_bl(dc, Vresolve + ds) > D, and a held one when it has drooped past the
sense trip, T_held(dl, Vsense + ds) < D.  Vresolve comes from the block
read at SPEED=1 (the bitline when the register's master flips), because
the sense inverter and the register need the bitline well past the trip.

The bitline time falls with dc (and with dl), so for each node of a
Gauss-Hermite grid over (dr, dd, ds) the failing range of dc is one tail,
dc < dc*, whose probability Phi(dc*/sigma_c) is exact.  The tails of the
three grid variables are covered to about 7 sigma.
"""

import math

import numpy as np

from model import column

NODES = 24
DC_GRID = np.concatenate([np.linspace(-0.98, 0.0, 200, endpoint=False), np.linspace(0.0, 4.0, 200)])
DL_GRID = np.concatenate([np.linspace(-0.98, 0.0, 50, endpoint=False), np.geomspace(1e-3, 1e6, 300)])


def normal_tail(z):
    """Phi(z), the probability of a standard normal below z, accurate far into either tail."""
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def sigma_margin(probability):
    """z with Phi(-z) = probability: the margin in standard deviations."""
    if not 0 <= probability <= 1:
        raise ValueError(f"not a probability: {probability}")
    if probability <= 0:
        return math.inf
    if probability >= 1:
        return -math.inf
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if normal_tail(-middle) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gauss_nodes(count=NODES):
    """Standard normal nodes and weights that sum to one."""
    nodes, weights = np.polynomial.hermite_e.hermegauss(count)
    return nodes, weights / weights.sum()


def threshold(times, grid, deadline):
    """Deviation at which a bitline's time equals the deadline.

    times[k] is the time at grid[k], and falls along the rising grid (more
    current, earlier).  Below the result the bitline is later than the
    deadline, above it earlier.  Outside the grid the result is clamped to
    its ends, so a bitline that never reaches its level gives the top end.
    """
    times = np.asarray(times, dtype=float)
    late = -np.where(np.isfinite(times), times, 1e3)
    late = np.maximum.accumulate(late)
    return np.interp(-np.asarray(deadline), late, np.asarray(grid, dtype=float))


class ReadPath:
    """One setting's read of the far column against its replica, at one corner and supply."""

    def __init__(self, parameters, setting):
        p = parameters
        self.volts = np.asarray(p["volts"])
        self.cell = np.asarray(p["cell"])
        self.leak = np.asarray(p["leak"])
        self.keeper = np.asarray(p["keeper"])
        self.replica = np.asarray(p[p["group_of_setting"][setting]])
        self.c_rbl = p["c_rbl"]
        self.c_rrbl = p["c_rrbl"]
        self.sense_trip = p["sense_trip"]
        self.detector_trip = p["detector_trip"]
        self.sigma_cell = p["sigma_cell"]
        self.sigma_replica = p[f"sigma_{p['group_of_setting'][setting].lower()}"]
        self.sigma_sense = p["sigma_sense"]
        self.sigma_detector = p["sigma_detector"]
        self.sigma_leak_sum = p["sigma_leak"] / math.sqrt(p["leaking"])
        self.leaking = p["leaking"]
        self.row_to_replica = p[f"row_to_replica_{setting}"]
        self.trip_to_lclk = p[f"trip_to_lclk_{setting}"]
        self.resolve_level = p["resolve_level"]

    # ------------------------------------------------------------------------
    # Bitline equations
    # ------------------------------------------------------------------------
    def replica_current(self, dr=0.0):
        return self.replica * (1 + dr) - self.keeper

    def read_current(self, dc=0.0):
        return self.cell * (1 + dc) - self.keeper

    def held_current(self, dl=0.0):
        return self.leaking * self.leak * (1 + dl) - self.keeper

    def replica_time(self, dr=0.0, dd=0.0):
        return column.time_to(self.volts, self.replica_current(dr), self.c_rrbl, self.detector_trip + dd)

    def edge(self, dr=0.0, dd=0.0):
        """Sampling edge after the row's wordline."""
        return self.row_to_replica + self.replica_time(dr, dd) + self.trip_to_lclk

    def read_margin(self, dc=0.0, dr=0.0, ds=0.0, dd=0.0):
        """Sense trip less the discharging bitline at the sampling edge."""
        level = column.level_at(self.volts, self.read_current(dc), self.c_rbl, self.edge(dr, dd))
        return self.sense_trip + ds - level

    # ------------------------------------------------------------------------
    # Probabilities
    # ------------------------------------------------------------------------
    def deadlines(self, nodes):
        """Sampling edge after the row's wordline at each (dr, dd) node."""
        replica_times = column.fall_times(
            self.volts, np.array([self.replica_current(self.sigma_replica * z) for z in nodes]), self.c_rrbl)
        deadlines = np.empty((len(nodes), len(nodes)))
        for j, z in enumerate(nodes):
            level = self.detector_trip + self.sigma_detector * z
            deadlines[:, j] = [column.interpolate_time(self.volts, times, level) for times in replica_times]
        return self.row_to_replica + deadlines + self.trip_to_lclk

    def p_discharge(self, count=NODES):
        nodes, weights = gauss_nodes(count)
        deadlines = self.deadlines(nodes)
        read_times = column.fall_times(self.volts, np.array([self.read_current(dc) for dc in DC_GRID]),
                                       self.c_rbl)
        total = 0.0
        for k, zs in enumerate(nodes):
            level = self.resolve_level + self.sigma_sense * zs
            times = np.array([column.interpolate_time(self.volts, row, level) for row in read_times])
            limit = threshold(times, DC_GRID, deadlines)
            tails = np.vectorize(normal_tail)(limit / self.sigma_cell)
            total += weights[k] * float(np.einsum("i,j,ij->", weights, weights, tails))
        return min(total, 1.0)

    def p_held(self, count=NODES):
        nodes, weights = gauss_nodes(count)
        deadlines = self.deadlines(nodes)
        held_times = column.fall_times(self.volts, np.array([self.held_current(dl) for dl in DL_GRID]),
                                       self.c_rbl)
        total = 0.0
        for k, zs in enumerate(nodes):
            level = self.sense_trip + self.sigma_sense * zs
            times = np.array([column.interpolate_time(self.volts, row, level) for row in held_times])
            limit = threshold(times, DL_GRID, deadlines)
            tails = np.vectorize(normal_tail)(-limit / self.sigma_leak_sum)
            total += weights[k] * float(np.einsum("i,j,ij->", weights, weights, tails))
        return min(total, 1.0)

    def cell_margin_sigma(self):
        """Shortfall of the cell's current that just fails, others nominal, in the cell's sigma."""
        read_times = column.fall_times(self.volts, np.array([self.read_current(dc) for dc in DC_GRID]),
                                       self.c_rbl)
        times = np.array([column.interpolate_time(self.volts, row, self.resolve_level) for row in read_times])
        limit = threshold(times, DC_GRID, self.edge())
        return -float(limit) / self.sigma_cell

    def margin_moments(self, count=7):
        """Mean and sigma of the read margin at the sampling edge over the four normal variables."""
        nodes, weights = gauss_nodes(count)
        values = []
        masses = []
        for a, wa in zip(nodes, weights):
            for b, wb in zip(nodes, weights):
                edge = self.edge(self.sigma_replica * a, self.sigma_detector * b)
                for c, wc in zip(nodes, weights):
                    level = column.level_at(self.volts, self.read_current(self.sigma_cell * c), self.c_rbl, edge)
                    for d, wd in zip(nodes, weights):
                        values.append(self.sense_trip + self.sigma_sense * d - level)
                        masses.append(wa * wb * wc * wd)
        values = np.array(values)
        masses = np.array(masses)
        mean = float(np.sum(masses * values))
        return mean, float(math.sqrt(max(np.sum(masses * (values - mean) ** 2), 0.0)))

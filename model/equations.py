"""The error model's equations (the plan, section Model; the design review, DR4). Units: s, V, A, F.

Read access is the worse of two paths from the CLK rise at the pin:

  1 (a set):    access_1 = t_clk + t_ren + t_dec + t_rbl + t_sense + t_rd
  0 (a clear):  access_0 = t_clk + t_ren + t_dec + t_rblr + t_sense_r + t_rleqb + t_clear

  t_rbl  = integral from V_trip to V_start of C_RBL dV / (I_stack(V) - I_keeper(V))
  t_rblr = the same with C_RBLR (the replica's bitline, one rf_repcell on)

which for currents that do not depend on V is C dV / (I_stack - I_keeper). The rails move during the first 1 ns of
evaluation, and at the fast corners the bitline falls while they do: the currents are then taken at the bounce of
each instant, C dV/dt = -(I_stack(V, b(t)) - I_keeper(V, b(t))), until V reaches the trip at b(t) (discharge_ode);
with the rails still, the two forms agree. C is the extracted wire plus the
devices' own capacitance on the line; the currents come from DC tables at the bounced rails; V_start is the bounced
supply when the precharge lets go (PRE_B at 90 %); V_trip the sense inverter's input where its output is at VDD/2.

Held-high bitline (a 0 read): the keeper against the leakage of the 15 off stacks settles where
I_keeper(V_hold) = 15 I_off(V_hold); droop = VDD - V_hold (supply bounce included), margin = V_hold - V_trip.
Bit-error probability: a Gaussian tail, P = Q(margin / sigma) = erfc(z / sqrt 2) / 2, z = margin / sigma.
"""

import numpy as np
from scipy import special


def discharge_time(c, v, i_net, v_start, v_trip):
    """integral from v_trip to v_start of c dV / i_net(V); v ascending, i_net the net discharge current at v."""
    if v_start <= v_trip:
        return 0.0
    grid = np.linspace(v_trip, v_start, 801)
    i = np.interp(grid, v, i_net)
    if np.any(i <= 0):
        return np.inf
    return float(np.trapezoid(c / i, grid))


def discharge_wave(c, v, i_net, v_start, t_start, v_stop, points=60):
    """The line's fall from v_start at t_start while i_net > 0: (times, levels), held at the last level reached
    (where the keeper balances the stack, or v_stop) for 5 ns after. For a PWL source in the block decks."""
    grid = np.linspace(v_stop, v_start, 2001)
    i = np.interp(grid, v, i_net)
    ok = i > 0.02 * np.interp(v_start, v, i_net)
    # the lowest level down to which the fall is unbroken (above it the stack still wins by 2 % of its start)
    bad = np.nonzero(~ok)[0]
    low = grid[bad[-1] + 1] if bad.size else v_stop
    levels = np.linspace(v_start, low, points)
    times = np.array([t_start + discharge_time(c, v, i_net, v_start, x) for x in levels])
    lead = [0.0, max(t_start - 1e-12, 0.0)]
    return (np.concatenate([lead, times, [times[-1] + 5e-9]]),
            np.concatenate([[v_start, v_start], levels, [levels[-1]]]))


def discharge_ode(c, v, b_grid, i_net, trips, v_start, t_start, b_of_t, v_stop, dt=1e-12, t_max=20e-9):
    """C dV/dt = -i_net(V, b(t)) from v_start at t_start (i_net: one row a bounce of b_grid, over v ascending;
    trips: the trip at each bounce). Returns (t at the trip crossing, times, levels) of the fall, stepped by dt
    (midpoint rule) until the net current falls below 2 % of its start or V reaches v_stop."""
    def i_at(x, b):
        rows = [np.interp(x, v, row) for row in i_net]
        return float(np.interp(b, b_grid, rows))
    t, x = t_start, v_start
    i0 = i_at(x, b_of_t(t))
    if i0 <= 0:
        return np.inf, np.array([t_start]), np.array([v_start])
    times, levels, t_trip = [t], [x], None
    while t < t_start + t_max:
        k1 = i_at(x, b_of_t(t))
        xm = x - 0.5 * dt * k1 / c
        k2 = i_at(xm, b_of_t(t + 0.5 * dt))
        if k2 <= 0.02 * i0 or x - dt * k2 / c <= v_stop:
            break
        x_new = x - dt * k2 / c
        trip = float(np.interp(b_of_t(t + dt), b_grid, trips))
        if t_trip is None and x_new <= trip:
            t_trip = t + dt * (x - trip) / (x - x_new)
        t, x = t + dt, x_new
        times.append(t)
        levels.append(x)
    return (np.inf if t_trip is None else t_trip), np.array(times), np.array(levels)


def charge_capacitance(t, x, i_tran, v_dc, i_dc, lo, hi):
    """Capacitance on a line from a transient sweep of its level x(t) and its current i_tran(t), less the DC current
    at the same level (i_dc over v_dc): the charge taken between levels lo and hi divided by (hi - lo)."""
    i_cap = i_tran - np.interp(x, v_dc, i_dc)
    inside = (x >= lo) & (x <= hi)
    k = np.nonzero(inside)[0]
    if k.size < 2:
        raise ValueError("the sweep does not cross the window")
    q = np.trapezoid(i_cap[k], t[k])
    return float(abs(q / (x[k[-1]] - x[k[0]])))


def hold_level(v, i_keeper, i_off, n_off=15):
    """The held-high line's level: where the keeper's current equals n_off off stacks' leakage (the highest such
    level), or the top of the table when the keeper wins everywhere."""
    d = i_keeper - n_off * i_off
    k = np.nonzero(d > 0)[0]
    if k.size == 0:
        return float(v[0])
    top = k[-1]
    if top + 1 < v.size:
        return float(np.interp(0.0, [d[top + 1], d[top]], [v[top + 1], v[top]]))
    return float(v[top])


def trip_level(x, out, vdd):
    """The input level at which an inverter's output (falling as x rises) crosses VDD/2."""
    k = int(np.nonzero(out < vdd / 2)[0][0])
    return float(np.interp(vdd / 2, [out[k], out[k - 1]], [x[k], x[k - 1]]))


def rail(t, vdd, bounce, edge=1e-9):
    """The bounced supply at time t after the rails start to move (VDD falls by bounce over edge)."""
    return vdd - bounce * float(np.clip(t / edge, 0.0, 1.0))


def trip_sigma(s_n, s_p, sigma_vt_n, sigma_vt_p):
    """The sense trip's mismatch sigma from its sensitivities to each device's threshold (dV_trip/dV_t)."""
    return float(np.hypot(s_n * sigma_vt_n, s_p * sigma_vt_p))


def pelgrom(sigma_ref, w_ref, l_ref, w, l):
    """A threshold's mismatch sigma scaled from a reference device by 1/sqrt(W L)."""
    return sigma_ref * np.sqrt(w_ref * l_ref / (w * l))


def error_probability(margin, sigma):
    """One-sided Gaussian tail: the chance that a draw of sigma takes away the whole margin."""
    return float(0.5 * special.erfc(margin / (sigma * np.sqrt(2.0))))


def access(terms):
    """(access_1, access_0, access) from the terms (a dict of times)."""
    front = terms["t_clk"] + terms["t_ren"] + terms["t_dec"]
    one = front + terms["t_rbl"] + terms["t_sense"] + terms["t_rd"]
    zero = front + terms["t_rblr"] + terms["t_sense_r"] + terms["t_rleqb"] + terms["t_clear"]
    return one, zero, max(one, zero)


def error_pct(model, reference):
    return abs(model - reference) / reference * 100.0

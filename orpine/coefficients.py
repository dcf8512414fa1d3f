"""Loop coefficients by impulse-invariant matching"""

import argparse
import sys

import numpy as np

# clock and target
T = 1.0 / 3.072e6
SAMPLES = np.arange(1, 9)
TARGET = SAMPLES + 1.0                # l[n] = n + 1 of NTF (1 - z^-1)^2

# fixed passives (per side)
R_IN = 125e3
R_TAP = 500e3
TAPS = 4
C1 = 4.3e-12
C2 = 1.0e-12
C_FF = 0.75e-12                       # keeps q under 0.8 V peak differential at -6 dBFS
R2_PLAN = 1.3e6                       # sets the loop's scale in volts, so q swings as budgeted
ARM = 500e3                           # bridged-T arms of the compensation DAC

# kit rppd at w = 0.5 um, typical
RSH = 260.0
HEAD = 140.0                          # both contact heads of one element
# The kit widens the drawn width twice, by 6 nm in the rppd subcircuit and again by the
# model card's xw, so a 0.5 um line conducts as 0.512 um (ngspice: 507.95 kohm for 1 mm).
W_EFF = 0.512e-6
# Body capacitance per ohm, from the 500 kohm arm whose transadmittance delay ngspice gives
# as 7.73 ns at typical. Its 8 pi sections delay by RC (1 - 1/64) / 6, not RC / 6.
BODY_F_PER_OHM = 6 * 64 / 63 * 7.73e-9 / 500e3 ** 2
SEGMENTS = 8                          # R2, and the arm that BODY_F_PER_OHM was taken from
# FIR taps, compensation arms and shunts are one rppd piece each: a whole-circuit time point
# costs in proportion to the instances. A single piece lumps its body capacitance at its two
# ends, so it has no transfer delay, and the half at the virtual-ground end loads that node.
TAP_SEGMENTS = 1
UNIT_G = 1e-6                         # column scale of the compensation unknowns

# kit cap_cmim, typical
C_AREA = 1.5e-3                       # F/m2
C_PERIMETER = 40e-12                  # F/m


def single_length(resistance):
    """Drawn length of one rppd element of `resistance`."""
    return (resistance - HEAD) * W_EFF / RSH


def segment_length(resistance, segments=SEGMENTS):
    """Drawn length of one of `segments` rppd segments that together make `resistance`."""
    return single_length(resistance / segments)


def end_capacitance(resistance, segments):
    """Body capacitance that a segmented rppd line puts on each of its end nodes."""
    return BODY_F_PER_OHM * resistance / segments / 2


def square_side(capacitance):
    """Side of a square cap_cmim of `capacitance`, its edge capacitance included."""
    return (-4 * C_PERIMETER + np.sqrt(16 * C_PERIMETER ** 2 + 4 * C_AREA * capacitance)) / (2 * C_AREA)


# rppd networks as nodal RC ladders

def add_line(nodes, edges, a, b, resistance, segments=SEGMENTS):
    """Append a segmented rppd line from node a to node b: each segment a pi of R with C/2 at each end."""
    chain = [a] + [f"{a}>{b}:{i}" for i in range(1, segments)] + [b]
    for name in chain:
        nodes.setdefault(name, 0.0)
    r_seg = resistance / segments
    c_seg = BODY_F_PER_OHM * r_seg
    for left, right in zip(chain[:-1], chain[1:]):
        edges.append((left, right, 1.0 / r_seg))
        nodes[left] += c_seg / 2
        nodes[right] += c_seg / 2


def two_port(nodes, edges, source, sink, frequency=100e3):
    """Transfer conductance, its delay and the sink's own conductance, both ports held at AC ground."""
    omega = 2 * np.pi * frequency
    inner = [n for n in nodes if n not in (source, sink, "gnd")]
    index = {n: i for i, n in enumerate(inner)}

    def solve(drive):
        y = np.zeros((len(inner), len(inner)), complex)
        rhs = np.zeros(len(inner), complex)
        for n in inner:
            y[index[n], index[n]] += 1j * omega * nodes[n]
        current_into_sink = 0j
        pending = []
        for a, b, g in edges:
            for x, other in ((a, b), (b, a)):
                if x in index:
                    y[index[x], index[x]] += g
                    if other in index:
                        y[index[x], index[other]] -= g
                    else:
                        rhs[index[x]] += g * drive.get(other, 0.0)
            pending.append((a, b, g))
        v = np.linalg.solve(y, rhs)
        volts = lambda n: v[index[n]] if n in index else drive.get(n, 0.0)
        for a, b, g in pending:
            if b == sink:
                current_into_sink += g * (volts(a) - volts(b))
            elif a == sink:
                current_into_sink += g * (volts(b) - volts(a))
        return current_into_sink

    y21 = solve({source: 1.0})
    y22 = -solve({sink: 1.0})
    return y21.real, -np.angle(y21) / omega, y22.real


def line_network(resistance, segments=SEGMENTS):
    nodes, edges = {}, []
    add_line(nodes, edges, "src", "vg", resistance, segments)
    return two_port(nodes, edges, "src", "vg")


def tap_network(resistance=R_TAP):
    """A FIR tap arm as drawn."""
    return line_network(resistance, TAP_SEGMENTS)


def bridged_t(shunt):
    """Half circuit of the compensation T: the shunt between the sides is shunt/2 to the virtual midpoint."""
    nodes, edges = {"gnd": 0.0}, []
    add_line(nodes, edges, "src", "mid", ARM, TAP_SEGMENTS)
    add_line(nodes, edges, "mid", "vg", ARM, TAP_SEGMENTS)
    # The shunt's own body capacitance sits at its two ends, so a one-piece shunt puts all of
    # its half's share on the midpoint; an even count of segments halves exactly.
    if TAP_SEGMENTS == 1:
        nodes["mid"] += BODY_F_PER_OHM * shunt / 2
        edges.append(("mid", "gnd", 2 / shunt))
    else:
        add_line(nodes, edges, "mid", "gnd", shunt / 2, TAP_SEGMENTS // 2)
    return two_port(nodes, edges, "src", "vg")


def shunt_for(conductance):
    """Shunt of a bridged T with the given transfer conductance (bisection on a monotone curve)."""
    low, high = 1e3, 1e8
    for _ in range(80):
        middle = np.sqrt(low * high)
        if bridged_t(middle)[0] > conductance:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


# loaded integrators: D(s) X = I with D = G/A0 + s(C(1+1/A0) + G/wu + Cx/A0) + s^2 (C+Cx)/wu

def integrator(c, g_total, c_extra, gain, gbw):
    wu = 2 * np.pi * gbw
    return (g_total / gain,
            c * (1 + 1 / gain) + g_total / wu + c_extra / gain,
            (c + c_extra) / wu)


def respond(paths, int1, int2, c_ff, g2, delay_r2, excess, steps_per_clock=4000):
    """Sampled -q for a single +1 bit: returns one response per compensation tap and the main path."""
    dt = T / steps_per_clock
    total = (len(SAMPLES) + 1) * steps_per_clock
    t = np.arange(total + 1) * dt

    def pulse(start):
        return ((t >= start) & (t < start + T)).astype(float)

    fir = sum(pulse(excess + k * T + paths["fir_delay"]) for k in range(TAPS)) / paths["r_tap"]
    x1 = simulate(int1, -fir, dt)
    x1_late = np.interp(t - delay_r2, t, x1, left=0.0)
    dx1 = np.gradient(x1, dt)
    main = simulate(int2, g2 * x1_late + c_ff * dx1, dt)
    taps = [simulate(int2, -pulse(excess + k * T + delay), dt) for k, delay in enumerate(paths["comp_delay"])]
    at = SAMPLES * steps_per_clock
    return -main[at], [-tap[at] for tap in taps]


def simulate(coefficients, source, dt):
    """Integrate d0 x + d1 x' + d2 x'' = source with a fixed-step trapezoidal rule."""
    d0, d1, d2 = coefficients
    a = np.array([[0.0, 1.0], [-d0 / d2, -d1 / d2]])
    identity = np.eye(2)
    left = np.linalg.inv(identity - dt / 2 * a)
    step = left @ (identity + dt / 2 * a)
    state = np.zeros(2)
    out = np.zeros(len(source))
    for i in range(1, len(source)):
        drive = np.array([0.0, (source[i] + source[i - 1]) / (2 * d2)])
        state = step @ state + left @ drive * dt
        out[i] = state[0]
    return out


def vg1_body():
    """Body capacitance on VG1 from the end pieces of R_in and the four FIR taps."""
    return end_capacitance(R_IN, 1) + TAPS * end_capacitance(R_TAP, TAP_SEGMENTS)


def vg2_body(r2):
    """Body capacitance on VG2 from the end pieces of R2 and the four compensation arms."""
    return end_capacitance(r2, SEGMENTS) + TAPS * end_capacitance(ARM, TAP_SEGMENTS)


def derive(gain1, gbw1, cin1, gain2, gbw2, cin2, excess):
    k1 = T / (R_IN * C1)
    scale = k1 * T / (R2_PLAN * C2)   # volts of q for l = 1
    g_fir, fir_delay, g_fir_sink = tap_network()
    g1_total = 1 / R_IN + TAPS * g_fir_sink
    int1 = integrator(C1, g1_total, cin1 + vg1_body(), gain1, gbw1)

    c_ff, g2 = C_FF, 1 / R2_PLAN
    comp = np.array([1.125, -0.125, -0.375, -0.625]) * k1 / R2_PLAN
    for _ in range(4):
        g2_line, delay_r2, g2_sink = line_network(1 / g2)
        shunts = [shunt_for(abs(g)) for g in comp]
        networks = [bridged_t(s) for s in shunts]
        g2_total = g2_sink + sum(n[2] for n in networks)
        int2 = integrator(C2, g2_total, c_ff + cin2 + vg2_body(1 / g2), gain2, gbw2)
        paths = {"r_tap": 1 / g_fir, "fir_delay": fir_delay, "comp_delay": [n[1] for n in networks]}

        # basis responses: one per unknown, each for a unit value
        # C_ff is fixed by the swing budget: the compensation taps span its sampled response too
        fixed, _ = respond(paths, int1, int2, c_ff, 0.0, delay_r2, excess)
        base_g2, base_taps = respond(paths, int1, int2, 0.0, g2_line, delay_r2, excess)
        basis = np.column_stack([base_g2] + [tap * UNIT_G for tap in base_taps])
        solution, *_ = np.linalg.lstsq(basis, scale * TARGET - fixed, rcond=None)
        g2 = g2 * solution[0]
        comp = solution[1:] * UNIT_G

    response = (fixed + basis @ solution) / scale
    return {
        "k1": k1, "scale": scale, "c_ff": c_ff, "r2": 1 / g2, "delay_r2": delay_r2,
        "fir_delay": fir_delay, "comp": comp, "shunts": shunts,
        "comp_delay": paths["comp_delay"], "response": response,
        "a": c_ff / C2, "b": T * g2 / C2, "g": comp * R2_PLAN / k1,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # Defaults are the loaded figures of int1_loop and int2_loop at tt (schematic) before the
    # last passive update, which moved them by under 0.2 dB and 0.2 MHz, and the gate
    # capacitance of each input device at its bias, from a small-signal run at tt.
    parser.add_argument("--gain1-db", type=float, default=67.3)
    parser.add_argument("--gbw1-mhz", type=float, default=64.4)
    parser.add_argument("--cin1-ff", type=float, default=712.0)
    parser.add_argument("--gain2-db", type=float, default=72.0)
    parser.add_argument("--gbw2-mhz", type=float, default=73.8)
    parser.add_argument("--cin2-ff", type=float, default=326.0)
    parser.add_argument("--excess-ns", type=float, default=11.0, help="CLK to DAC edge: tau_d plus clock-to-Q")
    parser.add_argument("--ideal", action="store_true", help="infinite gain and bandwidth, no excess delay")
    args = parser.parse_args(argv)

    if args.ideal:
        global BODY_F_PER_OHM
        BODY_F_PER_OHM = 0.0
        values = derive(1e9, 1e12, 0.0, 1e9, 1e12, 0.0, 0.0)
    else:
        values = derive(10 ** (args.gain1_db / 20), args.gbw1_mhz * 1e6, args.cin1_ff * 1e-15,
                        10 ** (args.gain2_db / 20), args.gbw2_mhz * 1e6, args.cin2_ff * 1e-15,
                        args.excess_ns * 1e-9)

    print("derive loop coefficients: NTF (1 - z^-1)^2, NRZ pulses, 8 samples")
    print(f"k1 = {values['k1']:.4f}")
    print(f"scale = {values['scale']:.5f} V of q (per side) for l = 1")
    print(f"a = C_ff/C2 = {values['a']:.4f}")
    print(f"b = T/(R2 C2) = {values['b']:.4f}")
    for k, g in enumerate(values["g"]):
        print(f"g{k} = {g:+.4f}")
    print(f"FIR tap delay = {values['fir_delay'] * 1e9:.2f} ns, R2 delay = {values['delay_r2'] * 1e9:.2f} ns")
    print("sampled loop impulse response against n + 1:")
    worst = 0.0
    for n, l in zip(SAMPLES, values["response"]):
        error = 100 * (l - (n + 1)) / (n + 1)
        worst = max(worst, abs(error))
        print(f"  l[{n}] = {l:.4f}  error {error:+.3f} %")
    print(f"worst error = {worst:.3f} %")
    print("netlist values (typical, per side):")
    print(f"  R_in = {R_IN / 1e3:.1f} kohm, 1 x l = {single_length(R_IN) * 1e6:.2f} um")
    for name, c in (("C1", C1), ("C2", C2), ("C_ff", values["c_ff"])):
        side = square_side(c) * 1e6
        print(f"  {name} = {c * 1e15:.1f} fF, cap_cmim w = l = {side:.2f} um")
    print(f"  R2 = {values['r2'] / 1e3:.1f} kohm, {SEGMENTS} segments of l = {segment_length(values['r2']) * 1e6:.2f} um")
    print(f"  FIR tap = {R_TAP / 1e3:.0f} kohm, {TAP_SEGMENTS} x l = {segment_length(R_TAP, TAP_SEGMENTS) * 1e6:.2f} um")
    for k, (g, shunt, delay) in enumerate(zip(values["comp"], values["shunts"], values["comp_delay"])):
        sign = "+" if g > 0 else "-"
        length = segment_length(shunt, TAP_SEGMENTS) * 1e6
        print(f"  comp tap {k}: sign {sign}, R_eff = {1 / abs(g) / 1e6:.3f} Mohm, shunt = {shunt / 1e3:.1f} kohm "
              f"({TAP_SEGMENTS} x l = {length:.2f} um), delay {delay * 1e9:.2f} ns")
    print(f"  bridged-T arm = {ARM / 1e3:.0f} kohm, {TAP_SEGMENTS} x l = {segment_length(ARM, TAP_SEGMENTS) * 1e6:.2f} um")
    print(f"  body capacitance on VG1 {vg1_body() * 1e15:.1f} fF, on VG2 {vg2_body(values['r2']) * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the known-answer waveforms of the model testbench's measurement tests."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD, NS, FF = 1.2, 1e-9, 1e-15


def value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[0][1] if time < points[0][0] else points[-1][1]


def write(name, waves):
    """Piecewise-linear waves at the union of their corners, as ngspice's wrdata writes them."""
    names = list(waves)
    times = sorted({time for points in waves.values() for time, _ in points})
    with open(HERE / name, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        for time in times:
            stream.write(" ".join(f"{number:.9e}" for number in [time] + [value(waves[n], time) for n in names]) + "\n")
    print(f"wrote {name}")


def main():
    # Dip a node by 0.2 V in 1 ns with 25 fF on it: 5 uA into the source while it falls
    current = 25 * FF * 0.2 / NS
    write("load.txt", {
        "v(bl0)": [(0, VDD), (2 * NS, VDD), (3 * NS, VDD - 0.2), (10 * NS, VDD - 0.2)],
        "i(vbl0)": [(0, 0), (2 * NS - 1e-15, 0), (2 * NS, current), (3 * NS, current), (3 * NS + 1e-15, 0), (10 * NS, 0)],
        "i(vcell)": [(0, -40e-6), (10 * NS, -60e-6)],
    })

    # Clock at 1 ns, wordline at 1.8 ns, replica through 0.6 V at 2.1 ns, SAE at 2.3 ns
    write("path.txt", {
        "v(clk)": [(0, 0), (0.95 * NS, 0), (1.05 * NS, VDD), (4 * NS, VDD), (4.1 * NS, 0)],
        "v(wl15)": [(0, 0), (1.7 * NS, 0), (1.9 * NS, VDD), (3.5 * NS, VDD), (3.6 * NS, 0)],
        "v(rbl)": [(0, VDD), (1.8 * NS, VDD), (2.1 * NS, 0.6), (2.5 * NS, 0.0)],
        "v(sae)": [(0, 0), (2.25 * NS, 0), (2.35 * NS, VDD), (3.8 * NS, VDD), (3.9 * NS, 0)],
    })

    # Detector output rising as a slow input falls through 0.55 V
    write("trip.txt", {
        "v(rbl)": [(0, VDD), (10 * NS, 0)],
        "v(det)": [(0, 0), (10 * NS * (VDD - 0.56) / VDD, 0), (10 * NS * (VDD - 0.54) / VDD, VDD), (10 * NS, VDD)],
    })

    # Two reads from Q = 5555: AAAA at 1 ns, Q7 last at 2.5 ns, then 5555 at 6 ns, Q2 last at 7.9 ns
    q = {}
    for bit in range(16):
        first = 1.5 * NS + bit * 0.02 * NS if bit != 7 else 2.5 * NS
        second = 6.9 * NS + bit * 0.02 * NS if bit != 2 else 7.9 * NS
        low, high = (0.0, VDD) if bit % 2 else (VDD, 0.0)
        q[f"v(q{bit})"] = [(0, low), (first - 0.05 * NS, low), (first + 0.05 * NS, high),
                           (second - 0.05 * NS, high), (second + 0.05 * NS, low), (10 * NS, low)]
    clock = [(0, 0), (0.95 * NS, 0), (1.05 * NS, VDD), (3.95 * NS, VDD), (4.05 * NS, 0),
             (5.95 * NS, 0), (6.05 * NS, VDD), (8.95 * NS, VDD), (9.05 * NS, 0)]
    write("reads.txt", {"v(clk)": clock, **q})

    # Wordline rising linearly from 1.0 to 1.2 ns, through half supply at 1.1 ns
    write("wordline.txt", {"v(wl15)": [(0, 0), (1.0 * NS, 0), (1.2 * NS, VDD), (3 * NS, VDD)]})
    # The same ramp sampled every 10 ps, for a lag taken while it rises
    write("wordline_fine.txt", {"v(wl15)": [(0, 0)] + [((1.0 + step * 0.01) * NS, VDD * step / 20) for step in range(21)]
                                + [(3 * NS, VDD)]})

    # Slow wordline ramp from 1 to 11 ns, the cell conducting from 0.4 V and 50 uA at VDD
    ramp = [(0, 0), (1 * NS, 0)] + [(1 * NS + step * 1e-9, VDD * step / 10) for step in range(1, 11)]
    current = [(time, -50e-6 * max(0.0, (volts - 0.4) / 0.8)) for time, volts in ramp]
    write("ramp.txt", {"v(wlramp)": ramp, "i(vblramp)": current})

    # Write of one cell: q rises from 1 to 2 ns, qb falls from 1 to 1.5 ns, flat stays low
    write("cell.txt", {
        "v(q)": [(0, 0), (1 * NS, 0), (2 * NS, VDD), (4 * NS, VDD)],
        "v(qb)": [(0, VDD), (1 * NS, VDD), (1.5 * NS, 0), (4 * NS, 0)],
        "v(flat)": [(0, 0), (4 * NS, 0)],
    })

    # Precharge after a write, every line above 1.15 V for good at the times given
    write("restore.txt", {
        "v(bl0)": [(0, VDD), (1 * NS, VDD), (2 * NS, 0), (3 * NS, 0), (4.2 * NS, 1.16), (6 * NS, VDD)],
        "v(blb0)": [(0, VDD), (1 * NS, VDD), (2 * NS, 1.0), (3 * NS, 1.15), (3.2 * NS, VDD), (6 * NS, VDD)],
        "v(rbl)": [(0, VDD), (1 * NS, VDD), (2 * NS, 0), (3.5 * NS, VDD), (4.2 * NS, 1.10), (4.4 * NS, VDD),
                   (6 * NS, VDD)],
        "v(xcontrol.arm)": [(0, VDD), (1 * NS, VDD), (1.1 * NS, 0), (4.45 * NS, 0), (4.55 * NS, VDD), (6 * NS, VDD)],
    })

    # Sense amplifier outputs at 2 ns: OUT high, OUT low, and one still balanced
    write("sense.txt", {
        "v(out0)": [(0, VDD), (2 * NS, VDD)], "v(outb0)": [(0, VDD), (1 * NS, VDD), (1.2 * NS, 0), (2 * NS, 0)],
        "v(out1)": [(0, VDD), (1 * NS, VDD), (1.2 * NS, 0), (2 * NS, 0)], "v(outb1)": [(0, VDD), (2 * NS, VDD)],
        "v(out2)": [(0, VDD), (1 * NS, VDD), (1.2 * NS, 0.6), (2 * NS, 0.6)],
        "v(outb2)": [(0, VDD), (1 * NS, VDD), (1.2 * NS, 0.6), (2 * NS, 0.55)],
    })


if __name__ == "__main__":
    main()

"""The parameter search behind intoc/paper_stage.spice: V_T, r_pi and r_o on a grid, scored by the largest
error over sixteen of the essay's figures, on a two-node model of the stage in numpy (not intoc's network).

Run: build/venv/bin/python studies/paper/search.py
"""

import math

import numpy as np

IC, RL, CPI, CMU = 1e-3, 5e3, 20e-12, 2e-12
CHOSEN = (25.85e-3, 3.88e3, 80e3)                        # V_T, r_pi, r_o of the deck

# (figure, source ohm, load F): essay value
ESSAY = {("gain_base", 1e3, 0): 182.0, ("gain_source", 1e3, 0): 144.7,
         ("optimism", 10, 0): 3.41, ("optimism", 100, 0): 1.24,
         ("pole_ratio", 10, 0): 92.0, ("pole_ratio", 1e5, 0): 2993.0,
         ("bandwidth", 10, 0): 12.1e6, ("bandwidth", 10, 5e-12): 4.35e6, ("bandwidth", 10, 20e-12): 1.49e6,
         ("miller", 1e3, 0): 523e3, ("bandwidth", 1e3, 0): 504e3,
         ("miller", 100, 0): 4.23e6, ("bandwidth", 100, 0): 3.41e6,
         ("bandwidth", 1e5, 0): 110e3, ("bandwidth", 1e5, 5e-12): 108e3, ("bandwidth", 1e5, 20e-12): 103e3}


def response(frequency, source, load, vt, rpi, ro):
    G = np.array([[1 / source + 1 / rpi, 0], [IC / vt, 1 / ro + 1 / RL]])
    C = np.array([[CPI + CMU, -CMU], [-CMU, CMU + load]])
    return abs(np.linalg.solve(G + 2j * math.pi * frequency * C, [1 / source, 0])[1])


def bandwidth(source, load, *stage):
    """-3 dB against 1 Hz, bisected on log f."""
    half = response(1.0, source, load, *stage) / math.sqrt(2)
    low, high = 0.0, 11.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if response(10 ** middle, source, load, *stage) > half else (low, middle)
    return 10 ** low


def figure(name, source, load, vt, rpi, ro):
    gain = IC / vt / (1 / ro + 1 / RL)
    rin = 1 / (1 / source + 1 / rpi)
    miller = 1 / (2 * math.pi * rin * (CPI + CMU * (1 + gain)))
    if name == "gain_base":
        return gain
    if name == "gain_source":
        return gain * rpi / (rpi + source)
    if name == "miller":
        return miller
    if name == "optimism":
        return miller / bandwidth(source, load, vt, rpi, ro)
    if name == "pole_ratio":
        G = np.array([[1 / source + 1 / rpi, 0], [IC / vt, 1 / ro + 1 / RL]])
        C = np.array([[CPI + CMU, -CMU], [-CMU, CMU + load]])
        low, high = sorted(abs(np.linalg.eigvals(np.linalg.solve(C, G))))
        return high / low
    return bandwidth(source, load, vt, rpi, ro)


def worst(stage):
    return max(abs(figure(*key, *stage) / value - 1) for key, value in ESSAY.items())


def main():
    grid = [(vt, rpi, ro) for vt in np.arange(25.60e-3, 26.101e-3, 0.05e-3)
            for rpi in np.arange(3850.0, 3910.1, 5.0) for ro in np.arange(70e3, 91.1e3, 1e3)]
    scored = sorted((worst(stage), stage) for stage in grid)
    print(f"{len(grid)} points: V_T 25.60 to 26.10 mV, r_pi 3.85 to 3.91 kohm, r_o 70 to 91 kohm")
    for error, (vt, rpi, ro) in scored[:3]:
        print(f"  V_T {vt * 1e3:.2f} mV, r_pi {rpi:.0f} ohm, r_o {ro / 1e3:.0f} kohm: worst {100 * error:.2f}%")
    print(f"chosen V_T {CHOSEN[0] * 1e3:.2f} mV, r_pi {CHOSEN[1]:.0f} ohm, r_o {CHOSEN[2] / 1e3:.0f} kohm:")
    for key, value in ESSAY.items():
        found = figure(*key, *CHOSEN)
        print(f"  {key[0]:<12} {key[1]:>8g} ohm {key[2] * 1e12:>3g} pF  essay {value:<9g} model {found:<11.5g}"
              f" {100 * (found / value - 1):+.2f}%")


if __name__ == "__main__":
    main()

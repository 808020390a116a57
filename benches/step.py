"""Phase-step bench"""

from wadrota import FLIP_SPACING, phase_steps, worst_of, transmit

FIRST_FLIP_S = 50e-9
FLIPS = 8


def measure(corner, code, direction):
    flips = [FIRST_FLIP_S + number * FLIP_SPACING for number in range(FLIPS)]
    stop = flips[-1] + 2 * FLIP_SPACING
    waves, output = transmit.run(corner, code, direction, flips, stop, "step")
    steps = phase_steps(waves.time, output, flips, direction)
    print(f"  dir {direction}: steps " + " ".join(f"{step:.1f}" for step in steps.steps_deg), flush=True)
    return steps.figures()


if __name__ == "__main__":
    transmit.bench_main("step", measure, lambda corner, code, results: worst_of(*results))

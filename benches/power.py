import sys

from measure import MeasureError, print_figures, probe_figures, run_dir, sample_times

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge


def main():
    print_figures(probe_figures(run_dir(), sample_times(FIRST_EDGE + 40e-7, 20)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"power: {error}")

"""Plot of the rotation bench's delays against code (the datasheet's rotation figure).

Usage: python3 -m novtank.plot_rotation RUN_FOLDER OUT.png [RUN LABEL]
RUN_FOLDER is the rotation bench's spec folder from `signoff sim` (it holds one rotation.csv a
corner and range); the PNG names the run folder it was drawn from."""
import glob
import os
import sys


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    files = sorted(glob.glob(os.path.join(argv[1], "**", "rotation.csv"), recursive=True))
    if not files:
        sys.stderr.write(f"plot_rotation: no rotation.csv under {argv[1]}\n")
        return 1
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for path in files:
        codes, delays = [], []
        with open(path) as f:
            head = f.readline().strip()
            if head != "code,delay_deg":
                sys.stderr.write(f"plot_rotation: {path} has no 'code,delay_deg' header\n")
                return 1
            for ln in f:
                c, dl = ln.strip().split(",")
                codes.append(int(c))
                delays.append(float(dl))
        # unwrap against the first code
        base = delays[0]
        un = [((x - base) % 360.0) for x in delays]
        label = os.path.basename(os.path.dirname(path))
        ax.plot(codes, un, "o-", ms=3, label=label)
        for c, u in zip(codes, un):
            print(f"{label} code {c:3d}: {u:7.2f} deg after code 0")
    ax.plot([0, 255], [0, 255 * 360 / 256], "k:", lw=0.8, label="ideal 1.406 deg/code")
    ax.set_xlabel("code")
    ax.set_ylabel("delay after code 0 (deg)")
    run = argv[3] if len(argv) == 4 else argv[1]
    ax.set_title(f"novtank rotation, schematic, tt\n{run}", fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ---------------------------------------------------------------------------
# __main__.py   budget alone, from a model fit file
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import spicerun  # noqa: E402

from . import estimate  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="python3 -m budget", description="jitter estimate at given codes")
    parser.add_argument("--fit", required=True, help="model.fit of the model bench at the same corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--divide", type=int, default=20)
    arguments = parser.parse_args()

    corner = spicerun.Corner()
    fit = model.read_fit(arguments.fit)
    loop = model.loop_values(fit, arguments.divide, arguments.band, arguments.trim, arguments.vctrl)
    path = model.oscillator_path(model.code_sources("band", 5, arguments.band))
    result = estimate(corner, corner.folder / "budget", fit, arguments.band, arguments.trim, arguments.vctrl, loop,
                      path, model.REFERENCE_LOAD)
    spicerun.figure("jitter_ps", result.total)
    spicerun.note(result.note())
    spicerun.note(", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                            for name, value in result.details.items()))
    spicerun.note(f"budget: {result.seconds:.1f} s of CPU")


if __name__ == "__main__":
    spicerun.entry(main, "budget", measure.MeasureError, loopgain.LoopError)

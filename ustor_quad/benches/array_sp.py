import argparse
import math
import sys
from pathlib import Path

from .. import rf
from .device_msg import array_deck, checked_currents, read_array, read_point, read_points, simulate
from .hybrid_sp import BenchError, signoff_settings

DECK = "array_sp.sp"
FIGURES = ("gain_db", "msg_db", "k", "h21_db", "s21_db", "ic_ma", "vce_v", "vbias_v")  # printed in this order


def run(cell: str, sidecar: Path, current_ma: float | None = None,
        bias_volts: float | None = None) -> list[tuple[str, float]]:
    if (current_ma is None) == (bias_volts is None):
        raise BenchError("give either --current or --bias-volts")
    settings = signoff_settings()
    folder, corner = settings.folder, settings.corner

    array = read_array(cell, settings.netlist, sidecar)
    models = [f".include {settings.header}"]
    title = f"array_sp {cell} {corner}"
    if current_ma is not None:
        currents = checked_currents((current_ma,))
        log = simulate(folder, array_deck(title, models, array, currents_ma=currents), DECK)
        figures = read_points(log, corner, array.count, currents, cell)[0].figures
    else:
        log = simulate(folder, array_deck(title, models, array, bias_volts=bias_volts), DECK)
        figures = read_point(log, f"{corner},{cell},{bias_volts:g}V")

    through = math.hypot(figures["s21_re"], figures["s21_im"])
    if through == 0:
        raise BenchError(f"{corner}: S21 is zero")
    figures["s21_db"] = 20 * math.log10(through)
    return [(name, figures[name]) for name in FIGURES]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="array_sp", description="MSG and K of an extracted emitter array at 94 GHz")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sidecar", required=True, type=Path, help="the extraction's L and K lines")
    bias = parser.add_mutually_exclusive_group(required=True)
    bias.add_argument("--current", type=float, help="collector current of the whole array in mA, Vce held at 1.2 V")
    bias.add_argument("--bias-volts", type=float, help="bias pin voltage, the collector held at 1.2 V and Ic free")
    arguments = parser.parse_args(argv)
    try:
        results = run(arguments.cell, arguments.sidecar, arguments.current, arguments.bias_volts)
        lines = [rf.figure_text(name, value) for name, value in results]
    except (BenchError, rf.RfError, OSError, ValueError) as error:
        print(f"array_sp: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

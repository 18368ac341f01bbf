import argparse
import math
import sys
import tempfile
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rf
from .analysis.hybrid_tune import (FREQUENCIES_GHZ, LOSS_FREQUENCY_GHZ, PORTS, Band, Bench, Corner, TuneError,
                                   load_limits)
from .benches import hybrid_sp

# TOLERANCES, model view less extraction
IMBALANCE_DB = 0.25
PHASE_DEG = 2.0
LOSS_DB = 0.2
MATCH_DB = 3.0
MATCH_FLOOR_DB = -20.0  # a port below this in both views is not judged

PASS, DIFFERENT, CANNOT_RUN = 0, 1, 2


class CheckError(RuntimeError):
    pass


# FIGURES OF ONE VIEW AT ONE CORNER
def _finite(values: object, name: str) -> rf.RealArray:
    try:
        return rf.real_values(values, name)
    except rf.RfError as error:
        raise CheckError(str(error)) from error


@dataclass(frozen=True)
class Figures:
    ghz: rf.RealArray
    imbalance_db: rf.RealArray        # signed, 20 log10 |S21/S41|
    phase_deg: rf.RealArray           # rf.phase_deg of S21/S41
    loss_db: float                    # excess loss at LOSS_FREQUENCY_GHZ
    match_db: tuple[float, ...]       # worst |Sii| over the band, ports 1 to 4

    def __post_init__(self) -> None:
        ghz = _finite(self.ghz, "ghz")
        imbalance = _finite(self.imbalance_db, "imbalance_db")
        phase = _finite(self.phase_deg, "phase_deg")
        if not (ghz.shape == imbalance.shape == phase.shape):
            raise CheckError(f"{ghz.size} frequencies against {imbalance.size} imbalance and {phase.size} phase "
                             "values")
        if not math.isfinite(self.loss_db):
            raise CheckError(f"excess loss {self.loss_db} is not finite")
        if len(self.match_db) != PORTS or not all(math.isfinite(value) for value in self.match_db):
            raise CheckError(f"port match {self.match_db} is not one finite value for each of {PORTS} ports")
        object.__setattr__(self, "ghz", ghz)
        object.__setattr__(self, "imbalance_db", imbalance)
        object.__setattr__(self, "phase_deg", phase)
        object.__setattr__(self, "loss_db", float(self.loss_db))
        object.__setattr__(self, "match_db", tuple(float(value) for value in self.match_db))

    @classmethod
    def of(cls, data: rf.SParameters) -> "Figures":
        try:
            band = Band.of(data)
            assert band.others is not None
            match = tuple(float(rf.magnitude_db(row).max()) for row in (band.s11, *band.others))
            loss = band.loss_db[FREQUENCIES_GHZ.index(LOSS_FREQUENCY_GHZ)]
            return cls(band.ghz, band.imbalance_db, band.phase_deg, float(loss), match)
        except (rf.RfError, TuneError) as error:
            raise CheckError(str(error)) from error


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    figure: str
    model: float
    extracted: float
    tolerance: float
    ghz: float | None = None   # the point of the largest difference, for figures taken point by point
    judged: bool = True

    @property
    def difference(self) -> float:
        return self.model - self.extracted

    @property
    def passed(self) -> bool:
        return not self.judged or abs(self.difference) <= self.tolerance


def _by_point(figure: str, ghz: rf.RealArray, model: rf.RealArray, extracted: rf.RealArray,
              tolerance: float) -> Comparison:
    index = int(np.argmax(np.abs(model - extracted)))  # the first point on a tie
    return Comparison(figure, float(model[index]), float(extracted[index]), tolerance, float(ghz[index]))


def compare(model: Figures, extracted: Figures) -> list[Comparison]:
    """Each figure of the model view against the extraction at one corner."""
    if model.ghz.shape != extracted.ghz.shape or not np.array_equal(model.ghz, extracted.ghz):
        raise CheckError("the two views were taken at different frequencies")
    comparisons = [
        _by_point("imbalance_db", model.ghz, model.imbalance_db, extracted.imbalance_db, IMBALANCE_DB),
        _by_point("phase_deg", model.ghz, model.phase_deg, extracted.phase_deg, PHASE_DEG),
        Comparison("excess_loss_db", model.loss_db, extracted.loss_db, LOSS_DB, float(LOSS_FREQUENCY_GHZ)),
    ]
    for port, (ours, theirs) in enumerate(zip(model.match_db, extracted.match_db), 1):
        judged = max(ours, theirs) > MATCH_FLOOR_DB
        comparisons.append(Comparison(f"s{port}{port}_db", ours, theirs, MATCH_DB, judged=judged))
    return comparisons


def failures(results: dict[str, list[Comparison]]) -> int:
    return sum(not comparison.passed for comparisons in results.values() for comparison in comparisons)


def line(corner: str, comparison: Comparison) -> str:
    where = f"at {comparison.ghz:3.0f} GHz" if comparison.ghz is not None else "worst in band"
    text = (f"{corner:10} {comparison.figure:15} {where:13} model {comparison.model:+9.3f}  "
            f"extracted {comparison.extracted:+9.3f}  difference {comparison.difference:+8.3f}  "
            f"tolerance {comparison.tolerance:g}  ")
    if not comparison.judged:
        return text + f"not judged (below {MATCH_FLOOR_DB:g} dB in both views)"
    return text + ("pass" if comparison.passed else "FAIL")


# RUNS
def _bench(corners: Sequence[Corner], folder: Path, text: str, cell: str) -> dict[str, Figures]:
    try:
        results = Bench(corners, folder).run_netlist(text, cell)
    except (TuneError, rf.RfError, OSError) as error:
        raise CheckError(str(error)) from error
    return {corner: Figures.of(data) for corner, data in results.items()}


def compare_netlists(model: str, extracted: str, sidecar: str, cell: str, folder: Path,
                     corners: Sequence[Corner] | None = None) -> dict[str, list[Comparison]]:
    """Model view against the extracted netlist with its sidecar's L and K, at every locked corner unless
    other corners are given. The two views run in their own folders under folder."""
    try:
        hybrid_sp.cell_ports(model, cell)
        merged = hybrid_sp.merge_inductance(extracted, hybrid_sp.read_sidecar(sidecar), cell)
    except hybrid_sp.BenchError as error:
        raise CheckError(str(error)) from error
    if corners is None:
        try:
            corners, _ = load_limits()
        except TuneError as error:
            raise CheckError(str(error)) from error

    model_figures = _bench(corners, folder / "model", model, cell)
    extracted_figures = _bench(corners, folder / "extracted", merged.text, cell)
    return {corner.name: compare(model_figures[corner.name], extracted_figures[corner.name]) for corner in corners}


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the {what} {path}: {error}") from error


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="model_check",
                                     description="Model view of a hybrid against its extracted cell at the locked "
                                                 "corners")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--model", required=True, type=Path, help="model view netlist")
    parser.add_argument("--extracted", required=True, type=Path, help="extracted netlist")
    parser.add_argument("--sidecar", required=True, type=Path, help="the extraction's L and K lines")
    parser.add_argument("--folder", type=Path, help="folder for the ngspice runs; a temporary one without it")
    args = parser.parse_args(argv)

    try:
        texts = (_read(args.model, "model view"), _read(args.extracted, "extracted netlist"),
                 _read(args.sidecar, "sidecar"))
        if args.folder is not None:
            results = compare_netlists(*texts, args.cell, args.folder)
        else:
            with tempfile.TemporaryDirectory(prefix="model_check_") as scratch:
                results = compare_netlists(*texts, args.cell, Path(scratch))
    except CheckError as error:
        print(f"model-check cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    if not results:
        print("model-check cannot run: no corner was compared", file=sys.stderr)
        return CANNOT_RUN

    for corner, comparisons in results.items():
        for comparison in comparisons:
            print(line(corner, comparison))
    count = failures(results)
    if count:
        print(f"model-check FAIL ({count} differences past tolerance)")
        return DIFFERENT
    print("model-check PASS")
    return PASS


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

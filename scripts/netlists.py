import sys
from pathlib import Path

# The venv's editable install points at the tree it was made in. A copy of the project (a planted
# fault, a scratch trial) must write its netlists from its own source, so the root goes first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ustor_quad.blocks import registry  # noqa: E402


def main(argv: list[str]) -> int:
    build = Path(argv[1]) if len(argv) > 1 else Path("build")
    for generator in registry():
        model, lvs = generator.write_netlists(build)
        print(f"wrote {model} and {lvs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

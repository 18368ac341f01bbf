import sys
from pathlib import Path

from ustor_quad.blocks import registry


def main(argv: list[str]) -> int:
    build = Path(argv[1]) if len(argv) > 1 else Path("build")
    for generator in registry():
        model, lvs = generator.write_netlists(build)
        print(f"wrote {model} and {lvs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

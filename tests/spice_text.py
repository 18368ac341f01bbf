def cards(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]


def subckts(text: str) -> dict[str, list[str]]:
    """Lines of every .subckt, from .subckt to .ends, by name."""
    blocks: dict[str, list[str]] = {}
    name = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if line.startswith(".ends"):
                name = None
    return blocks

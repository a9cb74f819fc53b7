"""RTL sources of lepsa_logic, in the order of rtl/files.f."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def rtl_files(folder=RTL):
    """Paths of the sources listed in folder/files.f; a missing list or source raises."""
    folder = Path(folder)
    listing = folder / "files.f"
    if not listing.is_file():
        raise FileNotFoundError(f"no source list {listing}")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not names:
        raise ValueError(f"{listing} lists no sources")
    paths = [folder / name for name in names]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"{listing} names {path.name}, which is missing")
    return paths

"""The exact releases that the refinement's landing depends on."""

from __future__ import annotations

from importlib import metadata

# pyproject.toml pins the same; a test holds the two equal
PINS = {"numpy": "2.4.6", "scipy": "1.17.1", "optuna": "5.1.0"}


def installed(package: str) -> str | None:
    try:
        return metadata.version(package)
    except metadata.PackageNotFoundError:
        return None


def mismatches(pins: dict[str, str] = PINS) -> list[str]:
    """Each pinned package whose installed release differs, as text; empty when all agree."""
    found = []
    for package, wanted in pins.items():
        have = installed(package)
        if have != wanted:
            found.append(f"{package} {have or 'not installed'}, pinned {wanted}")
    return found


def text(pins: dict[str, str] = PINS) -> str:
    return ", ".join(f"{package} {release}" for package, release in pins.items())
